# sopwise

sopwise sizes, simulates and draws a compute-in-memory SRAM column on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and res_xhigh_po). The column is built on a reduced-swing 8T cell: a 6T core plus two NMOS clamps that tie BL and BLB to a clamp rail VCL while the row's word line is on. A latch sense amplifier reads one row, and two comparators turn two-row AND counts of 0, 1 and 2 into a thermometer code.

This release holds the sizing front end, which reads a spec table and confirms the sizes in batch ngspice, the bit cell sopwise_cell, and the single-row periphery (sopwise_precharge, sopwise_write and sopwise_sense), each from those sizes to a layout that signoff judges. The rest of the column is listed in signoff/pending until it is built.

## Set-up

You need the tools of a SKY130 analog flow on your PATH (ngspice, xschem, Magic, Netgen, KLayout and the `signoff` command) and the SKY130 PDK under `$PDK_ROOT`, with `$PDK` naming the kit (default `sky130A`). Then run, from a clone:

```
pip install -e ".[test]" && make size all && signoff run signoff/sopwise.toml
make test
```

The first command sizes the 16-row column for its spec table, specs/column16.yaml, confirms the sizes in batch ngspice, draws the schematics and layouts and signs them off. The second runs the tests, which print their progress. `.ci/run` runs both, after installing the Debian and Python packages it uses. It sizes both example columns, and it fails if the sizing or the build changes any committed file in sizes/, xschem/ or lef/.

## Sign-off

The project needs the `signoff` command, which judges every layout, netlist and bench of the project at the five corners of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on the items listed in signoff/pending, each with its reason, and is not signed off. CI prints that list on every run.

## The bit cell

| Port | Direction | Use |
|---|---|---|
| BL, BLB | inout | bitlines, vertical on met1 between a VSS shield and VCL |
| WL | input | word line, horizontal |
| VCL | supply | clamp rail |
| VDD, VSS | supply | core supply and taps |

The cell's devices are two pull-down and two access nfets, two pull-up pfets and two clamp nfets from BL and BLB to VCL with their gates on WL.

## The periphery

The column reads and writes one row through three blocks, each drawn at the cell's width with the cell's five vertical met1 tracks, so that a column stacks them with the cells. In each block the track that the cell uses for VCL is a VSS shield.

| Block | Ports | Devices |
|---|---|---|
| sopwise_precharge | BL, BLB (inout), PRE_B (input), VDD, VSS | two pfet loads from VDD to BL and BLB and a pfet equaliser between them, all on PRE_B, active low |
| sopwise_write | BL, BLB (inout), DIN, WE (input), VDD, VSS | an inverter DIN to DINB, and on each bitline a series pair of nfets to VSS, the enable device on WE at the bitline and the data device below it (DINB for BL, DIN for BLB) |
| sopwise_sense | BL, BLB (inout), SAE (input), DOUT (output), VDD, VSS | pfet isolation devices from BL and BLB to the latch nodes SAL and SALB on SAE, a cross-coupled latch of two input nfets and two pfets, a tail nfet on SAE, an output inverter from SALB to DOUT and a spare inverter on SAL that matches its load |

While SAE is low the isolation devices pass the bitlines into the latch, whose tail is off. When SAE rises the isolation devices turn off and the tail turns on, and the latch resolves the differential. DOUT is 1 when BL is above BLB, so it gives the stored Q of the read row, and it is valid while SAE is high. The sense amplifier's devices sit inside a closed ring of substrate tap tied to VSS. A write pulls the bitline on the side of the written 0 down through its series pair while WE is high.

## Flow

| Step | Command | Output |
|---|---|---|
| Size | `sopwise size specs/column16.yaml --rows 16 --bias default` (or `make size`, `make size DESIGN=column8`) | sizes/column16.yaml, written only after batch ngspice meets every row that the built blocks measure at every corner of the table, on the schematic |
| Draw schematics | `make schematics` | xschem/BLOCK.sch and .sym for every block, typed out from the sizes by `python3 -m sopwise.schematic`, netlisted by xschem into build/netlists |
| Draw layout | `make gds` | build/gds/BLOCK.gds, devices from Magic's device generators placed and wired by a klayout.db script |
| Check layout | `make check-layout` | the project's own KLayout check (layout/check_layout.py): the sense amplifier's gates inside a closed substrate-tap ring on VSS, and a VSS met1 shield on each side of BL and BLB over their whole run in the precharge, write driver and sense amplifier |
| Abstract | `make lef` | build/lef/BLOCK.lef, compared by signoff with the committed lef/BLOCK.lef; `make update-lef` copies them there after a size change |
| Sign off | `signoff run signoff/sopwise.toml` | DRC, LVS and extraction of every drawn block and of the cell's abutment tile, and the benches on the extracted blocks at every corner and in the mismatch sets |

The blocks are these:

| Block | Schematic | Layout | Abstract |
|---|---|---|---|
| sopwise_cell | the bit cell | layout/sopwise_cell.py | lef/sopwise_cell.lef |
| sopwise_cell_tile3x3 | nine repeated cells on three word lines and three bitline pairs | layout/sopwise_cell_tile3x3.py | none, it is a test structure |
| sopwise_precharge | bitline loads and equaliser | layout/sopwise_precharge.py | lef/sopwise_precharge.lef |
| sopwise_write | write driver | layout/sopwise_write.py | lef/sopwise_write.lef |
| sopwise_sense | latch sense amplifier | layout/sopwise_sense.py | lef/sopwise_sense.lef |
| sopwise_clamp | clamp row | none yet, it has a schematic only | none |

To add a block, give it a schematic generator in sopwise/schematic.py (an entry of BLOCKS) and a layout script layout/BLOCK.py with the two commands `devices SIZES LIST` and `draw SIZES DEVICES OUTPUT [SUBCELLS]`, then add its name to BLOCKS in the Makefile. A block built from other blocks names their netlists and layouts as prerequisites in the Makefile and in layout/layout.mk. The LEF takes its ports from the block's .subckt and PININFO lines in the schematic netlist.

Kit names, GDS layers, drawing rules, the drawable device sizes and kit file paths live in sopwise/kit.py alone. `python3 -m sopwise.kit xschemrc` (or `magicrc`, `corners`) prints the path of a kit file for the Makefiles.

## Sizing

`sopwise size` turns a spec table into confirmed sizes:

```
sopwise size specs/column16.yaml --rows 16 --bias default
```

The table is read first, and a bad table, a `--rows` that differs from the table's row count or a bias that the table does not list stops the tool with one message before any simulation runs. The step then runs these stages, printing its progress:

1. It takes the threshold and transconductance of both device types from ngspice operating points at every corner of the table, and works out the least beta ratio from the square-law read condition and the largest pull-up ratio from the write condition, at the worst corner of each. It records both ratios, but it takes the sizes of the cell's pull-down, pull-up, access and clamp devices and of the clamp row from the count rule (below), and stops on a rule size that the layout cannot draw.
2. It types out and netlists the cell schematic at those sizes.
3. It measures the capacitance that one row puts on a bitline, from the device models by an AC run on one cell with its word line off, and adds a wire estimate for a met1 bitline of the row pitch between two grounded met1 neighbours at the least space. The wire estimate uses the met1 coefficients of the kit's Magic technology file. The row pitch comes from a model of the drawn cell, 3.045 um plus the widths of the clamp, access, pull-down and pull-up devices that its layout script stacks up its height.
4. It sizes the precharge and the sense amplifier from their equations (below), the precharge first on the load of the cells alone, and takes the write driver's enable and data devices from the count rule. The write driver's equation still runs, and its figures are recorded. A periphery size that the layout cannot draw stops the tool.
5. It netlists the periphery and the clamp row, measures the load of the whole column (below) and sizes the precharge again from its equation on that load, until the equation asks for no wider load.
6. It writes a row of the schematic column through the write driver at every corner, floats the bitlines until PRE_B falls and restores them, and restores a column whose bitlines start at 0 V. Where a restore is slower than its time at any corner, it widens the precharge by the slowest restore's share of its time and 5 %, and tries again, six attempts at most.
7. It bounds the step below ground that the write leaves on the written bitline (section "Sub-ground step").
8. It runs benches/snm.spice on the cell and benches/offset.spice on the sense amplifier on the schematic at every corner, the write driver's level and write-trip runs, and the rail-current runs of the rail budget on the column's load.
9. It runs the two-row count sequence on the schematic column, with VCL fed through the table's tap resistance and decoupling, at every corner in both phases of the supply square, and fits the thresholds of the two comparators (section "Count levels").
10. It writes sizes/DESIGN.yaml only if every row that the built blocks measure holds at every corner, the write driver writes the cell with a positive margin, the precharge restores in time, the write step stays within its bound at every corner, the least count margin is at least the table's count_margin and every cell keeps its data through the count sequence. Otherwise it names each miss, its corner and the distance to its limit, and writes nothing.

The count rule gives the sizes of the devices that set the count levels, the disturb of the counted rows and the write. The study *Count levels with mismatch* chose it, and it lives in sopwise/count.py. The hand equations of the cell and of the write driver still run and are recorded in the sizes file, but they no longer set a size.

| Device | Width/length (um) |
|---|---|
| cell access | 1.26/0.42 |
| cell pull-up | 1.68/0.15 |
| cell pull-down | 1.26/0.15 |
| cell clamps | 1.26/0.42 |
| clamp row | 2.5/0.42 |
| write driver enable and data | 5.0/0.15 |

The rows read_snm, read_snm_eq2 and sense_offset_sys are measured by the blocks built so far. The tool lists the other binding rows of the table as not measured yet. The count stage takes its limit from the table's row count_margin (50 mV), and the tool still lists that row among those not measured yet. Stretch rows and mismatch rows are not confirmed by the sizing step.

The sizes file records the sizes of every block and of the clamp row, the bias, the hand equations' ratios and the device figures of every corner (section equations), the bitline load of a row, of each periphery block, of the clamp row and of the column at every corner, the row pitch and the block heights, the write steps with their bounds, the restore times, the rail budget, the write driver's margins, the count rule with the figures of the count stage (section count), the worst corner and figure of each confirmed row, and the command that made it. Its section periphery_equations names what set the write driver (sized_by is "count rule").

### Periphery equations

| Block | Rule | Worst corner of the committed sizes |
|---|---|---|
| sopwise_precharge | each load, saturated, restores the column's bitline from 0 V to VDD within a quarter of the time that PRE_B is low, 6.7 ns with both PRE_B edges 50 ps inward: W/L = C VDD / (t kp/2 (VDD − \|Vtp\|)²). The equaliser takes the load's size. The transient restore then sets the size (section "Precharge restore"). | sf |
| sopwise_write | set by the count rule, with the enable and data devices at 5.0/0.15 um. The equation still runs, and its least aspect is recorded. In it the two series nfets of each bitline, in deep triode, hold the bitline at 0.1 VDD or less while the written row's clamp and the cell's pull-up feed it, each as a saturated device, so W/L = 2 I / (kn (VDD − Vtn) 0.1 VDD). | fs, of the recorded equation |
| sopwise_sense | the input pair takes 80 % of the sigma target of the row sense_offset by Pelgrom's law, W L = (A / σ)², at a latch length of 0.25 um with A = 7.19 mV um. The latch pull-ups are half as wide at the same length, the tail is as wide as the pair at the least length, the isolation devices are 0.84/0.15 um. | none, from the table's 10 mV |

The latch length and A come from the study *Offset of the sense amplifier against its latch sizes*, section "The latch length". The write driver's margin is the cell's write-trip voltage (the BL level at which Q falls through VDD/2 in a DC sweep, with WL at VDD and BLB left to the cell and its clamp) less the level at which the driver holds BL with the cell written, on the schematic with VCL held at the tap by an ideal source. The level comes from a transient run in which the cell holds 1 for 1 ns with WE low and the driver then has 5 ns to write it, and a run whose cell does not hold Q above 0.9 VDD before the write fails. Because the count rule sets the driver, the sizing step judges it by this margin, by the writes of the restore run and by the writes of the count sequence. The runs of `make size` on 2026-12-25 that wrote the committed sizes files gave the least margin, 74.1 mV, at fs in both columns, where the driver held BL at 71.6 mV against a write trip of 145.7 mV. The driver wrote the cell at every corner.

### Column load

The clamp row sopwise_clamp holds two clamp nfets, from BL and from BLB to VCL, with their gates on DWL. It has a schematic (xschem/sopwise_clamp.sch) and no layout yet, and its sizes are the section clamp_row of the sizes file.

The bitline load is that of the whole column, taken on the schematic netlists at every corner. Each row adds its devices (the AC run of step 3) and its wire. Each periphery block and the clamp row add the capacitance that an AC run measures on their BL and on their BLB with every bitline at VDD and the blocks at rest (PRE_B at VDD, WE and DIN at 0 V, SAE at 0 V so that the isolation devices join the latch nodes to the bitlines as in a read, and DWL at 0 V with VCL at the tap). A block counts with the larger of its two bitlines. The wire runs over the rows, the clamp row and the periphery. The periphery's heights come from a model of each drawn block: a fixed part plus the widths of the devices that its layout script stacks up the column (the fixed parts are 4.17 um for the precharge, 5.5 um for the write driver and 11.24 um for the sense amplifier, those of the drawn blocks). The clamp row is not drawn yet, so the wire runs over one more row of cell pitch for it.

The figure is a small-signal load at the precharge level. The charge that lowers BL of the 16-row and 8-row columns by 20 mV at sf agrees with it within 0.1 % (tests/test_column.py). Over a full swing the sense amplifier's part falls, because the isolation devices turn off as the bitline falls below their threshold.

The runs of `make size` on 2026-12-25 that wrote the committed sizes files gave a row pitch of 8.505 um and a bitline of 208.145 um for 16 rows and 138.785 um for 8. They gave these loads of one bitline in fF. CI sizes both columns again on every run and fails if a figure differs from the committed one.

| Corner | 16 cells | Precharge | Write driver | Sense amplifier | Clamp row | Periphery wire | Column of 16 rows | Column of 8 rows |
|---|---|---|---|---|---|---|---|---|
| tt | 57.034 | 1.916 | 3.078 | 10.888 | 1.550 | 16.789 | 91.255 | 61.913 |
| ss | 59.785 | 2.642 | 3.408 | 11.531 | 1.717 | 16.789 | 95.873 | 64.933 |
| ff | 54.338 | 1.722 | 2.754 | 10.610 | 1.386 | 16.789 | 87.599 | 59.619 |
| sf | 53.740 | 1.969 | 2.684 | 10.919 | 1.350 | 16.789 | 87.451 | 59.698 |
| fs | 61.209 | 2.784 | 3.581 | 11.641 | 1.804 | 16.789 | 97.808 | 66.126 |

The precharge, write driver, sense amplifier, clamp row and wire columns are those of the 16-row column. The 8-row column has the same write driver, sense amplifier and clamp row figures, a 0.97 um precharge load that adds 1.218 fF (ff) to 2.014 fF (fs), and 16.482 fF of periphery wire.

### Precharge restore

One transient run a corner holds three schematic columns on one set of controls from the spec table's timing, each with its cells, clamp row (DWL at 0 V), wire, precharge, write driver and sense amplifier, and VCL held at the tap by an ideal source. Two of them write row 0 (one takes BL low, the other BLB) with the word line and WE falling at the late end of their tolerance, float until PRE_B falls and restore. The third starts with both bitlines at 0 V and restores them on a PRE_B of its own that falls with the others. The restore time runs from PRE_B falling through VDD/2 until the bitline rises through 0.95 VDD, and the slowest of the four restores at each corner must be within a quarter of the 6.7 ns PRE_B window, 1675 ps. A write that leaves its cell unwritten fails the run.

The runs of `make size` on 2026-12-25 that wrote the committed sizes files took four attempts for each column and gave a 1.41/0.15 um precharge load for 16 rows and 0.97/0.15 um for 8. The restore times in ps are:

| Corner | 16 rows, from 0 V | 16 rows, after a write | 8 rows, from 0 V | 8 rows, after a write |
|---|---|---|---|---|
| tt | 1085 | 1019 | 1041 | 1069 |
| ss | 1353 | 1307 | 1282 | 1373 |
| ff | 879 | 818 | 866 | 875 |
| sf | 1583 | 1485 | 1584 | 1598 |
| fs | 1011 | 1065 | 893 | 1095 |

### Rail budget

Every accessed row draws current from VCL for the whole word-line pulse. The sizing step takes that current from a transient run on the schematic cell at every corner with VCL held by an ideal source at the bias's tap (a stand-in for the ladder) and the column's bitline load. The accesses are a write (the clamp on the bitline that the write driver holds at 0 V, with the driver stood in for by an ideal source), a two-row count of 1 and a count of 2. It then takes the periodic drop at the end of each access,

ΔV = I × R_th × (1 − e^(−t_WL/τ)) / (1 − e^(−T/τ)), with τ = R_th × C_dec,

from the table's tap resistance and decoupling capacitance, word-line width and cycle. It does so for one column and for eight columns on one ladder with eight times the capacitance and an eighth of the resistance. VCL at the end of each access must stay 100 mV above the clamp's saturation edge, VDD less the clamp threshold at the access's own bias. The step prints the room at every corner and stores it with each access's current and bitline level at the end of the pulse, and it does not stop on it. A run whose rail draws no current or gives a figure that is not a number fails, and so does a budget that lacks an access at a corner.

The runs of `make size` on 2026-12-25 that wrote the committed sizes files gave the least room for a write at ff, the same in both columns. One column draws 465.57 uA over the 1.3 ns word line, and VCL drops by 566.1 mV to 1.2159 V at the end of the pulse, below the clamp's saturation edge of 1.3045 V. The room there is -88.7 mV, so the budget misses its 100 mV at ff for a write. The write at tt (95.6 mV) and the count of 2 at ff (95.7 mV for 16 rows and 60.8 mV for 8) also fall short of 100 mV. The step prints these rooms and goes on, as above, so the sizes files were written with them.

### Sub-ground step

After a write, when WE and the word line fall, the gate charge of the write driver's enable device steps the written bitline below ground, where it floats until precharge. The bound that the step is held to at each corner comes from two DC runs on the schematic (sopwise/subground.py):

| Figure | Run | Reading |
|---|---|---|
| flip depth | one unselected cell storing Q = 1 on the BL side, with WL at 0 V, VCL at the tap and BLB at VDD, and BL swept from 0 V to -VDD in 1 mV steps | the depth below ground at which Q falls through VDD/2, or VDD for a cell that keeps its data to -VDD |
| junction bias | the column at rest with its clamp row, with every row storing Q = 1 behind a word line at 0 V, DWL at 0 V, VCL at the tap, PRE_B and SAE at VDD, WE and DIN at 0 V and BLB at VDD, and BL swept from 0 V to -VDD/2 in 5 mV steps | the depth at which the current that the BL source takes reaches 1 % of one cell's read current, or VDD/2 where it stays below that |

The read current is the current that one accessed cell storing Q = 0 on the BL side draws from BL held at VDD, with VCL also at VDD so that the clamp carries nothing. The bound is the lesser of half the flip depth and the junction bias. Half the flip depth keeps the unselected cells' access devices far from writing them, and below the junction bias the bitline's junctions change its current balance by under 1 % of a read. The step ends before the next read, because the precharge restores the bitline from it (section "Precharge restore").

`sopwise size` measures the step in the write of the restore run, as the lowest level of the written bitline between the fall of the word line and the fall of PRE_B, and writes nothing where the step is deeper than its bound. A run that prints no figure or a garbled one fails, and so does a run whose cells do not start in the stated state. `python3 -m sopwise.subground --spec specs/column16.yaml --sizes sizes/column16.yaml --bias default` prints the bound alone.

The runs of `make size` on 2026-12-25 that wrote the committed sizes files gave, in mV:

| Corner | Flip depth | Bound, 16 rows | Step, 16 rows | Bound, 8 rows | Step, 8 rows |
|---|---|---|---|---|---|
| tt | kept to -VDD, taken as 1800.0 | 386.6 | -34.2 | 406.9 | -84.0 |
| ss | kept to -VDD, taken as 1620.0 | 290.8 | -24.3 | 315.3 | -70.8 |
| ff | kept to -VDD, taken as 1980.0 | 429.7 | -46.8 | 446.2 | -95.2 |
| sf | 1046.3 | 408.2 | -41.1 | 425.3 | -85.6 |
| fs | kept to -VDD, taken as 1620.0 | 290.8 | -23.1 | 315.9 | -69.0 |

The junction bias sets the bound at every corner of both columns. The least margin is 244.5 mV, for 8 rows at ss. The shorter column steps further, because the same charge lands on less capacitance. The read current was 124.88 uA at ss and 354.85 uA at ff.

### Count levels

The count stage runs the two-row count on the schematic column with its rail, on nominal devices at every corner and in both phases of the supply square. One run a corner and phase holds four columns with the table's row count, one for each pair of weights stored in rows 0 and 1. Each column has its cells, clamp row, wire, precharge, write driver and sense amplifier, and a VCL rail of its own (the table's tap through the rail's Thevenin resistance, with its decoupling capacitor). The columns run one sequence of eight cycles, writes of row 2 and counts of rows 0 and 1 with each of the four input pairs, so that every count with a raised row follows a write and the rail's recovery is part of its level. A count that raises one row also raises DWL. VDD carries a 100 mV supply square whose edges lie within the precharge. In the high phase every access sees the corner's VDD, and in the low phase 100 mV less.

The stage reads BLB at the earliest and the latest strobe that the table's word-line and CMP_EN edges allow, 1150 ps and 1350 ps after the word line's 50 % point. It runs only the long word line, which rises at the early end of its tolerance and falls at the late end, so both strobes lie inside it. The table's tolerances also let the word line fall as early as 2.25 ns and CMP_EN rise as late as 2.30 ns. Once the word line is off, the clamps no longer hold BLB, and a count of 1 reads as 2 at sf (seen in a run of this deck on the extracted blocks outside CI), so CMP_EN must rise before the word line falls. A threshold is a ratio of the mean supply over the square, VDD less 50 mV. VTH1 splits counts of 0 from counts of 1 and VTH2 counts of 1 from counts of 2, and each ratio is fitted on a 0.0001 grid to the largest least distance over every level at every corner and phase. The least count margin is the least distance of any level from the threshold that it must clear. The stage also reads the data of rows 0 and 1 after each count, of row 2 after each write and of every row at the end. A node within 10 % of VDD of VDD/2 counts as lost.

The least margin must be at least the limit of the table's row count_margin (50 mV), and every cell must keep its data. Otherwise the step names the miss (count_levels or count_data) and where it lies, and writes nothing. The count section of the sizes file holds the rule, the ratios, the least margin and where it lies, whether every cell kept its data, the strobe times and the square, and for every corner and phase the range of each count's levels, the slowest settling of BLB, the lowest VCL at a strobe, the disturb level of a two-row count of 1 with the lowest high node of its rows, and the rail currents of a count of 2 and of a write.

The runs of `make size` on 2026-12-25 that wrote the committed sizes files gave these ratios of VDD and margins:

| Column | VTH1 | VTH2 | Least margin (mV) | Where |
|---|---|---|---|---|
| 16 rows | 0.6678 | 0.2576 | 50.1 | ss, high phase, weights 1 and 1 with inputs 1 and 1 (a count of 2), early strobe |
| 8 rows | 0.6596 | 0.2569 | 50.8 | ss, high phase, weights 1 and 1 with inputs 1 and 1 (a count of 2), early strobe |

Every cell kept its data in both columns. These margins are of the schematic. The schematic netlists give the source and drain of every device 0.29/W squares of diffusion resistance (nrd and nrs), and the extracted netlist gives none. The same deck run outside CI on the extracted cell, precharge, write driver and sense amplifier, with the clamp row on its schematic, left the least margin below the specification's 50 mV limit of count_margin at sf in the low phase of the square, for a one-input count of 1 at the late strobe. The stage runs on the schematic only, so it does not see this miss (signoff/pending, sopwise:spec:count_margin).

The same decks, in fixed-seed mismatch samples, and the search that chose the rule belong to the count study, which runs outside CI: `python3 -m sopwise.count_study POINTS.json --stage nominal|samples|search` judges each count rule of a JSON list (study *Count levels with mismatch*). It adds the disturb trip of 30-cell decks at sf, T_C at fs by bisection through the write driver, and the count sequence in 30 samples at the chosen corners, and it writes one record a point to build/studies/count/results.jsonl. In its runs no point met every condition: the committed rule's raised rows flip at sf in the low phase of the supply square in every sample (signoff/pending, sopwise-review:count_point).

### Runs

Every simulation goes through one runner (sopwise/ngspice.py). It runs ngspice in batch mode with one thread in a folder of its own, with the kit's compatibility mode set, and runs as many at once as the process has cores. Each run is bounded by iteration counts (itl1, itl2, itl4, gminsteps and srcsteps), never by seconds. A run fails, with its log kept in build/size/DESIGN, where ngspice exits with an error or prints an error line, a measure fails, a figure line holds no number, or an expected figure is not printed. Every run loads its corner's section of the kit's library as the section's own lines, with full include paths and, for a corner with high or low passives, the resistor and capacitor files of that passive corner swapped in. A `.lib` call of the section would give the same figures (tests/test_ngspice.py) but makes ngspice read the model files of every section, which took about 4 s of each run.

## The spec table

The spec table is a YAML file that gives the column's name and row count, the corners, the named biases, the timing, the rail's tap and every row that the column must meet. specs/column16.yaml and specs/column8.yaml are the tables of the 16-row and 8-row columns. Both hold the corners, rows and goals of signoff/sopwise.limits.toml, and a test fails when either drifts from that file. Start from one of them when you write your own table.

| Field | Contents |
|---|---|
| design | design name, which also names the sizes file (sizes/column16.yaml) |
| rows | row count of the column, 8 or 16 |
| corners | list of corners, each with name, process, vdd, temp and passives (nominal, high or low) |
| biases | named VCL taps, each with vcl_tap as a ratio of VDD strictly between 0 and 1, one of them named default |
| timing | cycle, and the edges word_line, pre_b, sae and cmp_en, each with rise, fall and tolerance from the start of the cycle |
| rail | thevenin and decoupling of one column's VCL tap |
| specs | list of rows, each with name, figure, min or max or both, and optionally stretch, samples, corners, statistic (sigma or mean) and about |
| goals | list of limits on expressions over the rows, each with figure, value and min or max |

A corner's process must be a section of the kit's model library, libs.tech/combined/sky130.lib.spice, whose section names the tool reads from the file itself. Every binding row must hold at the default bias. Every other bias is to be characterised and reported, and the triode bias of the example tables is not characterised yet (it is listed in signoff/pending). Precharge ends at the rise of PRE_B.

A quantity is written as a number, a space and a unit (1.62 V), and units are case-sensitive.

| Quantity | Fields | Units |
|---|---|---|
| voltage | vdd | V, mV |
| temperature | temp | C |
| time | cycle, rise, fall, tolerance | s, ns, ps |
| resistance | thevenin | Ohm, kOhm, MOhm |
| capacitance | decoupling | F, pF, fF |

A row's limits take the unit that the end of its figure's name gives: _mv a voltage, _ps a time, _pct a percentage (%), _um2 an area (um2), _pa a current (pA, nA, uA) and _fj an energy (fJ, pJ). Every other figure, the row count, the taps, the sample counts and the limits of goals take a plain number.

The reader stops at the first fault and gives one message that starts with the file's path and names the field, counting list entries from 0:

```
specs/x.yaml: corners[1].vdd: "1.8" is not a voltage (give it as a number and V or mV, such as 1.62 V)
```

A table is refused for a missing, unknown or repeated field, a value of the wrong type or unit, a process that the kit's library lacks, a supply outside the range of the kit's 1.8 V devices, a corner or row name given twice, a row that names a corner the table lacks, a row count other than 8 or 16, a tap that is not strictly between 0 and 1 or no default bias, an edge that rises before the cycle starts, falls before it rises or after the cycle ends, a row without a limit or with its least above its greatest, a statistic without samples, a goal that does not parse or names a missing row, or a file that is missing or not YAML. The kit's 1.8 V devices take their rating plus and minus 10 % (1.62 V to 1.98 V), the span of the corners of the example tables, so a supply given in the wrong unit (1.80 mV) stops the tool before any run. The cases in tests/cases/spec_*.yaml hold one fault each.

These lines come from specs/column16.yaml:

```yaml
design: column16   # names sizes/column16.yaml
rows: 16           # 8 or 16

corners:
  - {name: ss, process: ss, vdd: 1.62 V, temp: 125 C, passives: high}

biases:
  default: {vcl_tap: 0.9}   # saturated-load regime
  triode: {vcl_tap: 0.5}    # clamps in triode, characterised only

timing:
  cycle: 10 ns
  word_line: {rise: 1.00 ns, fall: 2.30 ns, tolerance: 50 ps}   # CMP_EN must rise before this falls

specs:
  - {name: tc, figure: write.tc_ps, max: 500 ps}
  - {name: sense_offset, figure: offset.offset_mv, samples: 30, corners: [tt, ss, ff, sf, fs], statistic: sigma, max: 10 mV, stretch: true}

goals:
  - {figure: sense_margin, value: "spec.bl_diff / (abs(spec.sense_offset_mean) + 6 * spec.sense_offset)", min: 1}
```

The ss corner runs the kit's ss section at 1.62 V and 125 C with high resistors and capacitors. The row tc holds the critical word-line pulse width of the write bench to at most 500 ps at every corner. The timing set has no WE edge, so the count study measures T_C with WE at VDD from 100 ps before the word line rises until 100 ps after it falls, with 50 ps edges at the column's pins. Drive WE and the word line that way. A later or slower WE lengthens T_C past the specification's 500 ps limit at fs, as it did in a run outside CI on the extracted blocks where WE and the word line each came from a sky130_fd_sc_hd__buf_4 that also drove seven more columns. The row sense_offset takes the sigma of 30 mismatch samples of the sense-amplifier offset at each of the five corners and reports it against 10 mV as a stretch row. The goal sense_margin is computed from three rows of the table and must be at least 1.

The default tap of 0.9 VDD keeps the clamps in the saturated-load regime, where a tap near 0.9 VDD leaves more room above the saturation edge than one near 0.8 VDD (*sopwise architecture*, section "Rail budget"). The tap resistance and capacitance are the plan's estimate for one column until the ladder is built. The timing set is the datasheet timing. The sizing step's restore, rail and count runs take their edges from it, and the benches in benches/ do not use it yet.

## Layout

At the count rule's sizes the cell is 2.540 um wide and 8.505 um tall (21.603 um2, from the signoff stage of the pinned CI run in the CI budget page, commit 5b5a4f2); before the study it was 2.400 by 5.235 um (12.564 um2). Its height is the row pitch of the sizing's model, 3.045 um plus the widths of the clamp, access, pull-down and pull-up devices, and its width grows with the access device's length. BL, VCL and BLB run vertically on met1, with a VSS shield inside each side edge, so that mirrored neighbours share one shield track. WL runs along the bottom edge and VDD along the top edge on met2, and a met2 VSS rail joins the two shields across the middle. The n-well and both taps lie inside the cell.

Cells abut mirrored in rows and columns. The abutment tile sopwise_cell_tile3x3 places three rows of three cells so that every edge of the cell meets its mirror image: rows 0 and 1 meet at their VDD edges, rows 1 and 2 at their word-line edges, and the columns meet at both side edges. signoff judges the tile with DRC and LVS like any block. Rows 0 and 1 share one VDD rail and row 2 has its own, so the tile's VDD comes in two labelled pieces that a column joins above.

Note that the inner neighbour of each bitline on met1 is VCL, not VSS.

| Block | Drawn size (um) | Area (um2) |
|---|---|---|
| sopwise_cell | 2.540 x 8.505 | 21.603 |
| sopwise_precharge | 2.540 x 8.400 | 21.336 |
| sopwise_write | 2.540 x 26.760 | 67.970 |
| sopwise_sense | 2.540 x 28.400 | 72.136 |

The sizes are those of the committed abstracts and of the signoff stage of the pinned CI run in the CI budget page (commit 5b5a4f2). The drawn sizes change with the sizes file, and `make update-lef` copies the new abstracts to lef/. The precharge, the write driver and the sense amplifier take the cell's width and the x of its five full-height met1 tracks from the drawn cell, so a column can stack them above or below the cells. Their devices are stacked up the column between the tracks and wired on li1, poly and met2. PRE_B, WE, SAE, VDD and VSS run across the whole width on met2, while DIN and DOUT are met2 pins clear of both side edges, so that columns side by side share the shared controls and keep their own data. The track that the cell uses for VCL is a VSS shield in these blocks. The sense amplifier's substrate ring keeps its tap 0.135 um inside each side edge, so that the p implant encloses it by the kit's 0.125 um within the block and the tap of a mirrored neighbour stays 0.27 um away. With a tail 0.15 um long the block therefore needs a cell at least 2.48 um wide (tests/test_layout_sense.py draws it at 2.48 um and refuses 2.47 um), and the cell at the count rule's sizes is 2.540 um wide.

### The layout check

`make check-layout` runs two rules of layout/check_layout.py and fails if either fails, naming the rule, the block and the place in um:

| Rule | Command | Holds |
|---|---|---|
| ring | `layout/check_layout.py ring GDS CELL` | one merged p+ substrate tap (tap under p implant, outside the n-well) has a hole that holds every gate of the cell, and that tap is joined through licon, li1, mcon, met1, via and met2 to a VSS label and no other |
| shields | `layout/check_layout.py shields GDS CELL --bitlines BL BLB` | each bitline has VSS met1 on each side, between it and the next bitline or the side edge, that covers its whole vertical run |

A missing or unreadable file or a missing cell exits with 2. The ring rule runs on sopwise_sense and the shield rule on the three periphery blocks. The cell fails the shield rule today, because VCL is the inner neighbour of its bitlines, so `make check-layout` leaves it out and a test holds the failure as a listed miss until the cell is redrawn.

## Faults

Six deliberate test bugs in tests/faults are planted by signoff in copies of the project, and each must be caught:

| Fault | Change | Caught by |
|---|---|---|
| access_widened | both access devices widened from 1.26 um to 2.5 um and shortened from 0.42 um to 0.15 um in the sizes file | read_snm |
| clamp_bitline_short | a met1 short from a clamp's VCL terminal to BL | LVS of the cell |
| cut_well_spacing | the n-well pulled towards the p-tap | DRC of the cell |
| word_line_pad_at_edge | the word-line poly pad stretched 30 nm towards the bottom edge, clean in the cell alone | DRC of the abutment tile, where rows 1 and 2 meet at their word-line edges |
| sense_half_width | the sense amplifier's BL-side input device at half width in the sizes file | sense_offset_sys |
| guard_ring_opened | a gap cut through the sense amplifier's substrate ring | `make check-layout`, through a command entry |

## Benches

benches/snm.spice forces one storage node at a time through a series resistor with both bitlines and the word line at the supply, and writes the two transfer curves. Its post script (`python3 -m sopwise.snm`) prints read_snm_mv, the side of the largest square in the smaller lobe of the butterfly, and read_snm_eq2_mv, the root-sum of the high and low noise margins at the unity-gain points of the same curves (*Read stability and power analysis of a proposed novel 8 transistor static random access memory cell in 45 nm technology*, section 4.1).

benches/offset.spice drives BL and BLB of sopwise_sense from ideal sources at 0.61 VDD plus and minus half an input differential, raises SAE at 1.8 ns and reads DOUT at 3.9 ns. It first checks that DOUT reads 0 at -400 mV and 1 at +400 mV, and prints no figure when either end is wrong, and then bisects 13 times and prints offset_mv, the differential at which DOUT changes, to 0.1 mV. A positive offset means BL must stand that much above BLB to read 1. The common mode of 0.61 VDD was that of BL and BLB as SAE rises in a schematic read of a 16-row column, `python3 -m sopwise.sense_study --common-mode` (0.603 to 0.630 VDD over the five corners in its run of 2026-12-25 in the tree of commit 231bc53, with VCL held at 0.9 VDD by an ideal source and the wire of the rows alone). On the whole column's load (section "Column load"), with the write driver at rest in the read, the same command in its run of 2026-12-25 in the tree of commit 7c8aa9b gives 0.611 to 0.623 VDD at tt, ff and sf but 0.725 at ss and 0.715 at fs, where BLB has fallen only to 0.73 V and 0.70 V when SAE rises. The bench still runs at 0.61 VDD, which is listed in signoff/pending until the offset is taken at the common mode the latch sees. The rows sense_offset_sys (nominal devices), sense_offset and sense_offset_mean (sigma and mean of 30 fixed-seed samples at every corner) run from it.
