# Count with one input low

The count is read on BLB as the AND of the word-line inputs and the stored weights, summed over two rows (*sopwise architecture*, section "The column"). Each clamp is gated by its own row's word line. A count of 1 can therefore come from two different circuits. With both word lines raised and one weight at 1, one cell pulls BLB down against two clamps. With one word line raised and its weight at 1, one cell pulls BLB down against one clamp, which is the ratio of a count of 2. This study simulates both on the cell schematic and shows whether BLB tells them apart.

## Set-up

The testbench places two sopwise_cell instances from the schematic netlist on one BL and BLB pair, at tt, 1.8 V and 27 C. The figures below were made by `benches/study_count_inputs.sh` with the cell sizes of sizes/column16.yaml (pull-down devices 0.93/0.15 um, pull-up devices 0.42/0.17 um, access and clamp devices 0.42/0.15 um), netlisted by `make schematics` with xschem, diffusion areas and perimeters included.

| Item | Value |
|---|---|
| Models | combined sky130 library, section tt |
| Bitline load | 20 fF on each bitline, standing in for the other rows, the wire and the periphery |
| Precharge | ideal switch to VDD on each bitline, opening at about 0.83 ns, before the word lines start to rise at 1.0 ns |
| VCL | ideal source at 0.65 x VDD (1.17 V), a stand-in for the default tap until the ladder exists |
| Word lines | 50 ps edges, 1 ns between the 50 % points (1.025 ns to 2.025 ns), raised only where the input is 1 |
| Weights | Q of each cell set by an initial condition |

Every source is ideal and the bitline is a lumped capacitor, so the figures are a study and carry no weight in sign-off.

## Running it

Before you run the study, netlist the cell to build/netlists/sopwise_cell.spice with `make schematics`. Then run this from the project root with PDK_ROOT set:

```
benches/study_count_inputs.sh
```

The script fills the path of the kit's corner library into benches/study_count_inputs.spice, runs all 16 cases in one batch ngspice run on one thread and writes build/studies/count_inputs/cases.txt. It fails unless each of the 16 cases printed exactly ten figures.

## Results

BLB is given 0.3 ns after the word-line 50 % point and at the end of the pulse (2.0 ns). BL and the rail current drawn from VCL are given at the end of the pulse. Data kept means that both cells still held their weights 0.55 ns after the word lines fell, with Q judged against half of VDD.

| Weights (row 1, row 2) | Inputs (row 1, row 2) | Count | BLB at 0.3 ns (V) | BLB at end (V) | BL at end (V) | Rail current (uA) | Data kept |
|---|---|---|---|---|---|---|---|
| 0, 0 | 0, 0 | 0 | 1.800 | 1.800 | 1.800 | 0.0 | yes |
| 0, 0 | 0, 1 | 0 | 1.818 | 1.818 | 0.369 | 79.8 | yes |
| 0, 0 | 1, 0 | 0 | 1.818 | 1.818 | 0.369 | 79.8 | yes |
| 0, 0 | 1, 1 | 0 | 1.835 | 1.835 | 0.369 | 159.6 | yes |
| 0, 1 | 0, 0 | 0 | 1.800 | 1.800 | 1.800 | 0.0 | yes |
| 0, 1 | 0, 1 | 1 | 0.439 | 0.369 | 1.818 | 79.8 | yes |
| 0, 1 | 1, 0 | 0 | 1.818 | 1.818 | 0.369 | 79.8 | yes |
| 0, 1 | 1, 1 | 1 | 0.620 | 0.631 | 0.631 | 119.6 | yes |
| 1, 0 | 0, 0 | 0 | 1.800 | 1.800 | 1.800 | 0.0 | yes |
| 1, 0 | 0, 1 | 0 | 1.818 | 1.818 | 0.369 | 79.8 | yes |
| 1, 0 | 1, 0 | 1 | 0.439 | 0.369 | 1.818 | 79.8 | yes |
| 1, 0 | 1, 1 | 1 | 0.620 | 0.631 | 0.631 | 119.6 | yes |
| 1, 1 | 0, 0 | 0 | 1.800 | 1.800 | 1.800 | 0.0 | yes |
| 1, 1 | 0, 1 | 1 | 0.439 | 0.369 | 1.818 | 79.8 | yes |
| 1, 1 | 1, 0 | 1 | 0.439 | 0.369 | 1.818 | 79.8 | yes |
| 1, 1 | 1, 1 | 2 | 0.369 | 0.369 | 1.835 | 159.6 | yes |

A bitline that no cell pulls down rises about 18 mV above VDD for each raised word line, by coupling through the access and clamp devices onto the released bitline.

## Finding

The case holds. With weights 1, 1 and inputs 1, 0, BLB ends the pulse at 0.369 V, the same as count 2 within 0.001 mV. Count 1 with both word lines raised ends at 0.631 V. Every count of 1 that comes from a single raised row (four of the six count-1 cases) sits at the count-2 level, so a VTH2 between the count-1 and count-2 levels of the plan reads each of them as 2. The count_decode row of the specification, as it stood when the study was run, varied only the data of two raised rows and would not have seen this.

Strobing early is no fix. At 0.3 ns after the word-line 50 % point the single-row count 1 is 69 mV above count 2 (0.439 V against 0.369 V), because one cell discharges the bitline more slowly than two. A VTH2 midway would leave 35 mV on each side, less than the specification's count_margin limit of 50 mV, and the gap closes as BLB settles, so it would also depend on the strobe time, the bitline capacitance and the corner. The column must decode all 16 combinations of inputs and weights, by a dummy clamp pair or another fix. No fix was simulated in this study.

The rail current is 79.8 uA for one accessed cell and 159.6 uA for two, against the 140 uA of a count read that the rail budget estimate uses (*sopwise architecture*, section "Rail budget"). VCL was ideal here, so the study shows no rail drop.
