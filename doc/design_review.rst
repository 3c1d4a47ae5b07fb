Design review table
===================

This table follows each finding of *Design review of the column plan* to the test or run that covers it. A finding that nothing covers yet is marked open, with the step of *sopwise architecture*, section "Order of work", that adds its test. Only step 1 (the cell, its schematic and layout, the SNM and leakage benches, signoff in CI and the pending list) is being built now, so almost every finding is still open.

Findings of the first review
----------------------------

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
     - Open. Step 2 adds the budget to the equation sizing. Step 6 adds the count bench, which writes and then counts back to back at 10 ns at every corner and prints rail_drop.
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
     - Open. Step 3 adds the offset bench and the fault, which must fail spec:sense_offset_sys when planted and pass without it.
   * - R6. The sense margin compares a worst corner with tt
     - The least bitline differential of the five corners was divided by an offset sigma taken at tt only, so a corner with a larger offset was never compared with its own differential.
     - serious
     - Both offset rows run the 30-sample set at all five corners, and the goal divides the least differential by the largest offset.
     - Open. Step 3 adds the offset rows, which report five values each. Step 5 adds the bitline differential and the sense margin.
   * - R7. Nothing checks the count path under mismatch
     - Without a mismatch row on the comparators, a least-area search shrinks their input pair until about 7 % of comparators misread a level 50 mV from VTH2. A count-1 read also puts BLB near 0.62 V on the other row's stored 1, a write-like disturb that the read SNM bench never applies.
     - serious
     - count_decode and count_data_kept also run in 30 samples and count_margin_mc is printed. The comparator offsets have sigma and mean rows, and the count_margin_net goal keeps the count margin above the worse comparator's abs(mean) + 6 sigma. A study holds the lowest count-1 level against the write-trip voltage of the cell at fs and 125 C.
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
     - The CI budget page (doc/ci_budget.md) records a run of .ci/run pinned to two cores with its time by stage: 106 s in all for the bit cell (run of commit ef8828e). Each later step records a new run there.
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
   * - R12. The 8 um2 cell is below the generator floor
     - One generated device with its contacts takes about 1.2 um2 at W = 0.42 um, so eight devices with the well gap and taps need about 11 um2 before any wiring.
     - minor
     - None to the row, because the floor comes from the device generators. The row stays a stretch target, the area model uses the drawn floor, and the datasheet reports the drawn area against 8 um2.
     - The signoff run reports the drawn area as the stretch row cell_area: 12.564 um2 (2.400 x 5.235 um, in the pinned CI run of commit ef8828e), missed against 8 um2 and listed in signoff/pending. The area model against the drawn cell is open, and step 8 adds it with the least-area search. Step 10 puts the drawn area in the datasheet.

Cases of the second review
--------------------------

A second review of the plan raised four cases. It gave no severities, so the ones below use the scale of the first review. Case 1 was simulated on the cell schematic in the study "Count with one input low". Cases 2, 3 and 4 were not simulated, and they concern blocks that are not built yet, so each carries the rule that those blocks must follow.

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
     - With weights 1, 1 and inputs 1, 0 only one word line rises, so one cell pulls BLB down against its own clamp alone. That is the ratio of a count of 2, and GE2 reports 2 where the count is 1. count_decode varies only the data of two raised rows, so it does not see this.
     - serious
     - None chosen yet. The study "Count with one input low" (run by benches/study_count_inputs.sh on the sizes of sizes/column16.yaml) confirms the case at tt on the schematic. BLB ends the word-line pulse at 0.369 V both for inputs 1, 0 and for a count of 2, and at 0.631 V for a count of 1 with both rows raised. Every count of 1 from a single raised row sits at the count-2 level. A dummy clamp pair per column, raised when exactly one input is 1, is one possible fix and was not simulated.
     - The study "Count with one input low" (tt, schematic, ideal sources). Open for the column, and step 6 adds the count bench.
     - still open
     - The column must decode all 16 combinations of inputs and weights, by a dummy clamp pair or another fix. The count bench runs all 16 at every corner and in the mismatch set, and a project row requires every one of them to decode.
   * - Case 2. Counts on eight columns
     - Every count row names sopwise_column16 and array_pattern only writes and reads bits, so no count is simulated on an extracted sopwise_column8 or on the array. In the array the eight GE2 comparators strobe together on one shared VTH2 tap, which the case estimates can move by up to 80 mV, more than the 50 mV count margin.
     - serious
     - The rail part is already in the plan, whose rail budget covers eight columns on one ladder (*sopwise architecture*, section "Rail budget"). The threshold taps and the count benches on the eight-row blocks are not built yet. The 80 mV estimate was not checked.
     - Open. Step 4 adds the threshold taps, step 6 the count benches and step 7 the array.
     - not built yet
     - The count decode, count margin and data-kept benches also run on the extracted sopwise_column8 and sopwise_array8x8, with all columns strobed together and mixed data across the columns. The threshold taps are sized for eight columns.
   * - Case 3. One timing for every corner
     - The plan lets the datasheet give the word-line, SAE and CMP_EN timing at each corner (*sopwise architecture*, section "Timing"). A user's timing generator cannot know the process corner, so no single usable timing is proved.
     - serious
     - None yet. The section "Timing" of the plan still gives the timing at each corner and must change to one set for all corners. Nothing that drives these inputs is built yet.
     - Open. Step 5 adds the read and write benches and step 6 the count and supply benches.
     - not built yet
     - One set of word-line, SAE, CMP_EN and PRE_B timings holds for all corners, with a tolerance on each edge. Every bench uses that set at every corner and runs each edge at both ends of its tolerance.
   * - Case 4. Count disturb under mismatch at fs
     - count_data_kept_mc names no corners, so its 30 samples run at tt only, while the count disturb is worst at fs and 125 C.
     - serious
     - Part of it is already in the plan. count_data_kept runs at all five corners on nominal devices, and a study holds the lowest count-1 level against the write-trip voltage at fs and 125 C (*sopwise architecture*, section "Measures"). Mismatch at fs is not covered.
     - Open. Step 6 adds the count bench and step 10 the count disturb study.
     - not built yet
     - count_data_kept runs in 30 samples at fs as a project row. The disturb margin, from the lowest count-1 level to the write-trip voltage of the cell, must exceed six sigma of that write-trip voltage.
