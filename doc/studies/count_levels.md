# Count levels with mismatch

This study settles, on the schematic, the sizes of the cell, its clamps, the clamp row and the write driver for the two-row count (*sopwise architecture*, sections "The column", "Timing" and "Rail budget"), with the kit's mismatch in. It finds no point that meets every condition below. The best point found meets the count margin, the write and the read SNM conditions on nominal devices, and keeps every cell in 30 samples at tt, ss, ff and fs. But at sf, in the low phase of the supply square, a raised row flips in every one of 30 samples. That point is written to sizes/column16.yaml as the count rule, with its ratios, so that the ladder, the comparators and the column have one point to build on. The disturb that binds it is left for review as an architecture change (section "What binds").

## The conditions

A point is feasible when all of these hold. The bounds in italics are the study's own.

1. One VTH2 ratio and one VTH1 ratio keep every nominal level at least 50 mV from its threshold (the table's count_margin). This holds at every corner, at both strobe ends and in both phases of the supply square.
2. Every cell keeps its data in all 30 samples at tt, sf and fs. At sf, the two-row count 1 level also stays above the mean disturb trip (section "Set-up", item 6) by more than six sigma of the trip, taken from 300 samples in each phase.
3. In the 30 samples at tt and fs, the least distance of any level to its threshold stays above the comparator offset budget. *The budget is 20 mV: a mean offset of at most 5 mV plus three sigma of at most 5 mV.* The comparators of the ladder and comparator issue are to be held to it.
4. *The DC write trip at fs exceeds the level at which the write driver holds the bitline by 50 mV or more, on nominal devices.* T_C at fs is at most 500 ps on nominal devices and in each of the 30 samples.
5. The read SNM holds at 150 mV at every corner.
6. The count 0 level stays above VTH1 with the rail at its lowest and in the high phase of the square. The levels settle within the strobe window at ss, or the study states the timing the point needs.

## Set-up

The study driver is `python3 -m sopwise.count_study` (sopwise/count_study.py). The count decks and their judging code are in sopwise/count.py. For one point, a count rule of sizes, the driver does this:

1. **Sizing.** It runs the sizing step (`sopwise size`, sopwise/size.py) with the rule in place of the hand equations' cell and write-driver sizes.
   - That step netlists the cell, the clamp row, the precharge, the write driver and the sense amplifier from xschem schematics typed out at the point's sizes. The clamp row is sopwise_clamp, two clamp nfets from BL and BLB to VCL on DWL.
   - It measures the whole column's bitline load at every corner at those sizes, and grows the precharge until it restores in time.
   - It confirms the read SNM, the write margin, the write step and the count levels on nominal devices.
2. **The count deck.** One transient deck for each corner and supply phase holds four 16-row columns, one for each pair of weights in rows 0 and 1.
   - Each column carries all 16 cells, the clamp row, the precharge, the write driver and the sense amplifier with SAE low. The bitline wire of the modelled column height is a lumped capacitor on each bitline.
   - Each column has its own rail: a source at the tap ratio times the present VDD, the rail's Thevenin resistance and its decoupling capacitor from the spec table (tap 0.9 VDD, 7 kOhm, 2 pF).
   - Every device is a kit transistor from the schematics. The rail's source, resistor and capacitor stand in for the ladder, which is not built.
3. **The sequence.** The columns run one sequence at the 10 ns cycle. Every count with a raised row comes right after a write, so the rail's recovery is part of each level.
   - The steps are: write row 2 to 0; write it to 1; count with inputs 1 and 1; write row 2; count with inputs 1 and 0, DWL raised; write row 2; count with inputs 0 and 1, DWL raised; count with inputs 0 and 0.
   - Word lines run at the long end of their tolerance.
   - BLB is read at both ends of the strobe tolerance, measured from the word line's 50 % point. The early end pairs a word line that rises late with a strobe that rises early; the late end does the reverse. The bitlines sit at the precharge level until the word line rises, so both ends are read from one run.
   - Rows 0 and 1 are read after every count, row 2 after each write, and every row at the end. A node within 10 % of VDD of mid-supply counts as lost.
4. **The supply square.** VDD carries the square in one of two phases: at its quiet level over the whole access (the high phase), or 100 mV under it (the low phase, 1.52 V at a 1.62 V corner).
   - The square's 1 ns edges fall in the middle of the precharge, and every control line swings to the present VDD.
   - The ladder's taps follow the supply slowly through their decoupling (*sopwise architecture*, section "Supply noise"). A threshold is therefore its ratio times the mean supply, VDD less 50 mV.
5. **The ratios.** One VTH1 ratio and one VTH2 ratio are fitted on a 0.0001 grid. Each keeps the largest least distance from every nominal level at every corner, strobe end and phase. VTH1 lies between counts 0 and 1, VTH2 between counts 1 and 2. The least distance is the count margin.
6. **The disturb trip at sf.** DC sweeps take both bitlines together from VDD to 0 V in 1 mV steps with WL at VDD, on decks of 30 cells. Each cell has its own mismatch draw, and the decks are seeded 1, 2 and so on.
   - Each cell gives the lowest bitline level at which it still holds Q high. Both bitlines are swept because in a two-row count 1 each raised row pulls one of them to the count 1 level.
   - The disturb level is the lower of two figures. One is the lowest BL or BLB level of a two-row count 1 at sf, from the nominal run in the same phase at the late strobe. The other is the level that a hand balance gives for cells that hold their data: in DC, one cell's pull against two clamps and one pushing cell (section "Hand checks").
   - The lower figure is taken because a cell that starts to give way stops pulling, and its bitline then rises. The run's level alone rose by up to 200 mV at points whose disturbed node fell to a third of VDD, and read as room.
   - The room is the disturb level less the mean trip, counted in sigmas of the trip.
7. **The samples stage.** The same count decks run in fixed-seed mismatch samples (`.option seed=N`, N from 1 to 30, on the kit's mismatch sections). T_C at fs is found by bisection on whole picoseconds of the word-line pulse, on nominal devices and in each sample.
   - Each bisection writes 0, and then 1, into row 0 of the same column through the project's write driver on the real rail.
   - It first checks that a 20 ps pulse does not write and a 1000 ps pulse does.

Runs take one thread each and a run folder each, and a run that fails fails its point.

The study's own runs (the search and the samples stage) started each rail in the low phase at the tap of the quiet supply, 90 mV too high, which the deck now corrects. On the chosen point the correction moved the nominal levels of the low phase by at most 0.4 mV and its lowest VCL at a strobe by up to 18 mV, and left the ratios and the least margin as they were (runs of `make size` before and after it). The figures of the samples stage and the disturb room below are those of the runs before it, and the nominal table is that of the corrected deck.

The transient step is 50 ps, chosen from a check at the known point at tt. There the levels at steps of 5, 20 and 50 ps agreed within 1 mV, and a run took 51 s, 21 s and 13 s.

## The known point

The plan's re-found point was run first, with the project's write driver. Its sizes are access 0.84/0.28 um, pull-up 1.68/0.15 um, pull-down 0.93/0.15 um, cell clamps 0.84/0.18 um and clamp row 2.5/0.18 um. The runs used the spec table's 1 ns word line and strobe at 1.95 ns, the default 0.9 VDD tap on the real rail, and the load of the point's own cell (75 to 83 fF).

- **With the equation's driver** (4.16/0.15 um, a run of `sopwise size` on 2026-12-25 before the rule set the driver): the least count margin was 20.0 mV, at ss in the high phase, for the count 2 at the early strobe. At fs the driver held BL at 166.1 mV against a write trip of 135.7 mV and did not write the cell.
- **With a 5.0/0.15 um driver**, the widest the periphery draws (point A of the first pass): the margin was 39.5 mV, and the write at fs still failed (held 145.0 mV, trip 135.7 mV). The disturb room at sf was 30.8 mV in the low phase on the run's level. Against a trip sigma of 18.4 mV over 30 samples, that is 1.7 sigma.

This refutes the point on the real rail at the default tap, as R29 to R31 expected.

- The write fails at fs even with the widest driver.
- The levels at ss and fs had not settled by the early strobe (they settle in about 1000 ps against 850 ps).
- The disturb room is under two sigma.

## The search

The search varies the sizes around the known point and the timing set's edges. Its steps are the lists in sopwise/count_study.py (KNOBS): access W and L, pull-up W and L, pull-down W, clamp W, and clamp L, which the clamp row's length follows. The clamp row's width and the write driver stayed at 2.5 um and 5.0 um.

- **First pass.** 38 hand-picked points, of which 14 failed a run. They were judged on nominal devices with the run's level alone. This pass settled three things:
  - The timing edges. A 1.3 ns word line with the strobe at 2.25 ns gave 3 to 5 mV more count margin than the 1 ns set at the three points run both ways, so the spec tables now carry it.
  - The 5.0 um driver.
  - The long-gate class. Longer access devices and clamps cut both the sigma of the trip and the spread of the levels.
- **Climbs.** Five climbs of one knob step at a time (`--stage search`) followed, each judging every neighbour of the best point so far, two at a time. A point ranks first by whether the sizing step's nominal checks hold, and then by its score: the least of the count margin less 50 mV, the write margin at fs less 50 mV, and the disturb room less six sigma, in either phase. The first climb ranked by the score alone.
  - s1 started from the known point and used the run's level alone. It moved once, to 1.05 um clamps, and stopped by itself at -70.9 mV when no neighbour scored higher.
  - s2 and s3 started from a long-gate point and from a 1.68/0.20 um pull-up point, also with the run's level alone. They were stopped by hand in their first step, once the run's level was seen to read a cell that gives way as room (section "Set-up", item 6).
  - s4 and s5 repeated them with the disturb level of item 6. s4 stopped by itself after its first step, when no neighbour that met the nominal checks ranked above its start. s5 moved once, to a 1.26 um pull-down (-133.4 mV), and was stopped by hand in its second step.

The points file below records 96 points, 28 of them failed runs; the trial runs and the superseded batch of the last two rows are not in it. The study's runs came to 10,304 ngspice runs in their own folders:

| Stage | Points | Runs |
|---|---|---|
| First pass | 38 | 2,888 |
| Climbs | 57 | 5,776 |
| Chosen point's samples stage | 1 | 1,163 |
| Two trial runs of the samples stage, 2 seeds at tt | 2 | 281 |
| A first batch whose trip deck held the other bitline at VDD, superseded | 1 | 196 |

The points' short records are in doc/studies/count_levels_points.jsonl, written from the study's results with `sopwise.count_study.summary`. count_levels.svg plots those judged with the disturb level of item 6: the disturb room at sf (worse phase) against the write margin at fs. A filled mark met the sizing step's nominal checks, and the shaded corner is where both bounds hold (room above six sigma of the chosen point's trip, 54.5 mV, and write margin above 50 mV). The plot is made by `python3 doc/studies/count_levels_plot.py doc/studies/count_levels_points.jsonl doc/studies/count_levels.svg 54.5`. No point reaches the shaded corner.

![Disturb room at sf against write margin at fs](count_levels.svg)

## The chosen point

The chosen point has the best rank of every point that met the nominal checks: access 1.26/0.42 um, pull-up 1.68/0.15 um, pull-down 1.26/0.15 um, cell clamps 1.26/0.42 um, clamp row 2.5/0.42 um, and write driver enable and data devices of 5.0/0.15 um. The word line runs from 1.00 to 2.30 ns and the strobe rises at 2.25 ns. VCL stays at the 0.9 VDD tap.

The figures below come from two sources:

- The samples stage of `python3 -m sopwise.count_study` on that rule on 2026-12-25, with all five corners, 30 seeds and 300 trips a phase.
- The run of `make size DESIGN=column16` in the tree of commit 048f68c, which wrote sizes/column16.yaml and which CI repeats.

### Nominal levels

The nominal levels below are in mV over all combinations of each count and both strobe ends, from the sizing run. VDD is 1.8 V at tt, 1.62 V at ss, sf and fs, and 1.98 V at ff, less 100 mV in the low phase.

| Corner | Phase | Count 0 | Count 1 | Count 2 | Two-row count 1, lowest | Disturbed node, lowest | Settles (ps) | VCL, lowest at a strobe | Rail, count 2 (uA) | Rail, write (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1813.8 to 1824.3 | 617.0 to 620.9 | 390.5 to 391.6 | 620.4 | 1612.5 | 800 | 1350.8 | 199.26 | 231.25 |
| tt | low | 1718.7 to 1723.0 | 562.7 to 565.5 | 357.4 to 357.8 | 564.9 | 1512.4 | 850 | 1349.1 | 167.14 | 200.50 |
| ss | high | 1632.0 to 1641.5 | 552.1 to 569.9 | 352.5 to 354.3 | 552.1 | 1476.9 | 1200 | 1316.1 | 84.84 | 124.04 |
| ss | low | 1535.7 to 1541.4 | 503.3 to 536.0 | 319.3 to 321.9 | 503.3 | 1389.0 | 1250 | 1301.4 | 65.25 | 102.77 |
| ff | high | 1989.8 to 2007.6 | 700.0 to 711.5 | 434.6 to 435.8 | 710.9 | 1719.6 | 650 | 1326.7 | 370.95 | 382.77 |
| ff | low | 1894.5 to 1905.9 | 644.8 to 654.2 | 402.6 to 403.6 | 653.7 | 1636.5 | 600 | 1338.8 | 324.92 | 341.28 |
| sf | high | 1637.1 to 1646.4 | 508.4 to 523.8 | 320.9 to 321.3 | 523.5 | 1305.9 | 700 | 1184.0 | 206.64 | 231.33 |
| sf | low | 1536.1 to 1546.1 | 454.6 to 479.7 | 288.7 to 289.1 | 479.7 | 1141.6 | 750 | 1190.3 | 166.98 | 193.97 |
| fs | high | 1623.6 to 1643.9 | 547.9 to 562.9 | 347.0 to 349.6 | 549.1 | 1499.4 | 1200 | 1314.4 | 86.32 | 125.49 |
| fs | low | 1526.9 to 1543.2 | 499.0 to 530.5 | 315.0 to 318.1 | 499.0 | 1409.6 | 1250 | 1300.6 | 65.81 | 103.55 |

### Ratios and count margins

- **The ratios.** VTH1 is 0.6678 and VTH2 0.2576 of the mean supply. At 1.62 V (a mean of 1.57 V) that is 1048 mV and 404 mV.
- **Nominal margin.** The least nominal count margin is 50.1 mV, at ss in the high phase, for the count 2 at the early strobe. The 8-row column of the same rule has its own ratios, 0.6596 and 0.2569, and a least margin of 50.8 mV (sizes/column8.yaml).
- **Margin in 30 samples.** The least margin is 54.1 mV at tt, 45.1 mV at ss, 56.3 mV at ff and 49.7 mV at fs. All of these are at seed 15, in the high phase, for the count 2 at the early strobe. Both tt and fs keep more than the 20 mV budget.
- **Spread.** The largest sigma of any level over the 30 samples is 3.8 mV at tt and ff, 6.1 mV at ss and 6.4 mV at fs. At sf the flips make the spread meaningless.
- **Against the kit.** The count 2 level at tt (high phase, late strobe) has a sample sigma of 2.95 mV. The kit's threshold mismatch predicts 2.41 mV through the hand balance (tests/test_count.py::test_level_spread_against_the_kit_mismatch).

### Disturb at sf

The trip was tried in 300 samples in each phase:

| Phase | Disturb level | Level of the run | Hand balance | Mean trip | Trip sigma | Room | Room in sigmas |
|---|---|---|---|---|---|---|---|
| high | 507.3 mV | 523.5 mV | 507.3 mV | 509.6 mV | 9.10 mV | -2.3 mV | -0.26 |
| low | 453.2 mV | 479.7 mV | 453.2 mV | 481.1 mV | 8.98 mV | -27.8 mV | -3.10 |

In the count runs at sf:

- A raised row flipped in the two-row count 1 in all 30 samples in the low phase and in 4 of 30 in the high phase. No sample at sf was kept, against the 30 that condition 2 asks for.
- The disturbed cell's high node fell to 1141.6 mV of 1520 mV in the low phase on nominal devices, and 1306 mV of 1620 mV in the high phase. The nominal cell kept its data.

### Write, read SNM and rail

- **Write at fs.** On nominal devices the driver held BL at 71.6 mV against a DC write trip of 145.7 mV, a margin of 74.1 mV. T_C at fs was 372 ps on nominal devices and 354 to 474 ps over the 30 samples. Every sample wrote within 500 ps, and the bisections took 741 runs.
- **Read SNM.** The least on the schematic was 356.5 mV at sf. The extracted cell gave 363.0 mV at sf in the signoff stage of the pinned CI run of commit 5b5a4f2 (CI budget page).
- **Rail.** The rail current of a count 2 on the real rail ranges from 65.25 uA (ss, low phase) to 370.95 uA (ff, high phase), and that of a write reaches 382.8 uA at ff. That is up to 2.6 and 2.7 times the plan's estimate of 140 uA for a count.
  - In the count runs VCL fell to 1184 mV at sf, 274 mV under the tap's 1458 mV.
  - The sizing step's periodic-drop budget, with the 1.3 ns word line and an ideal-VCL current, leaves -88.7 mV of room above the saturation edge for a write at ff (465.6 uA, a 566.1 mV drop). The 7 kOhm and 2 pF of the spec table are therefore too weak for this point. The ladder issue sizes the rail for it.
- **Count 0.** The count 0 level stays at least 478 mV above VTH1 (fs, low phase) at every corner and phase, with the rail at its lowest in the sequence (1184 mV at sf).

### Settling

At ss and fs the levels settle, to within 10 mV of their last sample, 1200 to 1250 ps after the word line's 50 % point. The early strobe comes at 1150 ps, so they are still moving by a few mV at it.

The count 2 at the early strobe sets the least margin at ss and fs. To settle, the point needs the strobe's early end 100 ps later: CMP_EN rising at 2.35 ns, with the word line falling at 2.40 ns or later. That timing was not run.

### Area

The drawn cell is 2.540 by 8.505 um, 21.603 um2 (the signoff stage of the pinned CI run of commit 5b5a4f2 in the CI budget page), against 12.564 um2 before. The column's bitline runs 208.1 um (16 rows, the clamp row taken as one more row, and the periphery). Its load is 87.5 to 97.8 fF over the corners, against 55.1 to 60.1 fF before.

## What binds

Condition 2, the disturb at sf, binds every point found, and it binds hardest in the low phase of the square. It trades against conditions 1 and 4:

- **Clamps.** A stronger clamp raises the two-row count 1 level (more room), but also the held level of a write at fs and the count 2 level.
  - With clamps of 1.68/0.42 um on the chosen core, the write margin at fs fell to -4.4 mV and the count margin to 28.0 mV, and the disturb room in the low phase still came only to 0.0 mV.
- **Pull-up and pull-down.** A stronger pull-up or pull-down lowers the trip at sf, but also the write trip at fs. The slow pfet at sf is the fast pfet at fs, and the kit shifts a 0.15 um pfet's threshold by about 98 mV either way. Each such step either failed the write at fs in the restore run or cut the write margin below zero.
- **Access device.** A weaker access device (longer, or narrower) also lowers the trip, but fails the write at fs through the 5.0 um driver.
- **Write driver.** The driver is at the widest the periphery draws.

Only one thing raised the run's count 1 level well beyond the trip: a cell giving way during the count. In the low phase, the hand balance puts a holding cell's level at or under the mean trip at every point that s4 and s5 judged; the best, 0.0 mV, is the point with 1.68 um clamps that fails the write.

The levers outside the cell are therefore these:

- A write driver wider than one 5 um device.
- A stiffer rail.
- A lower word-line level for counts, which weakens the access device against the held node at sf. That is the architecture change that the plan names for review.

None was built here.

## Rejected rules and point classes

| Class | Reason |
|---|---|
| The plan's first point (0.42/0.15 um access and clamps) | Refuted before this study (R28). It was not run again. |
| The known point, as is | It fails the write at fs through the project's driver (section "The known point"). |
| Access of 0.84/0.28 um with 0.84 to 1.26 um clamps (s1) | With the 1.68/0.15 um pull-up that the disturb needs, the write at fs fails; with a 0.18 um pull-up the write holds but the disturb room falls to zero. Even on the run's level alone the room stays under 2.9 sigma in the low phase. |
| Access longer than 0.42 um, or pull-down wider than 1.26 um, on the long-gate core | The write at fs fails, in the restore run (0.50 um access) or with a -36.4 mV margin (1.68 um pull-down). |
| Pull-up of 2.1 um or more at 0.15 um | The write at fs fails. |
| Pull-up weaker than 1.68/0.15 um (1.26 um wide, or 0.18 to 0.25 um long) | The cell gives way during the count at sf: the disturbed node falls to about a third of VDD, and the hand balance lies 48 to 76 mV under the mean trip. |
| Clamps wider than 1.26 um or shorter than 0.42 um on the long-gate core | The write margin at fs falls below zero, and the count margin falls below 50 mV. |
| A 0.7 VDD tap | Not run. R29 shows that it leaves the wider clamps no rail room, and the tap stays at the table's 0.9 VDD. |
| Raising DWL in every count | Rejected by the plan, which left under 15 mV for VTH2 (*sopwise architecture*, section "The column"). Not run again. |

## Hand checks

tests/test_count.py holds the count code with the project's tests:

- a level just past each threshold;
- unequal margins in both orders;
- a missing combination and a garbled output, which must fail;
- the bisection with swapped or non-straddling brackets, which must fail;
- the trip count, the disturb room, the search's steps and rank.

Two tests hold figures against a second method:

- test_count_levels_against_the_device_currents holds the count 2 level, the two-row count 1 and the one-input count 1 at tt on the committed sizes against the hand balance of device currents in DC, within 15 mV. At the known point the run gave 464 to 466 mV against a balance of 461 mV.
- test_level_spread_against_the_kit_mismatch holds the sample sigma of the count 2 level at tt against the kit's threshold sigma (3.356 mV um over the root of the gate area, times the kit's size factor) carried through the balance's slopes for two access devices, two pull-downs and two clamps, within 35 %. The samples are in tests/cases/count_tt_samples.json, from the samples stage above.

## Not run

- The 8-row column's samples.
- Corners beyond the five of the table.
- The 8-column array.
- The timing that the point needs to settle at ss.
- The comparators and the ladder themselves.
- An extracted column. The column is not built, so every count figure here is on the schematic.
