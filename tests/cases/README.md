# Test cases

The spec_*.yaml files are spec tables that each break the format in one way, named in their first comment line. The spec reader's tests and the sizing step's tests give each of them to the tool, which must stop with one message that names the field and write nothing.

| File | Fault |
|---|---|
| spec_boolean_samples.yaml | a mismatch row gives its sample count as true |
| spec_duplicate_corner.yaml | two corners are named tt |
| spec_duplicate_row.yaml | two rows are named read_snm |
| spec_edge_after_cycle.yaml | SAE falls after the end of the cycle |
| spec_edge_reversed.yaml | the word line falls before it rises |
| spec_goal_unknown_row.yaml | a goal names a row that the table lacks |
| spec_no_cycle.yaml | the timing gives no cycle |
| spec_no_default_bias.yaml | no bias is named default |
| spec_not_yaml.yaml | a flow mapping is never closed |
| spec_repeated_key.yaml | the tt corner gives vdd twice |
| spec_row_min_above_max.yaml | the read_snm row has a min of 150 mV and a max of 100 mV |
| spec_row_unknown_corner.yaml | a mismatch row names a corner that the table lacks |
| spec_rows_text.yaml | the row count is quoted text |
| spec_snm_in_ps.yaml | the read_snm limit is a time |
| spec_statistic_without_samples.yaml | a row asks for a sigma without samples |
| spec_tap_above_one.yaml | the triode tap is 1.2 |
| spec_tap_one.yaml | the default tap is exactly 1 |
| spec_tap_zero.yaml | the triode tap is exactly 0 |
| spec_twelve_rows.yaml | the column has 12 rows |
| spec_unknown_field.yaml | the table has an unknown top-level field |
| spec_unknown_process.yaml | a corner names a process that the kit lacks |
| spec_vdd_bare_number.yaml | the tt supply has no unit |
| spec_vdd_in_mv.yaml | the tt supply is 1.80 mV, below the 1.62 V to 1.98 V of the kit's 1.8 V devices |
| spec_vdd_in_ns.yaml | the ss supply is a time |

## Count level samples

count_tt_samples.json holds BLB of the count of 2 (weights 1 and 1, inputs 1 and 1) at the late strobe, at tt in the high phase of the supply square, in each of 30 fixed-seed mismatch samples, with the lowest VCL at a strobe. It was written from the run logs of the samples stage of `python3 -m sopwise.count_study` on the count rule of sizes/column16.yaml, on 2026-12-25 in the working tree that became commit 048f68c (study *Count levels with mismatch*). tests/test_count.py holds its sigma against the sigma that the kit's threshold mismatch predicts for the level. A change of the count rule makes it stale; rerun the samples stage and write the file again.

## Read SNM cases

The snm_*.txt files are butterfly curves of sopwise_cell from the read SNM testbench, as ngspice's wrdata writes them. Each case is a pair of files. The forward file holds QB against a forced Q and the reverse file holds Q against a forced QB. The tests of the SNM measures read them as measured curves and assert the figures that the post script prints from them.

## Origin of each file

| File | Written by | Netlist | Sizes | Corner | Committed in | Largest difference from a fresh run (V) |
|---|---|---|---|---|---|---|
| snm_sf_fwd.txt | `signoff sim signoff/sopwise.toml snm --corner sf` | Magic extraction of the layout | pull-down W 0.84 um, pull-up L 0.15 um, access and clamp as committed | sf, 1.62 V, -40 C | 6015ed3 | 2.1e-6 |
| snm_sf_rev.txt | as above | as above | as above | as above | 6015ed3 | 1.2e-6 |
| snm_ff_wide_access_fwd.txt | `signoff sim signoff/sopwise.toml snm --corner ff --schematic` | xschem netlist of the schematic | the sizes committed in 1bb6cc4 with the access devices at W 1.5 um (the access_widened fault patch of that commit) | ff, 1.98 V, -40 C | 1bb6cc4 | 0, byte for byte |
| snm_ff_wide_access_rev.txt | as above | as above | as above | as above | 1bb6cc4 | 0, byte for byte |

The fresh runs used the testbench, the schematic generator and the layout scripts of commit 91673ab, with the sizes file edited as the table gives. Later commits changed only the comments of the testbench, so its netlist lines are those of 6015ed3.

To rerun a case, edit the sizes file in a clone (or apply the fault patch), run `make all` and `signoff extract signoff/sopwise.toml sopwise_cell`, and then the command of the table. Compare snm_fwd.txt and snm_rev.txt in build/signoff/sopwise.sim.snm/spec/snm/CORNER with the case files.

## The sf case

The sf curves are not those of the committed sizes (pull-down W 0.93 um, pull-up L 0.17 um). No committed sizes file holds the sizes that reproduce them. The sizes were found from the curves. The forced Q of the first row, which is about the access current times 1 mOhm, matches the extracted cell and not the schematic. The low level at the end of the sweep matches a pull-down of W 0.84 um, and the first fall of QB then matches a pull-up of L 0.15 um.

Commit 6015ed3, which added the sf files, has no layout scripts, so its own files cannot make the extracted cell. The layout scripts of edd326c and 91673ab give the same extracted devices at these sizes.

The two committed sf files hold the same rows. The forward and reverse curves of a fresh run differ from each other by up to 2.1e-6 V, so no run reproduces the sf files byte for byte.

The runs below were tried at sf. In the runner column, signoff is `signoff sim signoff/sopwise.toml snm --corner sf` and run_deck is sopwise.ngspice.run_deck, which the sizing step uses.

| Netlist | Sizes | Runner | Square (mV) | Eq. (2) (mV) | Largest difference (V) |
|---|---|---|---|---|---|
| schematic | committed | signoff, `--schematic` | 344.81 | 539.40 | 0.211 |
| schematic | committed | run_deck | 344.87 | 539.40 | 0.211 |
| schematic from the testbench and generator of 6015ed3 | committed | signoff, `--schematic` | 344.81 | 539.40 | 0.211 |
| schematic from the testbench, generator and runner of 6015ed3 | committed | run_deck | 344.87 | 539.40 | 0.211 |
| extracted | committed | signoff | 348.23 | 534.36 | 0.208 |
| extracted | committed | run_deck | 348.24 | 534.36 | 0.208 |
| extracted with `parasitics = "rc"` | committed | signoff | 335.84 | 535.11 | 0.210 |
| schematic | pull-down W 0.84 um, pull-up L 0.15 um | signoff, `--schematic` | 332.77 | 526.94 | 0.014 |
| schematic | pull-down W 0.84 um, pull-up L 0.15 um | run_deck | 332.86 | 526.93 | 0.014 |
| extracted | pull-down W 0.84 um, pull-up L 0.15 um | signoff | 336.17 | 521.66 | 2.1e-6 |
| extracted | pull-down W 0.84 um, pull-up L 0.15 um | run_deck | 336.18 | 521.65 | 5.5e-4 |

The run_deck rows of this table were run before run_deck set `ngbehavior=hsa` in its .spiceinit. The two runners differed on the same netlist because the .spiceinit of signoff sets it and that of run_deck did not, and with it added run_deck's deck also came within 2.1e-6 V of the sf case. run_deck now sets it, and the sizing run whose command sizes/column16.yaml records gives 344.81 mV and 539.40 mV on the schematic at sf (its post.log in build/size/column16/snm_sf, rounded to 344.8 mV and 539.4 mV in the sizes file), the figures of signoff. The 348.23 mV of the sign-off run is the signoff figure on the extracted cell.

## The wide-access case

The wide-access curves are the testbench's own output at ff on the schematic with the access devices widened to 1.5 um, exactly as signoff writes it. The same netlist through run_deck gives 107.77 mV and differs by up to 2.8e-4 V. The extracted cell with the same sizes gives 114.72 mV and differs by up to 0.040 V.
