# Offset of the sense amplifier against its latch sizes

The sense amplifier sopwise_sense is a cross-coupled latch whose nfets are also its input devices. PMOS isolation devices pass BL and BLB into the latch nodes SAL and SALB while SAE is low, and SAE then turns the isolation off and the tail on. This study runs the offset bench over several latch sizes to choose the latch length and the matching coefficient that the sizing step uses, and it measures the planted half-width fault.

## Set-up

Every offset comes from one run of `python3 -m sopwise.sense_study --cores 6` on 2026-12-25, in the tree of commit 231bc53, with the other sense sizes of sizes/column16.yaml (isolation 0.84/0.15 um, tail as wide as the input pair at 0.15 um, output inverters 0.42/0.15 and 0.84/0.15 um). The driver types out each variant's schematic, netlists it with xschem and calls `signoff sim signoff/sopwise.toml offset --schematic` at each corner, which runs benches/offset.spice on nominal devices and in 30 fixed-seed mismatch samples. The figures are on the schematic, not on the extracted layout. The sized latch and the half-width case run at all five corners, the other variants at tt and sf.

The bench holds BL and BLB at 0.61 VDD plus and minus half the input differential, raises SAE at 1.8 ns and reads DOUT at 3.9 ns, just before SAE falls. It checks that DOUT reads 0 at -400 mV and 1 at +400 mV and then bisects 13 times, so the offset is resolved to 0.1 mV.

The common mode of 0.61 VDD comes from a schematic read of a 16-row column, `python3 -m sopwise.sense_study --common-mode` run on 2026-12-25 in the tree of commit 231bc53. Row 0 stores 1 and is read with the word line from 1.0 ns to 2.0 ns, the other fifteen rows store 0, VCL is held at 0.9 VDD by an ideal source, and each bitline carries sixteen rows of the sizing step's wire estimate. BL and BLB are taken as SAE starts to rise at 1.8 ns:

| Corner | BL at SAE (V) | BLB at SAE (V) | Common mode of VDD | DOUT at the end (V) |
|---|---|---|---|---|
| tt | 1.770 | 0.403 | 0.604 | 1.800 |
| ss | 1.598 | 0.445 | 0.630 | 1.620 |
| ff | 1.937 | 0.475 | 0.609 | 1.980 |
| sf | 1.611 | 0.344 | 0.603 | 1.620 |
| fs | 1.592 | 0.433 | 0.625 | 1.620 |

The read is not on the extracted column, which a later issue builds, and the clamp rail is ideal there.

Since then the sizing step measures the whole column's load, and the read deck carries the wire over the periphery as well as the rows, and the write driver at rest. The same command on that load, run on 2026-12-25 in the tree of commit 7c8aa9b, gives:

| Corner | BL at SAE (V) | BLB at SAE (V) | Common mode of VDD | DOUT at the end (V) |
|---|---|---|---|---|
| tt | 1.793 | 0.448 | 0.623 | 1.800 |
| ss | 1.623 | 0.727 | 0.725 | 1.620 |
| ff | 1.964 | 0.480 | 0.617 | 1.980 |
| sf | 1.624 | 0.357 | 0.611 | 1.620 |
| fs | 1.619 | 0.698 | 0.715 | 1.620 |

At ss and fs BLB has not fallen far when SAE rises, so the read's common mode lies near 0.72 VDD there, above the bench's 0.61 VDD. The offset rows were not run again at that common mode, and signoff/pending lists the gap.

## Results

| Case | Input pair (um) | Pull-ups (um) | Corner | Offset, nominal (mV) | Sigma, 30 samples (mV) | Mean (mV) |
|---|---|---|---|---|---|---|
| sized | 3.24/0.25 | 1.62/0.25 | ss | -0.05 | 7.17 | -0.74 |
| sized | 3.24/0.25 | 1.62/0.25 | ff | 0.05 | 7.47 | -0.87 |
| sized | 3.24/0.25 | 1.62/0.25 | sf | -1.42 | 7.92 | -2.43 |
| sized | 3.24/0.25 | 1.62/0.25 | fs | -0.05 | 7.15 | -0.72 |
| pair_2.0_0.50 | 2/0.5 | 1/0.5 | tt | -0.05 | 6.87 | -0.71 |
| pair_2.0_0.50 | 2/0.5 | 1/0.5 | sf | -14.70 | 8.70 | -15.07 |
| pair_2.0_0.15 | 2/0.15 | 1/0.15 | tt | -0.05 | 15.22 | -1.21 |
| pair_2.0_0.15 | 2/0.15 | 1/0.15 | sf | -0.05 | 18.51 | -2.67 |
| pair_4.0_0.15 | 4/0.15 | 2/0.15 | tt | -0.05 | 9.67 | -0.46 |
| pair_4.0_0.15 | 4/0.15 | 2/0.15 | sf | -0.05 | 11.15 | -1.56 |
| pair_2.0_0.30 | 2/0.3 | 1/0.3 | tt | -0.05 | 9.29 | -1.09 |
| pair_2.0_0.30 | 2/0.3 | 1/0.3 | sf | -2.59 | 9.79 | -3.81 |
| pair_3.0_0.25 | 3/0.25 | 1.5/0.25 | tt | -0.05 | 7.84 | -0.92 |
| pair_3.0_0.25 | 3/0.25 | 1.5/0.25 | sf | -1.22 | 8.30 | -2.38 |
| half input_bl | 1.62/0.25 and 3.24/0.25 | 1.62/0.25 | tt | -0.93 | 9.62 | -1.50 |
| half input_bl | 1.62/0.25 and 3.24/0.25 | 1.62/0.25 | ss | 9.23 | 9.04 | 8.78 |
| half input_bl | 1.62/0.25 and 3.24/0.25 | 1.62/0.25 | ff | -22.22 | 9.73 | -22.68 |
| half input_bl | 1.62/0.25 and 3.24/0.25 | 1.62/0.25 | sf | 2.59 | 10.55 | 1.64 |
| half input_bl | 1.62/0.25 and 3.24/0.25 | 1.62/0.25 | fs | 9.23 | 8.59 | 8.83 |

A nominal offset of ±0.05 mV is the last step of the bisection, so the symmetric schematic has no offset of its own at those corners.

## The latch length

At sf, 1.62 V and -40 C the nfet threshold (0.72 V) and the pfet threshold (0.98 V) add up to more than VDD. When SAE rises, both latch nodes fall together from the common mode until the nfets approach their threshold, and there the pfets are still barely on. A latch with 0.5 um devices then resolves too slowly: with inputs under about 15 mV it has not decided by 3.9 ns, both nodes sit below the output inverter's threshold and DOUT reads 1 whatever the sign of the input. That shows as the -14.70 mV nominal offset of pair_2.0_0.50 at sf, which misses the ±10 mV of the specification's row sense_offset_sys. At 0.15 um the latch resolves, but the sigma is 15 to 19 mV with a 2 um pair, and doubling the width only brings it to 9.7 to 11.2 mV. The sizing step therefore uses 0.25 um, where the latch resolves with about 1 mV of nominal offset at sf and the sigma per unit of gate area is lowest among the variants run.

## The matching coefficient

The sizing step sizes the input pair by Pelgrom's law, W L = (A / σ)², with 80 % of the 10 mV sigma target of the row sense_offset. It takes A = 7.19 mV um from pair_3.0_0.25 at sf (8.30 mV × √0.75 um), the worse of its two corners. The sized latch, 3.24/0.25 um, then gave 7.15 to 7.92 mV at the five corners, against the 8 mV it was sized for. Note that A is not a kit constant, because the latch pull-ups and the isolation devices add to the offset and A differs with length (10.1 mV um at 0.15 um, 7.6 mV um for the 2.0/0.30 pair).

## The half-width fault

The planted fault sense_half_width draws input_bl, the nfet that pulls SAL down, at 1.62 um. Its nominal offset stays within ±10 mV at four corners (9.23 mV at ss and fs) and reaches -22.22 mV at ff, so the row sense_offset_sys catches it at ff alone, by about 12 mV on the schematic. The square-law estimate of the current mismatch, (√(W / W_half) − 1)(V_cm − V_tn), is -168 mV at ff (0.414 × (0.61 × 1.98 V − 0.8025 V)), about seven times the simulated offset. The simulation shows why: as the tail turns on, the tail node falls by about 0.9 V and couples through the gate-source capacitance of each input device into the opposite latch node, and the full-width device on SALB's side kicks SAL down harder than the half-width one kicks SALB. That kick works against the current mismatch, and at ss and fs it wins, which gives the fault a positive offset there. The comparison with the square law is kept as a failing test and listed in signoff/pending.

## Crossings

The crossings that the five corners leave out were run once on the extracted sense amplifier, with `signoff extract signoff/sopwise.toml sopwise_sense` and then `python3 -m sopwise.sense_study --crossings --cores 4` on 2026-12-25 in the tree of commit 661e0de. They run the offset bench on nominal devices only.

| Crossing | Process | VDD (V) | Temperature (C) | Passives | Offset, nominal (mV) |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 | -40 | nominal | -2.69 |
| ff_hot_low_supply | ff | 1.62 | 125 | nominal | 0.44 |
| ss_low_passives | ss | 1.62 | 125 | low | 0.54 |
| ff_high_passives | ff | 1.98 | -40 | high | 0.34 |

Every crossing stays within the ±10 mV of the row sense_offset_sys. The sense amplifier has no resistor or capacitor device, so the passive corners do not change it, and the two passive crossings give the offsets of the ss and ff corners of the signoff run (0.54 mV and 0.34 mV).
