Design review table
===================

This table follows each finding of *Design review of the column plan* to the test or run that covers it. A finding that nothing covers yet is marked open, with the step of *sopwise architecture*, section "Order of work", that adds its test. The bit cell is built, with its schematic and layout, the SNM bench, signoff in CI and the pending list, and so is the sizing front end of step 2 (spec table, corner list, ngspice runner, equation sizing, bitline capacitance and rail budget). Step 3 adds the precharge, the write driver and the sense amplifier with its offset bench and the layout check of its substrate ring, and the repairs of the third review add the whole column's bitline load, the precharge restore and the write step to the sizing step. The count study adds the clamp row's schematic, the count rule and the count levels on the schematic with mismatch (section "Findings on the count point"). The leakage bench of step 1 is not built yet and comes with a later issue. Almost every finding of the first two reviews is therefore still open. Where a row gives a figure that signoff does not simulate again, it names the test that holds the figure against a hand calculation or a second simulation, or says that none does.

Findings of the first review
----------------------------

The figures in the failing cases of the first review come from the reviewers' hand calculations and were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1. The clamp rail falls out of saturation
     - Every accessed cell draws rail current for the whole word-line pulse. With a small decoupling capacitor and a high tap resistance, the periodic drop at the end of a count read reaches about 0.8 V, so VCL leaves the saturated-load regime and the count levels follow the rail. A write draws more.
     - serious
     - The rail budget uses the periodic end-of-access drop for the heaviest access (a write, and a count right after a write) at every corner, for one column and for eight. Word lines are pulsed for 1 ns. VCL must stay 100 mV above the saturation edge, and the decoupling capacitor is part of the area model.
     - Partly. The sizing step (`sopwise size`) evaluates the budget at every corner for a write, a two-row count of 1 and a count of 2, for one column and for eight on one ladder. It takes each access's rail current from ngspice on the schematic cell with an ideal VCL at the default tap and the bitline load of the column, and the tap's 7 kOhm and 2 pF from the spec table, which are the plan's estimate until the ladder is built. sizes/column16.yaml stores the figures of the run it records. There the least room above the saturation edge is -88.7 mV (a write at ff, 465.6 uA and a 566.1 mV drop with the count study's 1.26/0.42 um clamps and the 1.3 ns word line), against the 100 mV needed, and the miss is listed (sopwise-review:rail_room_write_ff). Before the count study it was 341.6 mV. tests/test_rail.py holds the drop and the current units against hand calculations for one and eight columns, the write current against one clamp run alone, and the count levels, clamp thresholds and count currents at tt against a second simulation of its own. Since the repairs of the third review the count runs carry the whole column's load (R17). The one-input count with the clamp row is not in the budget, which takes the rail current of a cell on an ideal rail; the count study's runs carry it on the real rail (R29). Step 6 adds the count bench, which writes and then counts back to back at 10 ns at every corner and prints rail_drop.
   * - R2. The count comparators have no input headroom
     - At sf, -40 C and 1.62 V the PMOS threshold is near 1.0 V while counts 1 and 2 sit near 0.53 V and 0.31 V. A PMOS input pair then has under 20 mV of overdrive at VTH1 and little or none at VTH2, so the latches decide on their offsets.
     - serious
     - GE1 has an NMOS input pair with VTH1 near mid-supply. GE2 keeps at least 100 mV of overdrive at sf, -40 C and 1.52 V, either by shifting both inputs up alike or by lifting the count levels through the clamp sizing.
     - Open. Step 4 adds the compare bench at sf and at the slow-cold crossing, at 1.62 V and 1.52 V, which prints each decision, its time and the least overdrive of each comparator.
   * - R3. The thresholds share the loaded rail string
     - With VTH1 and VTH2 tapped below VCL on the rail string, back-to-back counts lower the rail by about 560 mV on average and pull VTH2 below the count-2 level, so a count of 2 reads as 1.
     - serious
     - The ladder has a second string for VTH1 and VTH2 that carries no rail current. Comparator offset and ladder mismatch are budgeted against the room between the levels.
     - Open. Step 4 adds the second string. Step 6 adds twenty count-2 reads back to back that print VTH2 and BLB at each strobe.
   * - R4. Eq. (1) cannot match the simulated read energy
     - Eq. (1) counts only the bitline swing (52 fJ to 78 fJ at tt). The rail charge and the quiet ladder current add several hundred femtojoules, so the simulated total is six to fourteen times eq. (1) and the comparison cannot catch an error of a factor of 2.
     - serious
     - The energy bench splits the charge from VDD into precharge, rail and quiet parts. The precharge part is held against eq. (1) and the rail part against N × I_read × t_WL × VDD, and the read energy row leaves the quiet draw out.
     - Open. Step 10 adds the energy bench at tt, which prints each part beside its hand figure.
   * - R5. The half-width sense device is not caught
     - A sense amplifier input device at half width adds 0.1 V to 0.4 V of systematic offset. Against a settled differential of 1.2 V to 1.44 V the sense margin goal still passes, so the fault entry catches nothing.
     - serious
     - The binding row sense_offset_sys holds the offset of the extracted sense amplifier on nominal devices within 10 mV at every corner, and the fault entry points at that row.
     - Partly. benches/offset.spice measures the offset by a trim search at 0.61 VDD, the common mode of a schematic read of the 16-row column, and the row sense_offset_sys runs from it on the extracted sense amplifier at every corner. The fault sense_half_width draws one input device at half width in the sizes file. In the signoff stage of the pinned CI run in the CI budget page, the extracted sense amplifier gives -0.93 mV to 0.63 mV on nominal devices, and with the fault planted -47.7 mV at ff and -10.1 mV to -47.7 mV over the five corners, all outside the row's 10 mV. On the schematic the half-width offset reaches -22.22 mV only at ff and stays within 10 mV at the other four corners, because the tail's fall couples through the input devices' gate capacitance against the current mismatch (study *Offset of the sense amplifier against its latch sizes*, section "The half-width fault"). The square-law estimate of 0.1 V to 0.4 V therefore does not hold for this latch, and the test that compares it with the bench, tests/test_periphery.py::test_half_width_offset_against_square_law, is a listed miss. signoff simulates the extracted figures again on every run.
   * - R6. The sense margin compares a worst corner with tt
     - The least bitline differential of the five corners was divided by an offset sigma taken at tt only, so a corner with a larger offset was never compared with its own differential.
     - serious
     - Both offset rows run the 30-sample set at all five corners, and the goal divides the least differential by the largest offset.
     - Partly. The rows sense_offset and sense_offset_mean run the 30-sample set on the extracted sense amplifier at all five corners in the signoff run. In the pinned CI run of the CI budget page the sigma is 5.36 mV to 6.65 mV (largest at sf) and the mean -0.51 mV to 0.93 mV. Step 5 adds the bitline differential, and with it the sense margin goal.
   * - R7. Nothing checks the count path under mismatch
     - Without a mismatch row on the comparators, a least-area search shrinks their input pair until about 7 % of comparators misread a level 50 mV from VTH2. A count-1 read also puts BLB near 0.62 V on the other row's stored 1, a write-like disturb that the read SNM bench never applies.
     - serious
     - count_decode and count_data_kept also run in 30 samples and count_margin_mc is printed. The comparator offsets have sigma and mean rows, and the count_margin_net goal keeps the count margin above the worse comparator's abs(mean) + 6 sigma. A study holds the lowest count-1 level against the write-trip voltage of the cell. The first plan put that study at fs and 125 C, and R14 moves it to sf and -40 C, where the disturb is worst.
     - Open. Step 4 adds the compare bench with 30 samples, step 6 the count bench with 30 samples, and step 10 the count disturb study.
   * - R8. T_C can pass with no write
     - If the cell already holds the value being written, every width passes. The bisection then returns its floor and the sweep passes on its first point, so tc and tc_sweep_gap both pass although nothing was written.
     - serious
     - The binding row tc_bracket requires the shortest width to fail and the longest to pass before T_C is reported.
     - Open. Step 5 adds the write bench and a case with the cell preset to the written value, which must fail.
   * - R9. The CI budget does not hold on two cores
     - Parallel stages take four times longer on 2 cores than on 8, so the plan's 30 minutes on 8 cores become about 99 minutes. A pytest sizing run at every corner would take 48 minutes alone.
     - serious
     - The budget is kept in core-minutes (95 in all, about 50 minutes on 2 cores). The pytest sizing run is three trials of the cell at one corner, and the optimiser is bounded by its trial count and runs each bench only at its row's worst corners.
     - The CI budget page records a run of .ci/run pinned to two cores with its time by stage: 77 s in all for the bit cell and its abutment tile (run of commit f285c26). Each later step records a new run there.
   * - R10. The pattern row passes with wrong reads
     - A March test makes 320 reads, so a floor of 128 correct bits still passes with 192 wrong reads.
     - minor
     - The bench makes exactly 128 checks and array_pattern requires exactly 128.
     - Open. Step 7 adds the pattern bench and a case with one wrong read, which must fail.
   * - R11. The T_C sweep gap can go negative
     - A bisection on fractional picoseconds can report a T_C just above a passing sweep point (450.2 ps against 450 ps), so a correct design fails tc_sweep_gap.
     - minor
     - The bisection runs on whole picoseconds and reports the least width that writes, so it can never exceed a passing sweep point.
     - Open. Step 5 adds the write bench and a case with T_C exactly on a sweep point.
   * - R12. The 8 um2 cell is below the generator floor (withdrawn)
     - The review estimated about 1.2 um2 for one generated device with its contacts at W = 0.42 um, and about 11 um2 for eight devices with the well gap and taps before any wiring. That estimate was never measured. The measurement in the study "Area of the generated devices" does not bear it out, so the claim of a generator floor is withdrawn.
     - minor
     - None to the row, which stays a stretch target. The generators' device boxes do not put 8 um2 out of reach, and the drawn cell misses it because of its wiring and spacing, not because of a floor. The area model uses the drawn cell, and the datasheet reports the drawn area against 8 um2.
     - The study "Area of the generated devices" measured the generated devices with layout/device_boxes.py in a clone of commit aeb99e7 on 2026-12-25. The whole boxes of the eight transistors and the two taps, wells and implants included, add up to 7.878 um2, and their boxes over diffusion, poly and contacts to 4.889 um2. The drawn cell is 12.564 um2 (2.400 x 5.235 um, in the signoff stage of the pinned CI run of commit ef8828e). Of that, 4.596 um2 lies outside every placed device box, in the word-line contact row, the band of taps and cross-coupling straps between the n and p devices, the n-tap row and the met1 tracks. tests/test_device_boxes.py checks the measurement on synthetic boxes and on a generated 0.42/0.15 um nfet. The stretch row cell_area reports the drawn area, missed against 8 um2 and listed in signoff/pending. The area model against the drawn cell is open, and step 8 adds it with the least-area search. Step 10 puts the drawn area in the datasheet.

Cases of the second review
--------------------------

A second review of the plan raised four cases. It gave no severities, so the ones below use the scale of the first review. Case 1 was simulated on the cell schematic in the study "Count with one input low". Cases 2, 3 and 4 were not simulated. The plan and the locked specification now answer part of cases 1, 2 and 4, and the plan answers part of case 3, so the last column keeps only what the specification does not yet hold, as a rule for the blocks that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 10 20 7 20 14 7 22

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
     - Rule for the part not built yet
   * - Case 1. A count with one input low
     - With weights 1, 1 and inputs 1, 0 only one word line rises, so one cell pulls BLB down against its own clamp alone. That is the ratio of a count of 2, and GE2 reports 2 where the count is 1. The first count_decode row varied only the data of two raised rows, so it did not see this.
     - serious
     - The clamp row sopwise_clamp, two clamp nfets on the input DWL, is raised with the word lines in a count whose two inputs hold exactly one 1, so that every count with a raised row has two clamps on each bitline (*sopwise architecture*, section "The column"). count_decode and count_decode_mc of the specification now name all 16 combinations of inputs and weights. The clamp row is sized on its own (R13).
     - The study "Count with one input low" (run by benches/study_count_inputs.sh on the sizes of sizes/column16.yaml, tt, schematic, ideal sources) confirms the case. BLB ends the word-line pulse at 0.369 V both for inputs 1, 0 and for a count of 2, and at 0.631 V for a count of 1 with both rows raised. No test holds these levels against a hand calculation, and the count study of step 4 replaces them. The clamp row is not built or simulated yet. The count study of step 4 sizes it, and the count bench of step 6 runs count_decode over all 16 combinations.
     - open
     - None beyond the specification.
   * - Case 2. Counts on eight columns
     - Every count row named sopwise_column16 and array_pattern only writes and reads bits, so no count was simulated on an extracted sopwise_column8 or on the array. In the array the eight GE2 comparators strobe together on one shared VTH2 tap, which the case estimates can move by up to 80 mV, more than the 50 mV count margin.
     - serious
     - The specification now holds count_decode_array, count_margin_array and count_data_kept_array on sopwise_array8x8, with all eight columns strobed together and mixed data across the columns. The rail budget of the plan covers eight columns on one ladder (*sopwise architecture*, section "Rail budget"). The 80 mV estimate was not checked.
     - Open. Step 4 adds the threshold taps, step 6 the count benches and step 7 the array and its count bench.
     - not built yet
     - The count decode, count margin and data-kept benches also run on the extracted sopwise_column8. The threshold taps are sized for eight columns strobed together (R16).
   * - Case 3. One timing for every corner
     - The first plan let the datasheet give the word-line, SAE and CMP_EN timing at each corner. A user's timing generator cannot know the process corner, so no single usable timing was proved.
     - serious
     - The plan now holds one timing set for all corners, with a tolerance on each edge, in one file of .param lines that every bench includes (*sopwise architecture*, section "Timing"). The specification has no row on it. The spec tables (specs/column16.yaml and specs/column8.yaml) give the set, with a 50 ps tolerance on every edge, and the sizing step takes the word-line width and the cycle of its rail budget from it. No bench drives these inputs yet.
     - Open. Step 5 adds the read and write benches and step 6 the count and supply benches.
     - not built yet
     - One set of word-line, SAE, CMP_EN and PRE_B timings holds for all corners, with a tolerance on each edge. Every bench uses that set at every corner and runs each edge at both ends of its tolerance.
   * - Case 4. Count disturb under mismatch at fs
     - count_data_kept_mc named no corners, so its 30 samples ran at tt only, while the case took the count disturb to be worst at fs and 125 C. R14 finds it worst at sf and -40 C.
     - serious
     - count_data_kept_mc of the specification now runs in 30 samples at tt, sf and fs, and count_data_kept runs at all five corners on nominal devices. The count disturb study runs at sf and -40 C on the two-row count 1 level (R14).
     - Open. Step 6 adds the count bench, and the count disturb study comes with the count study of step 4 and the studies of step 10.
     - not built yet
     - The disturb margin, from the lowest two-row count 1 level to the write-trip voltage of the cell, must exceed six sigma of that write-trip voltage.

Findings of the clamp row review
--------------------------------

The plan answered case 1 with the clamp row, one timing set for all corners, count rows on the array and the count disturb in the mismatch set. A second round of *Design review of the column plan* (section "Second round: the clamp row") checked that change. The reviewer worked from the requirements and the changed plan, by reading and by short schematic simulations of a trial sizing of the reviewer's own (ideal VCL, 20 fF bitlines, 1 ns word line). The figures below come from that trial unless a row names another run. Nothing in the project covers these findings yet.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R13. A clamp row drawn like the cell's clamps leaves no VTH2 tap with 50 mV
     - With the clamp row equal to the cell's clamps, the one-input count 1 level is one cell against two clamps. The trial put the count 2 and one-input count 1 levels at 0.359 and 0.514 V at tt, 0.299 and 0.412 V at fs, and 0.413 and 0.619 V at ff. A VTH2 ratio that keeps 50 mV at fs must be at most 0.2235 of VDD, and one that keeps 50 mV at ff at least 0.2338, so no tap exists and the best leaves 40 mV. In the 1.52 V phase of the supply square at fs the level sits about 7 mV from VTH2.
     - serious
     - The clamp row is sized on its own. In the trial, twice the width left 70 mV and three times 121 mV. The count study checks one VTH2 ratio against every level at all five corners and both phases of the supply square before the ladder and comparators are sized.
     - Partly. The count study (study *Count levels with mismatch*) sizes the clamp row on its own (2.5/0.42 um against 1.26/0.42 um cell clamps) and fits one VTH2 ratio against every nominal level at all five corners, both strobe ends and both phases of the supply square; `sopwise size` repeats the fit and holds the least margin to the table's 50 mV, writing nothing below it. In the run of `make size DESIGN=column16` in the tree of commit 048f68c, VTH2 is 0.2576 of the mean supply and the least margin 50.1 mV (ss, high phase, count 2 at the early strobe). tests/test_count.py holds the levels at tt against a DC balance of the device currents and the fit against hand values. count_margin and supply_reads on the extracted column follow with the column and the count and supply benches.
   * - R14. The count disturb is checked at fs, but it is worst at sf
     - In this kit's library sf has the fast nfet and the slow pfet. The disturb is an access nfet pulling down a node held by a pfet, so it is worst at sf and -40 C. In a two-row count with weights 1 and 0, the trial kept both cells at tt, ss, ff and fs, but the row storing 0 was written within the 1 ns word line at sf, in all twelve cell and clamp sizings tried and for VCL taps of 0.7 to 0.9 VDD.
     - serious
     - count_data_kept_mc runs at tt, sf and fs, as the specification now holds. The count disturb study runs at sf and -40 C on the two-row count 1 level. The disturb becomes a sizing condition of the cell's pull-up, checked against T_C at fs. A later schematic trial of the plan (pull-up 1.26/0.17 um, access 0.42/0.15 um, ideal driver) gave T_C at fs of 168 ps. DWL stays raised for one input only, and a lower word-line level for counts would be an architecture change for review.
     - Partly, and unmet. The count study runs the two-row count 1 at sf in 30 samples and the disturb trip in 300 samples a phase. No point it found holds the disturb: at the committed point a raised row flips in all 30 samples at sf in the low phase of the supply square, and the level of holding cells lies 27.8 mV under the mean trip (-3.1 sigma). signoff/pending lists it (sopwise-review:count_point, sopwise-review:count_disturb_margin). The count bench on the extracted column is not built.
   * - R15. An early strobe flatters the one-input count 1 level
     - The one-input count 1 level falls towards VTH2 from above and settles slowly. With about 35 fF of bitline at ss, BLB is 0.527 V at 0.7 ns and 0.447 V at 0.9 ns, so a strobe at the early end of a 0.2 ns tolerance overstates the count margin by 60 to 80 mV. Decode was never tried at the late end, where a count 1 can read as 2.
     - serious
     - A margin or decision that either end can hurt is measured at both ends of the strobe tolerance and the worse is kept. data_kept uses the long end of the word-line pulse. The early end of the strobe must follow the settling time at ss on the extracted column, and the CI budget books the extra runs.
     - Partly. The count study and the sizing step's count runs read every level at both strobe ends, measured from the word line's 50 % point, on the long word line, and keep the worse. The levels at ss and fs settle 1200 to 1250 ps after the word line, after the early strobe at 1150 ps, so the point needs the strobe 100 ps later, which is listed (sopwise-review:count_settle_ss). The column benches and the count bench are not built.
   * - R16. An nfet capacitor on the VTH2 tap gives about half its capacitance
     - At 0.40 V a 5/4 um nfet_01v8 gives 3.9 to 5.2 fF/um2 (lowest at ff and sf) against 7.8 fF/um2 near 1.4 V. A capacitor sized from gate area lets eight strobes move VTH2 by 1.5 to 2 times the 10 mV target, and the array bench only printed the move.
     - minor
     - Every tap capacitor is sized from its C-V at the tap's own voltage at ff and sf, -40 C, and the largest move is held by a row of the project's own.
     - Open. The ladder of step 4 adds the C-V sizing of the tap capacitors with its ladder bench, and the array count bench of step 7 adds the row on the largest move.

Findings of the third review
----------------------------

The third round of *Design review of the column plan* read main at commit f47f44a with simulations of the extracted blocks, rendered layouts and eighteen deliberate slips in a copy of the sizing code. This table covers R17 to R20, the findings on the sizing step. R21 to R27 belong to the repairs of the periphery and the track plan and are not covered here, and R28 is in the section on the count point. The figures in the last column come from the runs of `make size` in the tree of commit 9e860d4, which wrote sizes/column16.yaml and sizes/column8.yaml at the sizes before the count study, unless the row names another run. The count study changed the cell, the clamp row and the write driver, so the committed files now hold other figures (README, section "Sizing"); the tests named here run on the committed files.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R17. The bitline load is counted from the cells alone
     - A charge measurement on the extracted column at sf gave 28.0 fF for 16 cells, 37.6 fF with the precharge and write driver and 44.9 fF with the sense amplifier too, while the sizing step used 27.2 fF for the precharge, the rail runs and the wire.
     - serious
     - The sizing step measures the whole column's load at every corner: one row's devices and wire times the row count, the larger BL or BLB capacitance of each periphery block at rest, and the wire over the periphery's modelled height. The precharge equation, the restore runs, the rail runs and the common-mode read all use it. The clamp row's schematic now adds its devices, and the wire runs over it as one more row of cell pitch.
     - The load at the precharge level is 55.31 fF at sf for 16 rows and 41.33 fF for 8 (55.13 to 60.06 fF and 41.06 to 44.31 fF over the corners). tests/test_column.py::test_column_load_against_a_charge_measurement holds both against the charge that lowers BL by 20 mV at sf, within 2 % (55.28 fF and 41.67 fF in its run in the tree of commit 48db70e, against 55.31 fF and 41.71 fF from the same netlists, whose 8-row column carries the 16-row column's 0.89 um precharge). tests/test_bitline.py::test_device_capacitance_hand_value holds one row's devices against the model's junction and overlap parameters in fF, tests/test_column.py::test_load_table_hand_sum the sum and the wire in fF, and tests/test_column.py::test_block_height_matches_the_drawn_block the height model against the committed abstracts. The figure is small-signal and on the schematic. It is 10 fF above the review's 44.9 fF, most of it in the sense amplifier, whose isolation devices join the latch nodes to the bitline at the precharge level and let them go as it falls. No extracted column is built yet to compare with.
   * - R18. The precharge size is reported without a simulation, and misses its claim at sf
     - A square-law size claimed a restore from 0 V within a quarter of the PRE_B window (1.7 ns), but the extracted column at sf took 2.21 ns to 0.9 VDD and 2.57 ns to 0.95 VDD.
     - serious
     - One transient run a corner writes both bitlines of the schematic column through the write driver, floats them until PRE_B falls and restores them, and restores a second column from 0 V. The slowest of the four restores to 0.95 VDD must be within a quarter of the PRE_B window with both edges at their tolerance ends (1675 ps). The sizing step widens the load until every corner meets it, six attempts at most, and writes nothing otherwise.
     - The committed precharge loads grow from 0.42 um to 0.89 um for 16 rows and 0.70 um for 8, in three attempts each. The slowest restore is 1579 ps at sf for 16 rows and 1601 ps at sf for 8 rows. tests/test_size.py holds a restore 0.1 ps either side of 1675 ps and the growth of the load, tests/test_column.py a restore just either side of its time for each of the four bitlines and the slowest corner in both orders, and tests/test_column.py::test_restore_against_a_lumped_load holds the restore at tt against the precharge alone on the column's load as two capacitors (1016 ps against 1160 ps in the same run, within 25 %).
   * - R19. The bitline steps below ground after a write
     - When WE and the word line fall, BL stepped from about +48 mV to about -61 mV at fs on the extracted column (-63 to -73 mV over the corners) and floated until precharge.
     - minor
     - The step is measured at every corner in the write of the restore run and held within a bound: the lesser of half the depth at which an unselected cell flips through its access device and the forward bias at which the bitline's junctions carry 1 % of a read current. The precharge restores the bitline from the step before the next read.
     - The step is -38.5 to -46.4 mV for 16 rows and -66.9 to -74.9 mV for 8, against bounds of 317.7 to 420.0 mV, so the least margin is 258.1 mV (8 rows at sf). tests/test_size.py holds a step 0.1 mV either side of its bound and the deeper bitline in both orders, tests/test_column.py::test_step_against_the_enable_device_charge holds the step at tt against the charge of the devices whose gates fall (105.0 mV against 91.5 mV in the same run, within 30 %), and tests/test_subground.py holds the flip depth, read current and junction bias against second simulations. Two hand estimates of tests/test_subground.py, the flip depth and the read current by the square law, are listed misses.
   * - R20. The sizing tests do not guard the reported figures
     - Fourteen of eighteen slips of the sizing code (a factor of 2, a swapped corner pick, a swapped bitline, a wrong start state, a wrong unit) passed every test, and the bitline capacitance tests passed at twice the value.
     - serious
     - Every reported figure gets the house tests in its own unit: a case just past each limit, both orders where a worst is picked, a missing or garbled input that fails, and one point against a hand calculation or a second simulation.
     - tests/test_bitline.py compares in fF. tests/test_periphery.py holds the write trip against a slow BL ramp and the written verdict at VDD/2, and the level run now fails when the cell does not start holding Q. tests/test_cellsize.py holds the thresholds against a DC sweep and k' against the drain current, and refuses garbled operating points. tests/test_rail.py holds the count runs and the eight-column budget, tests/test_sense_study.py the common mode against given levels, tests/test_lef.py the LEF writer's obstructions, and tests/test_spec.py a supply outside 1.62 V to 1.98 V. Slips of the review's kinds were planted one at a time in scratch copies during this work (24 in the write, operating-point and bitline code, 58 in the rail, common-mode and LEF code), and each made at least one test fail. The review's own eighteen slips were not run here and are left to the next review.


Findings on the count point
---------------------------

R28 of the third round and R29 to R33 of the fourth round of *Design review of the column plan* concern the count point. The count study (study *Count levels with mismatch*) answers them on the schematic. Its figures come from its samples stage on the committed rule on 2026-12-25 and from the run of `make size DESIGN=column16` in the tree of commit 048f68c, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R28. The plan's count point does not survive mismatch
     - With 0.42/0.15 um access devices and clamps, a raised row flipped in 17 of 30 samples at sf, and the least distance to VTH2 was 22 mV at tt and -8 mV at fs.
     - serious
     - Every point is judged with the kit's mismatch in, in 30 fixed-seed samples, on the whole column's load.
     - Partly. The study's driver (sopwise/count_study.py) runs the count sequence in 30 samples at every corner, the disturb trip in 300 samples a phase at sf and T_C at fs in each sample. The committed point keeps every cell in 30 samples at tt, ss, ff and fs, with a least margin of 54.1 mV at tt and 49.7 mV at fs in them, but flips a raised row in all 30 samples at sf in the low phase of the supply square. The disturb is unmet and listed (sopwise-review:count_point).
   * - R29. A 0.7 VDD tap leaves the wider clamps no rail room
     - At a 0.7 VDD tap the wider clamps' drop through 7 kOhm is 160 to 540 mV, against 60 to 260 mV of room.
     - serious
     - The tap stays at the table's 0.9 VDD, and the count is judged on the real rail right after a write.
     - Yes for the count runs, which carry the tap through 7 kOhm and 2 pF and count right after a write; VCL fell to 1184 mV at sf. The sizing step's periodic-drop budget still leaves -88.7 mV for a write at ff with these clamps and the 1.3 ns word line, which is listed (sopwise-review:rail_room_write_ff) for the ladder.
   * - R30. The write driver was sized for the old clamp
     - The wider clamps raise the held level to about 90 mV against a 182 mV trip at fs, and the plan's first point did not write at fs through the project's driver.
     - serious
     - The write driver is a knob of the count rule, and the write is judged against the driver's held level and by T_C at fs in 30 samples.
     - On the schematic. The rule takes 5.0/0.15 um enable and data devices, the widest the periphery draws. At fs the driver holds BL at 71.6 mV against a trip of 145.7 mV, and T_C is 372 ps on nominal devices and 354 to 474 ps over 30 samples. The extracted driver is not yet run (sopwise-review:write_driver_extracted).
   * - R31. The point's thresholds were fitted on a lighter bitline
     - The wider devices bring the load to about 65 fF, so the levels settle later than the trials' strobe.
     - serious
     - The study fits the thresholds on the load of each point's own sizes and reads both strobe ends.
     - On the schematic. The committed point's load is 87.5 to 97.8 fF. The spec tables' word line now falls at 2.30 ns and CMP_EN rises at 2.25 ns, and the levels at ss and fs still settle 100 ps after the early strobe (sopwise-review:count_settle_ss).
   * - R32. VTH1 sits at VCL, the level a count 0 falls to once the clamps turn on
     - At a 0.7 VDD tap the clamps on a precharged bitline are near threshold, and a rail drop or the high phase of the square turns them on.
     - serious
     - The 0.9 VDD tap, and the count 0 level checked with the rail at its lowest and in the high phase.
     - On the schematic. The count 0 level stays at least 478 mV above VTH1 at every corner and phase (fs, low phase), with the rail as low as 1184 mV at sf.
   * - R33. The point's disturb room is 3 to 4 sigma, not six
     - 56 mV of room against a level sigma of 10 to 11 mV.
     - serious
     - The disturb room is measured as a number against six sigma of the trip from 300 samples.
     - Measured, and unmet. The committed point's trip sigma is 9.0 to 9.1 mV over 300 samples a phase, and its room is -2.3 mV (high phase) and -27.8 mV (low phase). No point found reaches six sigma (sopwise-review:count_disturb_margin).
