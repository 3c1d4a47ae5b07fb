# sopwise

sopwise sizes, simulates and draws a compute-in-memory SRAM column on the SKY130 1.8 V devices (nfet_01v8, pfet_01v8 and res_xhigh_po). The column is built on a reduced-swing 8T cell: a 6T core plus two NMOS clamps that tie BL and BLB to a clamp rail VCL while the row's word line is on. A latch sense amplifier reads one row, and two comparators turn two-row AND counts of 0, 1 and 2 into a thermometer code.

This release holds the bit cell, sopwise_cell, from first sizes to a signed-off layout. The rest of the column is listed in signoff/pending until it is built.

## Set-up

You need the tools of a SKY130 analog flow on your PATH (ngspice, xschem, Magic, Netgen, KLayout and the `signoff` command) and the SKY130 PDK under `$PDK_ROOT`, with `$PDK` naming the kit (default `sky130A`). Then run, from a clone:

```
pip install -e ".[test]" && make size all && signoff run signoff/sopwise.toml
make test
```

The first command sizes the cell for the specification in signoff/sopwise.limits.toml, confirms it in batch ngspice, draws the schematics and layouts and signs them off. The second runs the tests, which print their progress. `.ci/run` runs both, after installing the Debian and Python packages it uses, and fails if the build changes any committed file in sizes/, xschem/ or lef/.

## Sign-off

The project needs the `signoff` command, which judges every layout, netlist and bench of the project at the five corners of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on the items listed in signoff/pending, each with its reason, and is not signed off. CI prints that list on every run.

## The bit cell

| Port | Direction | Use |
|---|---|---|
| BL, BLB | inout | bitlines, vertical on met1 between grounded met1 shields |
| WL | input | word line, horizontal |
| VCL | supply | clamp rail |
| VDD, VSS | supply | core supply and taps |

The cell's devices are two pull-down and two access nfets, two pull-up pfets and two clamp nfets from BL and BLB to VCL with their gates on WL.

## Flow

| Step | Command | Output |
|---|---|---|
| Size | `make size` | sizes/column16.yaml, written only after batch ngspice meets read_snm and read_snm_eq2 at every corner on the schematic |
| Draw schematics | `make schematics` | xschem/BLOCK.sch and .sym for every block, typed out from the sizes by `python3 -m sopwise.schematic`, netlisted by xschem into build/netlists |
| Draw layout | `make gds` | build/gds/BLOCK.gds, devices from Magic's device generators placed and wired by a klayout.db script |
| Abstract | `make lef` | build/lef/sopwise_cell.lef, compared by signoff with the committed lef/sopwise_cell.lef; `make update-lef` copies it there after a size change |
| Sign off | `signoff run signoff/sopwise.toml` | DRC, LVS and extraction of the cell and of its abutment tile, and the benches on the extracted cell at every corner |

The sizing step takes the threshold and transconductance of both device types from ngspice operating points at each corner, sizes the pull-down from the square-law read condition and the pull-up from the write condition, and then runs benches/snm.spice on the schematic. It reads the corners and the limits of the rows it confirms from the limits file, and it refuses a size that the layout cannot draw. The sizes file records the equation figures, the worst corner of each confirmed row and the command that made it.

The blocks are these:

| Block | Schematic | Layout | Abstract |
|---|---|---|---|
| sopwise_cell | the bit cell | layout/sopwise_cell.py | lef/sopwise_cell.lef |
| sopwise_cell_tile3x3 | nine repeated cells on three word lines and three bitline pairs | layout/sopwise_cell_tile3x3.py | none, it is a test structure |

To add a block, give it a schematic generator in sopwise/schematic.py (an entry of BLOCKS) and a layout script layout/BLOCK.py with the two commands `devices SIZES LIST` and `draw SIZES DEVICES OUTPUT [SUBCELLS]`, then add its name to BLOCKS in the Makefile. A block built from other blocks names their netlists and layouts as prerequisites in the Makefile and in layout/layout.mk. The LEF takes its ports from the block's .subckt and PININFO lines in the schematic netlist.

Kit names, GDS layers, drawing rules, the drawable device sizes and kit file paths live in sopwise/kit.py alone. `python3 -m sopwise.kit xschemrc` (or `magicrc`, `corners`) prints the path of a kit file for the Makefiles.

## Layout

The cell is 2.400 um wide and 5.235 um tall (12.564 um2, from the signoff stage of the pinned CI run in the CI budget page). BL, VCL and BLB run vertically on met1, with a VSS shield inside each side edge, so that mirrored neighbours share one shield track. WL runs along the bottom edge and VDD along the top edge on met2, and a met2 VSS rail joins the two shields across the middle. The n-well and both taps lie inside the cell.

Cells abut mirrored in rows and columns. The abutment tile sopwise_cell_tile3x3 places three rows of three cells so that every edge of the cell meets its mirror image: rows 0 and 1 meet at their VDD edges, rows 1 and 2 at their word-line edges, and the columns meet at both side edges. signoff judges the tile with DRC and LVS like any block. Rows 0 and 1 share one VDD rail and row 2 has its own, so the tile's VDD comes in two labelled pieces that a column joins above.

Note that the inner neighbour of each bitline on met1 is VCL, not VSS.

## Faults

Four deliberate test bugs in tests/faults are planted by signoff in copies of the project, and each must be caught:

| Fault | Change | Caught by |
|---|---|---|
| access_widened | both access devices widened to 1.5 um in the sizes file | read_snm |
| clamp_bitline_short | a met1 short from a clamp's VCL terminal to BL | LVS of the cell |
| cut_well_spacing | the n-well pulled towards the p-tap | DRC of the cell |
| word_line_pad_at_edge | the word-line poly pad stretched 30 nm towards the bottom edge, clean in the cell alone | DRC of the abutment tile, where rows 1 and 2 meet at their word-line edges |

## Benches

benches/snm.spice forces one storage node at a time through a series resistor with both bitlines and the word line at the supply, and writes the two transfer curves. Its post script (`python3 -m sopwise.snm`) prints read_snm_mv, the side of the largest square in the smaller lobe of the butterfly, and read_snm_eq2_mv, the root-sum of the high and low noise margins at the unity-gain points of the same curves (*Read stability and power analysis of a proposed novel 8 transistor static random access memory cell in 45 nm technology*, section 4.1).
