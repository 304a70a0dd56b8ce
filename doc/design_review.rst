===================================
solref design review findings
===================================

1 Findings of the plan review
=============================

The review of the plan found twelve faults (D1 to D12). Each row below gives the failing case, its severity, the fix in the design, and the test or run that covers it. A row whose test is not built yet says so and names the step of the plan's order of work that builds it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - VREF moves about +11 and -8 mV at bcs and wcs resistors, because the diode current follows the absolute sheet resistance and its temperature coefficient.
     - high
     - The solver and the prediction work per signoff corner with the corner's sheet resistance, tc1 and tc2, iterate for the diode current and read both diode voltages from a table over current.
     - tests/test_predict.py (test_bcs_and_wcs_differ_by_the_hand_figure and test_corner_model_is_not_keyed_by_mos_corner_alone), and the predict bench, which compares the prediction with ngspice at every signoff corner.
   * - D2
     - A uniform 4-bit R4 step of 2% leaves a residual sigma of 0.58%, above the 0.5% of the spread rows.
     - high
     - The trim tool checks the step (at most 1.39%), the range and a spare code at each end, and may decode a non-uniform ladder.
     - tests/test_trim.py (test_step_just_over_the_typical_limit_fails, test_step_just_under_the_typical_limit_passes and test_step_just_over_three_percent_fails_anywhere), and the ladder check of python -m solref trim, which fails on the present ladder (design/trim_report.txt): the tool's typical samples use R4 codes 5 to 12, and one of them takes the 2.74% step from 11 to 12. The spread_27 row after the 27 C procedure reads 0.00324 (signoff sim ref --schematic), with the signoff samples on codes 5 to 11. The step check stays open.
   * - D3
     - A per-die slope trim at -40 and 125 C contradicts spread rows that are judged at the codes of the 27 C search.
     - high
     - Single-temperature trim. The R2 code is fixed at design time, and only R4 is searched per die at 27 C.
     - The ref bench runs the 27 C procedure on every corner and sample and measures -40 and 125 C at those codes. The R2 code is chosen per die at 27 C by the rule, not fixed at design time, because one R2 value leaves about 273 ppm/C on the crossings, and a band around the drawn code keeps the typical samples at code 8 (finding O3). spread_cold and spread_hot read 0.00384 and 0.00408 (signoff sim ref --schematic).
   * - D4
     - The 8x diode runs below 4·VT at 125 C, and a narrower or stacked unit leaves no CTAT term.
     - medium
     - The tool chooses the unit between the two limits. A candidate whose VGS2 at 125 C falls below 3·VT at any signoff corner is rejected, and the margin to 4·VT is reported (review finding E1 set the floor at 3·VT). The netlist test holds every size to the models' fitted range.
     - tests/test_solve.py (test_candidate_just_past_a_budget_is_rejected and test_candidate_just_inside_a_budget_is_kept, with VGS2 0.1 mV either side of 3·VT, and test_budgets_just_past_fail on the drawn network), and the VGS2 columns of design/solve_report.txt. At the rppd design point the least VGS2 at 125 C is 114.7 mV at ff_cold_high_rhigh, 11.8 mV over 3·VT (102.9 mV) and 22.6 mV under 4·VT (137.2 mV).
   * - D5
     - Start-up leakage into VFB moves VREF by about 16 mV at the hot end.
     - high
     - MS1 is eight W = 0.15 um, L = 10 um devices in series (four before the start-up issue), and an equal stack held off (MSB) leaks the same current out of the amplifier's other output node X. Two inverters drive MS1's gate to VSS once the core runs, so that both stacks see the same gate voltage.
     - The MS1 section of design/ramp_report.txt (python -m solref ramp): at ff_hot_high and 125 C MS1 drains 0.473 nA, 0.48% of the 98.42 nA diode current, against the 0.5% limit (0.96% with four devices, which the tool reported as a fault). VREF moves by 3.25 mV with MS1 removed alone, because MSB's leak is then unbalanced, and by 0.037 mV with MS1 and MSB removed together. With wcs resistors at ff and 125 C, which is no signoff corner, the share is 0.65% (review finding W3). tests/test_ramp.py covers the check at 0.499% and 0.501% and the worst difference in both orders.
   * - D6
     - A right-half-plane zero near 1.3·f_X takes phase margin that the stable row cannot see.
     - medium
     - CC keeps the unity-gain frequency at or below 0.15·f_X at every corner and at -40, 27 and 125 C (review finding E5 tightened the 0.3·f_X of the fix), sized by python -m solref loop. CC is two 69.5 x 69.5 um MIM plates, 14.5 pF (finding F1). The loop bench opens the netlist at the drains of MP6 and MN4, found by their gates and drains, and measures by Middlebrook's double injection.
     - The phase_margin row, 59.1 deg worst at ss_cold_low (signoff sim loop --schematic), the fault small_compensation, which must fail it, and tests/test_loop.py (test_two_pole_loop_margin_against_its_worked_figure and the cases of a loop that never reaches unity gain, of missing drain devices and of a garbled netlist). The layout does not exist yet, so the row is measured on the schematic.
   * - D7
     - The R1/R2 swap patch may never reach the code that runs, so the fault is not caught.
     - medium
     - The benches run python -m solref with the project's root on PYTHONPATH, and the package is never installed into the environment.
     - tests/test_predict.py applies the patch to a copy of the project and runs python -m solref predict there (test_swap_moves_the_first_value_prediction and test_swap_moves_the_prediction_by_the_hand_figure). The fault entry itself waits on D8.
   * - D8
     - The fault entry fails on a clean copy while solref_vref has no layout.
     - medium
     - The fault entry names spec:predict_vref/schematic until the layout exists.
     - The [[fault]] entry in signoff/solref.toml, run by the faults check of every signoff run. It moves to spec:predict_vref with the layout (step 4).
   * - D9
     - A start-up row that compares VREF with its own final value passes a core that never starts.
     - medium
     - The startup bench finds the on-state point from a nodeset first, and started is 1 only when that point is above 0.4 V and the transient lies within 1% of it.
     - The starts row, 24 of 24 runs started (signoff sim startup --schematic), and tests/test_startup_bench.py on stand-ins that never start, start to 0.39 V, and settle 0.9% and 1.1% away from the on state.
   * - D10
     - The supply-current table understated the worst case.
     - low
     - The worst factor is 1.97 and the total about 1.05 uA.
     - The idd row, measured now by the ref bench on the schematic at every corner.
   * - D11
     - The CI time table counted four cells where five are drawn.
     - low
     - Five cells and the loop bench are counted, about 32 minutes on one core.
     - CI's own time on every run of .ci/run.
   * - D12
     - A point that is flat at tt collapses at the fast corners.
     - high
     - The tool searches unit geometry, unit count, diode current and the rppd shares of R2 and R4 over the eight signoff corners at once, and scores each candidate by its worst corner.
     - The tc row, measured by the ref bench at every corner, and the per-corner table of design/solve_report.txt. At the rppd design point the ref bench on the schematic gives 27.6 to 86.8 ppm/C untrimmed with one R2 value (signoff sim ref --schematic), and the search gives 65.7 ppm/C worst with the R2 code per die of the sixteen-code R2 ladder (design/solve_report.txt). tests/test_solve.py (test_chosen_point_meets_every_budget) reruns the search on the committed tables.

2 Cases of the second review
============================

A second reading of the plan raised three cases. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The plan bounds the start-up inverter's switching point only from above. With amplifier offset that raises VFB, the core may need VREF near 0.18 V before it sustains itself, so a start-up that lets go below that point can release MS1 early on a slow ramp.
     - high
     - The start-up senses VA through two single unit devices against a pull-up stack held on and, since the start-up issue, a mirror branch on VFB (MSM), and two inverters drive MS1. The first start-up, an inverter on VREF, hung at 0.10 to 0.26 V in 15 of 72 cases of the slow-ramp study. With a fixed pull-up alone the study hung in 3 of 120 cases at the all-rhigh point, because the pull-up current changes 3.6 times over the corners. At the present point no case hangs and none is held. The early release at the hot corner that remains in fast ramps is finding W2.
     - python -m solref ramp (design/ramp_report.txt): every signoff corner and both crossings at -40, 27 and 125 C with 0, ±1.5 and ±3 sigma of offset (sigma 1.533 mV), each at its die's trim codes. 147 of 150 cases start, none hangs and none is held. The other three are tt_rppd_up at +3 sigma, whose on state sits at 0.390 V because R4 is at its top code, which is the crossing range of solref-open:crossing:range. The starts row, 24 of 24 runs (signoff sim startup --schematic). tests/test_ramp.py covers the classification, a case that converges only with its second option, and the merge of a rerun die.
   * - R2
     - A per-corner R2 code needs the corner's name, which production never measures.
     - medium
     - The rule of python -m solref trim reads VREF at R2 codes 4 and 12 and the bias tap current at 27 C, and never a corner's name. The rule was fitted on the corners, the crossings and the tool's 40 seeds, its band on the tool's seeds alone, and both are judged on the signoff's 40 seeds: worst box TC 64.9 ppm/C, 23 of 40 at their best code (design/trim_report.txt). The ref bench runs the same rule, and 43 of 48 dies get the tool's codes, the other five one R4 code apart (design/trim_compare.txt).
     - tests/test_trim.py (test_rule_ignores_the_names), which renames the dies and gets the same codes. A miss stays listed: on synthetic dies the fitted rule lands more than one code from some fitted dies' best codes (test_rule_reproduces_a_target_share_it_was_fitted_on, expected to fail).
   * - R3
     - The trim range is checked for process shift and for mismatch apart, so a slow die with mismatch in the same direction runs out of codes.
     - high
     - Built as a check, and failing. python -m solref trim takes each signoff corner's VREF at its rule code, widens it by 3 sigma of the typical samples' untrimmed ln VREF (0.0168 with the band of finding O3, 0.0298 before) on each side, and requires codes 1 to 14 to hold it. ss_cold_low, ff_hot_low and ff_hot_high fail (design/trim_report.txt). Without the mismatch the first needs code 1 and the fast corners code 15, beyond the spare code. Mismatch samples at the extreme corners are not run. Still open.
     - tests/test_trim.py (test_range_one_code_short_fails_and_within_passes), and the ladder check of python -m solref trim.

3 Findings of the sizing runs
=============================

Runs of the sizing tool against ngspice raised seven further faults. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The start-up inverter's PMOS gates sat on VREF with up to 0.93 V across their 12 um2 of oxide, and their tunnelling current added 0.25 nA to the R4 branch at ff, 27 C and 1.32 V (0.6 nA at 125 C). The error grows with the supply and with temperature.
     - medium
     - Fixed with R1. The start-up senses VA, and no gate sits on VREF.
     - tests/test_netlist.py (test_no_gate_sits_on_vref on the netlist of design/sizing.toml, and test_gate_on_vref_fails on a copy with an inverter gate on VREF), through checks.check_no_gate_on.
   * - S2
     - The mirror's output branch sits at VDD - VREF while the core branches sit at VDD - VA, and the finite output resistance of the stack made I3/I1 0.9965 at ss, 0.95 V and 27 C. The equation took the branches as equal and erred by 4.4 to 6.4 mV at ss_hot_low_rlow.
     - medium
     - python -m solref characterise tabulates the stack's output ratio over VSD, current and temperature at every MOS section, and the prediction and the solver use it at the corner's supply.
     - tests/test_characterise.py, which compares two table points with separate ngspice runs, and the predict bench at every corner.
   * - S3
     - At ff with wcs resistors VGS2 falls to 23 mV at 125 C. There the amplifier's systematic offset (0.44 mV from the load stacks, 0.64 mV with MS1's gate a few millivolts above VSS) raised the diode current by 2%, and the prediction missed by up to 16 mV.
     - medium
     - MS1's gate is driven to the rail and the amplifier loads are W 7 um, three in series, which cut the offset at that point to 0.13 mV. That point broke the 4·VT rule of D4 and was replaced by the rppd design point of S4, where VGS2 at 125 C is 114.7 mV at ff_cold_high_rhigh.
     - The predict bench at every corner (signoff sim predict --schematic), and the MS1 section of design/ramp_report.txt for MS1's own current.
   * - S4
     - The all-rhigh core cannot meet the tc row. At the first solved sizes the ref bench gave 114 to 1922 ppm/C untrimmed, and with R2 chosen per corner 64 ppm/C still remained at tt and 905 ppm/C at ff_cold_high_rhigh, because rhigh's tc1 in R1 makes the diode current rise 2.75 times over temperature and most of the error is curvature.
     - high
     - R1 is rppd and R2 is 60% rppd (the architecture's sections 1.1 and 3.2). The search of python -m solref solve chose W 0.7 um with four L 10 um devices in series, one M1 unit and 60 nA, with 65.7 ppm/C worst per-die on the sixteen-code R2 ladder and 79.0 ppm/C with one R2 value (design/solve_report.txt). The ref bench on the schematic gave 86.8 ppm/C worst with one R2 value and no trim.
     - The tc row of the ref bench at every corner, and tests/test_solve.py (test_chosen_point_meets_every_budget).
   * - S5
     - Gate tunnelling of the amplifier inputs and start-up sense devices adds to the branch current at the hot end. With MN3 and MN4 sized for 0.25 mV of offset (three legs of twelve W 0.7 um, L 10 um devices, 252 um2 a side) and eight sense stacks on VA, VA lost 1.9 nA at ff_cold_high_rhigh and 120 C (about 6 pA/um2 at 0.28 V), and the predict bench missed by 7.9 mV and 58 ppm/C.
     - high
     - The gate area on VA, MN4 and the sense devices together, is held to 45 um2 (MN3 and MN4 are one leg of four unit devices, as M1, and the sense devices are two single devices of the unit's W and L). The amplifier's input offset is then 1.04 mV sigma, above the 0.5 mV budget of review finding E4, which stays open with the spread rows.
     - The predict bench (2.28 mV and 9.4 ppm/C worst at that time, signoff sim predict --schematic).
   * - S6
     - Under the R1/R2 swap fault the prediction put VREF above VDD at ss_cold_low, the mirror model stopped with VSD below its table, and signoff counted an error, which is no catch.
     - medium
     - Below its lowest characterised VSD the mirror ratio falls on a line to zero at VSD = 0, and VSD3 is bisected between 0 and VDD.
     - The faults check of signoff run, which catches swap_r1_r2 on predict_vref, and tests/test_model.py (test_mirror_below_the_table_falls_to_zero and test_mirror_near_the_rail_settles).
   * - S7
     - Amplifier loads sized to the mirror's current density (W 3.6 um, two L 10 um in series) were tried at the rppd design point and raised the predict bench's worst error from 2.78 to 3.70 mV, with four sense devices on VA.
     - low
     - Not taken. The loads stay at W 7 um with three L 10 um in series.
     - The predict bench at the drawn loads.

4 Review of the resistor-network change
=======================================

The review of the plan's change to an rppd and rhigh network raised findings E1 to E6. Each row gives the failing case, its severity, the fix, and the test or run that covers it, or the issue that will build it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The starting point's VGS2 at 125 C is 115 mV at ff with wcs resistors, under 4·VT (137 mV), and meeting 4·VT at every corner needs 1.7 to 2.2 uA of supply.
     - high
     - The hard rule is 3·VT at 125 C at every signoff corner, with the margin to 4·VT reported. The supply of each candidate is computed with VREF held at 0.500 V and the start-up included.
     - tests/test_solve.py (test_candidate_just_past_a_budget_is_rejected and test_candidate_just_inside_a_budget_is_kept for VGS2 and supply), and the VGS2 and supply columns of design/solve_report.txt. The chosen point holds 114.7 mV and 1.18 uA.
   * - E2
     - The spread budget for -40 and 125 C added up to 113% of the limit.
     - high
     - One budget, the square root of the sum of (step/√12) squared and the temperature residual squared, at or below 0.4%.
     - Built, not met. python -m solref trim reports 0.819% at -40 C and 0.835% at 125 C with the largest typical step of 2.74% (finding O7), and lists the budget among its faults. The spread rows themselves are met (finding O3).
   * - E3
     - A 4-bit R4 ladder cannot cover the level range of the corners and crossings.
     - high
     - The solve search rejects a candidate whose VREF span at 27 C, with each corner's R2 code, 3 sigma of mismatch and a spare code at each end, exceeds the 1.44 of four 1% and eleven 3% steps. The crossings stand as an own row.
     - tests/test_solve.py (test_span_limit_of_the_ladder and the level_span cases of the budget tests). The chosen point needs 1.390 for the signoff corners against the ladder's nominal 1.395. The crossings need a span of 2.59 (solref-open:crossing:range). The trim tool's range check with the measured untrimmed sigma fails (row R3).
   * - E4
     - The per-die R2 rule cannot tell offset from a shift of rppd, so the total offset must fall near 0.5 mV.
     - high
     - The number of M1 units is part of the search, and the report gives each candidate's pair offset (Pelgrom, from the kit's mismatch library) and the amplifier's input offset.
     - Not met. The search chose one M1 unit (0.79 mV pair offset), and finding S5 holds the amplifier inputs to 1.04 mV. python -m solref offset gives 1.548 mV in all (finding O1), and a larger mirror was tried and dropped (finding O2). The rule's band keeps the offset out of the typical samples' R2 codes (finding O3), and the untrimmed sigma of ln VREF over the tool's typical samples fell from 0.0298 to 0.0168.
   * - E5
     - The right-half-plane zero lies below f_X, near 130 kHz.
     - high
     - python -m solref loop computes 1/gm1, 1/gm2, f_X, the zero and the core-node poles at every corner and at -40, 27 and 125 C, and sizes CC so that the unity-gain frequency stays at or below 0.15·f_X. It measured f_X at 70 to 88 kHz, lower than the review's 118 to 150 kHz because every device on node X counts, and the zero at 0.52 to 0.72·f_X.
     - design/loop_report.txt (0.1497·f_X worst at ss_cold_low and -40 C, 59.1 deg), the phase_margin row, and tests/test_loop.py (test_mirror_pole_matches_gm_over_gate_capacitance, which compares f_X at tt with gX/(2 pi CX) from the measured conductance and gate capacitance).
   * - E6
     - A 4-bit R4 cannot hold the level on dies whose two resistor types vary apart.
     - high
     - None within the specification's 4 bits. The trim tool reports the population figures and the covered crossing.
     - python -m solref trim reports the covered crossing, 1.09 sigma (rhigh up) and 0.97 sigma (rppd up), and the own row solref-open:crossing:range holds it (design/trim_report.txt).

5 Review of the design point
============================

The design point of section 4 was reviewed by a reader who had no part in it, given the requirements, the code change, the solve report and the schematic runs. Each finding was shown with ngspice runs or a hand calculation. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The crossings' VREF at 27 C, each at its best R2 code, spans 0.315 to 0.812 V (a ratio of 2.58 against 1.44), and the span check of the search leaves the crossings out. At half the crossing distance at tt the two dies already need R4 gains 1.484 apart.
     - high
     - Not fixed. The crossings are not signoff corners, so they stay out of the rejection and stand in the own row solref-open:crossing:range, and the solve report now prints their span. An R4 with half rppd, which would follow the R1 and R2 mix, was in the search, and all 1134 such candidates are rejected (the chosen unit with half rppd in R4 reaches 216 ppm/C per die and 11 uA).
     - design/solve_report.txt (crossings at 27 C) and the own row. The covered crossing in sigma comes with the trim issue.
   * - F2
     - The ladder check takes a mismatch sigma of 0.7% of VREF, but the ref bench's 40 samples give 1.60% and a 200-sample run 1.87%. With 1.60% the chosen point needs a span of 1.465 against 1.44.
     - high
     - Not fixed. The 0.7% is the budget that the offset sizing of the trim issue must reach, and the constant is documented as such. The solve report states that it is a budget.
     - The range check of python -m solref trim, which now takes 0.0168 from the typical samples at their own codes and still fails (row R3).
   * - F3
     - The offset referred to the amplifier input is about 1.53 mV, three times the 0.5 mV budget. MN3 and MN4 give 1.04 mV, the MP1 and MP2 mirror pair 0.95 mV (21.8 mV of VREF per mV, not counted by the tool), and M1 and M2 0.60 mV.
     - high
     - Measured by python -m solref offset, which counts every group (finding O1). The mirror cannot grow, because its gate tunnelling offsets the amplifier (finding O2), and the amplifier inputs are held by the same effect (finding S5). The spread rows are met by the R2 rule's band (finding O3).
     - design/offset_report.txt and tests/test_offset.py, and the spread rows of the ref bench.
   * - F4
     - The four sense devices put 28 um2 more gate on VA at VDS near 0, and removing their gate current moved VREF by 1.11 mV at 125 C at ff_hot_low, more than the amplifier inputs that the gate cap was made for.
     - medium
     - Fixed. The sense devices count in VA's gate budget of 45 um2, and two single devices remain (14 um2).
     - The predict bench (2.28 mV and 9.4 ppm/C worst, from 2.78 mV and 13.0 ppm/C), and the slow-ramp study, which starts in all 120 cases (design/ramp_report.txt).
   * - F5
     - The ladder's 3% steps quantise VREF by up to ±1.49% against the vref row's ±1.5%, and applied to 200 tt samples the spread rows come out at 0.52%, 0.60% and 0.60%.
     - medium
     - Not fixed. The ladder is designed with the trim network, which must add a resolution check beside the span check.
     - The trim tool's step and range checks (row D2), and the spread rows after the 27 C procedure (0.00503, 0.00593 and 0.00619). Still open.
   * - F6
     - The start-up pull-up draws 66.9 nA at ff, 1.32 V and -40 C, above the 60 nA that the search assumed.
     - low
     - Fixed. The search's start-up budget is 70 nA, and the chosen point's worst supply is 1.18 uA.
     - design/solve_report.txt. The idd row of the ref bench (1.10 uA worst) measures the whole circuit.
   * - F7
     - The drawn R2 is 1.0997 times the zero-slope value at 42.5 C at tt, which the requirement names, and the departure was not recorded.
     - low
     - Recorded here. Zero slope at 42.5 C at tt fixes each candidate's reference R2, and the drawn R2 is the one value best over the eight signoff corners, because the curvature is not symmetric about 42.5 C. With the zero-slope value the worst corner reads 146.4 ppm/C, against 79.0 ppm/C with the drawn value. The per-die R2 codes span 0.64 to 1.42 of the drawn value, and every corner and crossing finds its best code inside that range.
     - design/solve_report.txt (the worst box TC line gives all three figures), and the tc row of the ref bench with the drawn R2.

6 Findings of the trim network work
===================================

Building the trim network and its procedure raised the faults below. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Thin-oxide switches across a trim segment leak far more than the branch current at ff and 125 C. One sg13_lv_nmos of W 10 um and L 1 um with its gate at VSS passed 0.11 uA with 15 mV across it.
     - high
     - Every trim switch is a thick-oxide sg13_hv_nmos, W 10 um and L 0.5 um, which passed 0.14 nA with 50 mV across it at ff and 125 C.
     - The switch table of python -m solref trim (design/trim_report.txt), checked in tests/test_trim.py (test_switch_report_against_separate_runs and test_switch_just_past_its_limits_fails). The tc row at ff_hot_high holds every switch's leakage together.
   * - T2
     - A decoder of thick-oxide gates left its stacks' inner nodes with no defined voltage. ngspice's gmin stepping then failed, and the operating point fell to the core's zero-current state (VREF 0.07 to 0.11 V at tt and every code tried).
     - high
     - The R4 decoder is built of thin-oxide gates of the least width, and R2 has no decoder (each TRIM_R2 bit drives its binary segment's switches). The thin-oxide gates' leakage is part of the idd row.
     - The ref bench at every corner and sample (idd 1.18 uA worst at ff_hot_high, signoff sim ref --schematic), and tests/test_solve.py (test_search_terms_agree_with_ngspice), which runs two R2 codes.
   * - T3
     - Even with the thin-oxide decoder the operating point fails at some codes and dies: fs_high at R2 code 8 and R4 code 8, tt sample 30, and tool seed 1012 at R4 code 14.
     - medium
     - The ref bench and the trim tool's decks put 1e12 Ohm from every node to ground (ngspice option rshunt), which raises VREF by 0.20 to 0.52 mV at fs_high (row V3). No change to the circuit that converges without it has been found, so a user's own bench of solref_vref needs the same option.
     - Every run of the ref bench and of python -m solref trim. The README names the option.
   * - T4
     - A closed switch's on-resistance falls as VDD rises (8.4 kOhm/V at 1355 Ohm, one device at ss, -40 C and 0.95 V). With two to six devices a switch, sized only for 1% of their segments, the line figure at ss_cold_low rose from 5.09 to 11.2 mV/V and psrr from -45.2 to -38.2 dB.
     - high
     - R4's switches are sized so that all fifteen closed together add at most 1.5 mV/V to the line row (nine devices each), and R2's to a quarter of 1% of their segments. The line figure is then 6.47 mV/V and psrr -43.4 dB at ss_cold_low at the nominal codes.
     - The line and psrr rows (signoff sim ref --schematic). An own ngspice run at ss, wcs and -40 C gave 5.6 mV/V at codes 8 and 8 against 4.7 mV/V with thirty devices a switch. At R2 code 15 and R4 code 2 the same run gave about 16 mV/V whatever the switch size, which is the core's own slope at that point.
   * - T5
     - R4 steps rounded to the nearest whole unit came out up to 3.1% of VREF, over the 3% of the ladder rule.
     - medium
     - Each step is rounded down to whole units at the design point. This holds the steps at tt only, and on some dies steps still reach 3.06% (row V2).
     - tests/test_trim.py (test_step_just_over_three_percent_fails_anywhere) and the ladder check of python -m solref trim. Still open on the dies of row V2.
   * - T6
     - When a supply sweep of the ref bench failed (tt sample 30), its while loops ran on vectors that did not exist and never ended.
     - medium
     - Every loop of the bench is bounded by a count, and a sweep that does not hold its points prints an error, which voids the run.
     - tests/test_ref_bench.py (test_sweep_with_a_missing_point_voids_the_run, three sweeps).
   * - T7
     - The bench's R4 search kept its closest distance in a set variable, printed to six digits, so an equal distance compared as smaller and a tie went to the higher code.
     - low
     - The distance is kept in whole microvolts.
     - tests/test_ref_bench.py (test_trim_search_takes_the_lower_code_when_all_are_equal).
   * - T8
     - With the first R4 ladder (3% steps outside four 1% steps, each rounded down to whole units) the 40 samples use codes 4 to 11, across steps of 1.7 to 2.6%, and spread_27 after the 27 C procedure read 0.00549.
     - high
     - Attempt 2: seven middle steps of 1.39% (1.17% after rounding, three units) with four steps of 3% at each end, R4's nominal code in the middle. spread_27 then read 0.00503, spread_cold 0.00593 and spread_hot 0.00619, still over 0.005. The samples then used codes 3 to 11, where the steps at both ends are 2.7%. Attempt 3 is finding O2, and the band of finding O3 met the three rows, with the samples on codes 5 to 11.
     - The spread rows of the ref bench (signoff sim ref --schematic, both ladders), and the step check of python -m solref trim.

7 Review of the trim network
============================

The trim network and procedure of section 6 were given to a reader who had no part in them, with the trim issue's requirements and the code change only. Each finding was shown with ngspice runs of netlist/solref_vref.spice. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The R2 rule picks code 7 for the tool's seed 1008, where the ref bench's procedure gives 167.9 ppm/C. Code 10 gives 21.0 ppm/C on the same die. The die is one the rule was fitted on. Its position on the codes, 7.27, lies outside the band of finding O3, so it keeps code 7, which the tool estimates at 157.7 ppm/C.
     - high
     - Not fixed. The rule's linear target share cannot place this die's best code from two 27 C readings. The tc row over the signoff corners is met (87.1 ppm/C worst) and the judged samples reach 64.9 ppm/C at most, so the miss is a die outside the judged set, named in the own row solref-open:trim.
     - tests/test_trim.py (test_rule_keeps_every_die_within_the_tc_row), a listed miss marked as expected to fail.
   * - V2
     - R4 steps rounded down at tt still exceed 3% of VREF on 29 of 90 dies, up to 3.06%, at codes 0 to 1 and 13 to 14.
     - medium
     - Not fixed. The end steps need a margin below 3% for the spread of VREF over the dies, which comes with the offset sizing. Row T5 is corrected.
     - The ladder check of python -m solref trim judges the design point only. The own row solref-open:trim names the miss.
   * - V3
     - The node shunt of 1e12 Ohm shifts VREF by +0.20 to +0.52 mV. With 1e13 and 1e14 Ohm the operating point at fs_high converged in 8 of 8 tries.
     - low
     - Documented, not changed. The shift is a tenth of the vref row's band, and a larger shunt has not been tried on every corner and sample.
     - Row T3 and the comment at the option in benches/ref.sp give the figure.
   * - V4
     - An operating point that did not converge was taken as a reading. ngspice printed that source stepping failed, and VREF near 0.07 V entered the tool's tables.
     - high
     - Fixed. "source stepping failed" is an error of the tool's ngspice runner, the tool rejects a reading below 0.3 V as the zero-current state, and the ref bench's probes and R4 search print an error below 0.3 V, which voids the run.
     - tests/test_trim.py (test_vref_of_the_zero_current_state_is_refused) and tests/test_ref_bench.py (test_zero_current_state_voids_the_run).
   * - V5
     - The tool's R4 codes and VREF after the search are estimates from its probe sweeps, not readings at those codes, and the README's table gave them as measured.
     - medium
     - Fixed in the README, whose table names them as the tool's estimates. The ref bench's own figure over the signoff samples is 0.00503, and design/trim_compare.txt compares the codes (43 of 48 dies the same).
     - design/trim_compare.txt, from python -m solref trim-compare on the ref bench's run.
   * - V6
     - The README gave R4's steps as about 1.2% and 2.7%. Measured as steps of VREF at tt they are 1.04 to 1.11% in the middle seven and 2.66 to 2.92% at the four at each end.
     - low
     - Fixed. The README gives the measured steps.
     - The reader's ngspice run at tt over all sixteen R4 codes.
   * - V7
     - The R4 decoder's leakage depends on the code. At R4 code 0, ff, 125 C and 1.32 V it draws 365 nA, and the supply reads 1.479 uA at R2 code 12 and R4 code 0, near the idd row's 1.5 uA.
     - low
     - Fixed by gates of L 10 um (finding O5). The same operating point reads 1.336 uA.
     - ngspice operating points of netlist/solref_vref.spice, and the idd row at the procedure's codes (1.219 uA worst).

8 Findings of the loop and start-up benches
===========================================

Building the loop, step and startup benches raised the faults below. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - With CC of 2.41 pF (one 40 x 40 um plate) the loop bench gave -2.6 deg at ss_cold_low and 0.6 deg at ff_cold_high_rhigh. At tt and -40 C the on state rang by about 1 mV without decay after a 10 mV supply step, and the startup bench's 10 us ramp ended in a relaxation oscillation of VREF between 0.14 and 1.05 V with a period of about 80 us, which the start-up restarted in every cycle.
     - high
     - python -m solref loop measures f_X, the zero and the unity-gain frequency at every corner and at -40, 27 and 125 C, and sizes CC for at most 0.15 f_X. CC is 14.5 pF, and the least phase margin is 59.1 deg at ss_cold_low (design/loop_report.txt).
     - The phase_margin row (signoff sim loop --schematic), tests/test_loop.py, and the fault small_compensation, which puts the 2.41 pF back and must fail phase_margin.
   * - L2
     - One MIM device may cover at most 5625 um2 (rule MIM.g), and the 15.1 pF that 0.15 f_X needs takes about 10000 um2, so a single plate cannot meet the loop's sizing rule. With the largest single plate (8.45 pF) the margin was 42.4 deg at ss_cold_low and 43.9 deg at ff_cold_high_rhigh.
     - medium
     - [compensation] holds a plate count, the netlist generator repeats the plate, and the loop tool splits CC into equal square plates of at most the largest side. CC is two plates of 69.5 x 69.5 um.
     - tests/test_loop.py (test_search_splits_cc_into_plates_of_the_largest_side_at_most and test_layout_of_too_many_plates_fails).
   * - L3
     - The startup bench's transient stopped with a step size of 2.5e-18 s at the inner node of an MP1 stack while the mirror was still off, in 12 of 24 runs with ngspice's default integration and tolerances, and in sf_low at -40 C with only the tolerances tightened.
     - medium
     - The startup bench integrates with gear, with trtol=1 and chgtol=1e-16. No change of the circuit was tried for it.
     - The starts and startup_time rows, 24 of 24 runs (signoff sim startup --schematic).
   * - L4
     - At ff_hot_low and 125 C the start-up let go while VA was only about 0.08 V, because the sense devices at the hot, fast corner outran the fixed pull-up, and the core then crept to its on state. VREF took 315 us to settle within 1% (ss_hot_low_rlow at 125 C 218 us), over the 200 us of the startup_time row.
     - medium
     - A second pull-up, MSM, is a mirror branch on VFB (two W 4 um, L 10 um devices in series, half a core branch), so the release point follows the core's own current. Widths of 2, 4 and 8 um gave 231, 187 and 138 us at ff_hot_low and 125 C, and 4 um was taken because 8 um lowered the on-state VREF there by 1.2 mV against 0.6 mV.
     - The startup_time row, 186.7 us worst at ff_hot_low and 125 C (signoff sim startup --schematic).

9 Review of the start-up and compensation change
================================================

The tracking pull-up MSM and the two-plate CC of section 8 were given to a reader who had no part in them, with the start-up, loop and step bench issue's requirements, the specification and the change only. Each finding was shown with ngspice runs of copies of netlist/solref_vref.spice. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The startup and step benches set `.param vdd=1.2` after signoff's `.param vdd`, so every corner would run at 1.2 V. A copy of the ff_hot_low deck printed 1.2 V.
     - medium
     - Not reproduced in signoff's own runs, because signoff also appends the corner's `.param vdd` after the deck, and the last one holds. An operating point at the start of the ff_hot_low deck that signoff ran printed 0.95 V. Both benches now print the supply of their operating point (supply_v), so a wrong supply shows in every run.
     - tests/test_startup_bench.py and tests/test_step_bench.py (test_supply_is_the_deck_parameter), and supply_v in each run of signoff sim startup and step.
   * - W2
     - MSM follows the branch current of the moment, which CC keeps small while the supply rises, so MS1 lets go at VA of 24 to 95 mV against an on-state VA of about 310 mV. At ff_hot_low and 125 C with +3 sigma of offset VREF settled in 204 to 206 us, and ramps of 1 and 3 ms fired the start-up twice. A 20 us dropout to 0 V needed 320 us before VREF was back above 0.45 V.
     - medium
     - Not fixed. The release needs a condition that follows the on state itself, such as sense stacks that match M1 within VA's gate budget, or a hold time. Every 10 us, 1 us and 1 ms ramp of the review started, so the starts row holds, and the startup_time row (stretch) stays open.
     - The startup_time row, 285.9 us worst with the eight-device MS1 and CC of 15.1 pF, and 268.5 us with the 14.5 pF of finding F1 (signoff sim startup --schematic), and signoff/pending.
   * - W3
     - MS1 leaked 0.949 nA at ff_hot_high and 125 C, 0.96% of the diode current, over the 0.5% that the start-up issue allows, and 1.31% with wcs resistors at ff and 125 C. With eight devices in series it leaks 0.473 nA, 0.48% at ff_hot_high and 0.65% with wcs resistors, and the start-up is slower.
     - medium
     - MS1 and MSB are eight devices in series, which meets the limit at the signoff corner ff_hot_high. With wcs resistors at ff and 125 C, which is no signoff corner, it is still over. A thick-oxide switch (one sg13_hv_nmos of W 0.3 um, L 10 um leaked 0.9 pA) has not been tried against the pull-down it needs at ss, -40 C and 0.95 V.
     - The MS1 section of design/ramp_report.txt (python -m solref ramp), which checks the limit at ff_hot_high.
   * - W4
     - The slow-ramp study sweeps the supply in DC. At 85 to 125 C the core comes on from leakage and SU never rises above 20 mV, while in 1 ms transient ramps CC couples VFB up to VDD and MS1 fires, so the study says nothing about the release where W2 fails.
     - low
     - Not fixed. The study stays a DC study, and transient ramps of 100 us to 3 ms are not yet part of python -m solref ramp. The startup bench covers the 10 us ramp of the starts row.
     - The starts row, and signoff/pending's startup_time row.
   * - W5
     - CC is sized at the typical MIM corner. With the kit's -10% corner the unity-gain frequency reaches 0.157 f_X at ss_cold_low and -40 C. The phase margin stays at 57.6 deg or more.
     - low
     - Not changed. The 0.15 f_X rule holds at the typical MIM corner, and the phase_margin row holds at every MIM corner that the review ran. Two plates of 73 x 73 um would hold the rule at -10%.
     - design/loop_report.txt at the typical corner, and the phase_margin row.


10 Findings of the offset study and the R2 rule's band
=======================================================

The offset command of the sizing tool measures each matched group's share of VREF mismatch, and the trim tool's R2 rule gained a band around the drawn code. The rows below give what the study found and what was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - O1
     - The offset referred to the amplifier input is 1.548 mV sigma, three times the trim procedure's budget of 0.5 mV. The parts give 0.614 mV (M1 and M2), 0.842 mV (MP1 to MP3) and 1.145 mV (MN3, MN4, MP5 and MP6), and the largest single share is MN4's, 4.34 mV of VREF. After an ideal 27 C trim the mismatch leaves sigma/mean 0.00244 at -40 C and 0.00289 at 125 C.
     - high
     - Not met. Every group that carries a large share has its gate on VA, VB, VFB or X, where gate tunnelling sets the area (findings S5 and O2), and a second M1 unit doubles the diode current past the supply limit (design/solve_report.txt). The band of row O3 keeps the offset out of the typical samples' R2 codes, and with it the spread rows are met on the schematic.
     - design/offset_report.txt (python -m solref offset), and tests/test_offset.py, which compares the shares with 40 mismatch samples of seeds 2001 to 2040 (sigma/mean 0.01732 from the shares and 0.01635 from the samples at 27 C) and the MN3 sensitivity with a separate run through the slow-ramp study's offset source.
   * - O2
     - A mirror of W 16 um and four L 10 um devices in series, four times the gate area of the drawn mirror, would halve the mirror's share. Its gates draw tunnelling current from VFB (5.0 pA/um2 at a source-gate voltage of 0.5 V, ff and 125 C, in an ngspice run of one W 10 um, L 10 um sg13_lv_pmos), which the amplifier's output must carry. VA - VB at 125 C rose from 0.15 to 0.55 mV over the corners to 0.82 to 3.86 mV, and the best-code box TC at ff_cold_high_rhigh from 61.7 to 73.7 ppm/C (R4 code 8, R2 codes 0 to 15, ngspice runs of a netlist written from a copy of design/sizing.toml).
     - medium
     - Not adopted. It was the third attempt at the spread rows, after the two R4 ladders of finding T8, and the band of row O3 then met them. The mirror stays at W 8 um, two L 10 um devices in series.
     - The runs named in the failing case.
   * - O3
     - The R2 rule picked codes 7 and 9 for typical samples whose offset, not their resistors, moved their pin readings (finding E4). At tt one R2 code moves VREF at 27 C by about 3%, three of the ladder's middle steps, which carried such samples onto the 2.7% steps at the ladder's ends, and it moves the box TC by 20 to 35 ppm/C (the tool's probe sweeps of the tt die). The tool's estimate over the judged samples was sigma/mean 0.00514 at 27 C and the ref bench gave 0.00504, 0.00593 and 0.00620 for spread_27, spread_cold and spread_hot.
     - high
     - A target whose position on the codes lies within a band gives the drawn code 8. The band was first one whole code either side of 8, and after the review of section 11 it is the tool's own typical seeds' mean position (8.347) with 2.5 sigma of their scatter (0.872) either side. It is fitted on seeds 1001 to 1040 and judged on the signoff's seeds 1 to 40. The crossings' positions (near 12 and 4) lie outside it and stay trimmed.
     - tests/test_trim.py (test_band_keeps_the_drawn_code_near_its_centre, test_band_edge_in_both_directions, test_band_fitted_on_dies_by_hand), tests/test_ref_bench.py (test_position_within_the_band_gives_the_drawn_code, test_position_past_the_band_keeps_the_nearest_code), and the ref bench over the signoff samples: spread_27 0.00324, spread_cold 0.00384, spread_hot 0.00408 (signoff sim ref --schematic).
   * - O4
     - With the band alone, ff_hot_low and ff_hot_high lost R2 code 9, whose share of the CTAT weight raised their level, and their R4 search ended at code 15 with VREF of 0.478 V, outside the vref row.
     - high
     - Where the R4 search at the drawn code ends on code 15 and the nearest code lies above it, or on code 0 and the nearest lies below, the nearest code is set and R4 searched again (the direction was added after finding B2). Both fast corners keep code 9, and VREF reads 0.4938 and 0.4946 V.
     - tests/test_ref_bench.py (test_search_at_the_ladder_end_falls_back_towards_the_target), tests/test_trim.py (test_fallback_only_towards_the_target), and the vref row at ff_hot_low (signoff sim ref --schematic).
   * - O5
     - The R4 decoder's thin-oxide gates of L 0.5 um leaked enough that the supply read 1.593 uA at R2 code 12 and R4 code 0 at ff, 125 C and 1.32 V, over the idd row's 1.5 uA at codes that a die can be given (finding V7).
     - medium
     - The decoder's gates are L 10 um. The same operating point reads 1.336 uA, and the idd row at the procedure's codes reads 1.219 uA worst at ss_hot_low_rlow.
     - ngspice operating points of netlist/solref_vref.spice before and after, and the idd row (signoff sim ref --schematic).
   * - O6
     - python -m solref trim with a relative --work folder failed on every die, because each deck names its netlist by a path that ngspice reads from inside the run folder.
     - medium
     - The run folder is made absolute where the decks are written, in trim.run_dies, the offset study and the benchmark, as the slow-ramp study and the loop tool already did.
     - tests/test_trim.py, tests/test_offset.py and tests/test_benchmark.py (test_relative_run_folder_gives_absolute_netlist_paths), each with a relative folder and the decks read before ngspice runs.
   * - O7
     - The step and residual budget of finding E2 is reported. The largest step between the codes that the typical samples chose is 2.74%, above code 11, which the tool's seed 1008 uses at code 13, and with the judged samples' residual the root sum is 0.819% at -40 C and 0.835% at 125 C against 0.4%.
     - medium
     - Not met. The spread rows themselves are met (row O3), because only one of 80 typical samples, the tool's seed 1008 outside the band, uses a coarse step. Moving the fine steps up by a code would cost the fast corners' reach at code 15 (row O4).
     - tests/test_trim.py (test_spread_budget_just_either_side, test_typical_step_takes_the_largest_in_both_orders, test_trimmed_spread_by_hand), and the fault list of design/trim_report.txt.

11 Review of the R2 rule's band
===============================

The band of finding O3, in its first form of one whole code either side of the drawn code, and the fallback of finding O4 were given to a reader who had no part in them, with the trim issue's requirements, the specification and the change only. Each finding was shown with ngspice runs of copies of netlist/solref_vref.spice or of the ref bench's procedure, and every run used one thread. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The band held whole codes, so a die whose resistors had moved apart by a third of the joint 3-sigma crossing was sent back to code 8. At ss, typical resistors and 0.95 V with rppd up at 0.4 of the crossing (rhigh -7.1%, rppd +2.8%) the ref bench's procedure gave 115.5 ppm/C with the band and 65.0 ppm/C without it.
     - high
     - The band is set on the continuous position of the rule's target, the typical seeds' mean of 8.347 with 2.5 sigma (0.872) either side. On the reader's runs the dies at positions 7.01 (tt), 7.05 (ss) and 9.45 (tt), a third of the crossing, now keep the nearest code (30.2, 55.9 and 49.4 ppm/C, the tool's estimates), while tt at a fifth of the rhigh-up crossing (position 9.00) is held at code 8 with 64.5 ppm/C against 28.7.
     - tests/test_trim.py (test_band_keeps_the_drawn_code_near_its_centre, test_band_edge_in_both_directions), tests/test_ref_bench.py (test_position_past_the_band_keeps_the_nearest_code), and the rule applied to the reader's ngspice runs.
   * - B2
     - The fallback set the nearest code whenever the R4 search at the drawn code ended on code 0 or 15, even where that code moved VREF further from 0.5 V. On the coded stand-in with the nearest code 7 and VREF low the bench gave 0.4821 V, where code 8 gives 0.4976 V.
     - medium
     - The fallback takes the nearest code only when it lies above the drawn code after a search that ended on code 15, or below it after one that ended on code 0.
     - tests/test_trim.py (test_fallback_only_towards_the_target, both directions at both ends), and tests/test_ref_bench.py (test_search_at_the_ladder_end_keeps_the_drawn_code_when_the_nearest_lowers_vref).
   * - B3
     - The band of whole codes was the largest deviation over 40 seeds, set by one seed at code 7, and another set of 40 seeds would give a band of 2 about 7% of the time.
     - low
     - Fixed with B1. The band is a mean and a sigma of 40 positions, not a largest deviation.
     - tests/test_trim.py (test_band_fitted_on_dies_by_hand).
   * - B4
     - design/trim_compare.txt predated the band.
     - low
     - Written again by python -m solref trim-compare from the ref bench's run of the present procedure.
     - design/trim_compare.txt.
   * - B5
     - The report's 27 C spread of the judged samples took the population sigma, and the step budget the sample sigma.
     - low
     - Both take the sample sigma. The figure reads 0.00351.
     - design/trim_report.txt.
   * - B6
     - No fault in the R4 decoder with gates of L 10 um. At ss, wcs resistors, -40 C and 0.95 V every switch gate decodes over all sixteen codes, closed gates at 0.9499 V or more and open ones at 91 uV or less, and in a 10 us supply ramp the gates reached 90% by 9.8 us. The ramp started from the operating point at 0.95 V, not from every node at 0 V.
     - low
     - None needed.
     - The reader's runs, and the startup bench at every corner (24 of 24 started).
   * - B7
     - At ff, wcs resistors and 1.32 V, which is no signoff corner, one of twelve mismatch seeds (3011) reads 137.0 ppm/C under both rules, and its best code, 6, gives 72.6 ppm/C. ff_hot_low meets the vref row only through the fallback, with 1.3 mV to spare, and no ff_hot mismatch sample was run.
     - medium
     - Not fixed. Both are the R4 range and the rule's reach named in findings R3 and V1, not the band's doing.
     - signoff/pending's solref-open:trim row.

12 Findings of the tool's rerun on a fresh clone
================================================

The sizing tool was run on a fresh clone as a new user would run it, and every step of the chain of README section 9 was run again from characterise. The rows below give what was found and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - python -m solref loop rewrote design/sizing.toml, from two 71 x 71 um plates (15.15 pF) to two 69.5 x 69.5 um plates (14.51 pF), because the committed CC had been sized before the start-up gained MSM and its eight-device MS1. The search also stopped at the first size that passed, so a second run from a smaller start could end one grid step lower.
     - medium
     - The chain was run again and its outputs committed. The search now measures the next smaller size on its 0.5 um grid and keeps a size only when that one fails, so every start ends on the same plates. CC is two 69.5 x 69.5 um plates, the loop tool's least margin is 59.1 deg at ss_cold_low and -40 C, and the next step, 69 um, gives 0.1515 f_X there (the runs of the loop tool in build/loop).
     - tests/test_loop.py (test_search_ends_on_the_same_cc_from_every_start and test_next_smaller_size_lies_below_on_the_grid), a second loop run on the committed files that changed nothing, and make reproduce (README section 9).
   * - F2
     - design/offset_report.txt predated the last netlist change, and a rerun moved the total referred to the amplifier input from 1.548 to 1.549 mV.
     - low
     - Written again. A second run gives the same file.
     - make reproduce.
   * - F3
     - The fault small_compensation patched the two 71 um plates, so it would no longer have applied after F1, and swap_r1_r2 applied only at an offset of 59 lines after the limits reader grew. Nothing tested that a fault's patch still applies.
     - medium
     - Both patches made again against the present files.
     - tests/test_faults.py (every [[fault]] patch applies without offset or fuzz, and small_compensation leaves one 40 x 40 um plate).
   * - F4
     - A bad value in a design file or the limits file ended in a traceback (nan, inf or 1e300 in design/sizing.toml, g = "abc" or coefficients = 3 in design/trim.json, vdd = "1.2V" in the limits file) or passed unnoticed (a width of 0.001 um was written into the netlists).
     - high
     - Every value read from design/sizing.toml, design/devices.json, design/trim.json and the limits file is checked for type, finiteness and range before anything is written. The sizes hold the kit's model and PCell ranges and its 0.005 um grid, and a count holds at most 1000. A bad value stops the command with exit code 2 and a message naming the file, the key and the range.
     - tests/test_inputs.py (each bad value, each range just inside and just outside, and missing and garbled files, each with no file changed).
   * - F5
     - A limits file with a corner removed was accepted by predict --corner tt without a word, although design/devices.json and the solve were made for the old corner set.
     - medium
     - design/devices.json and design/solve_report.txt record the kit and the signoff corners they were made for. predict, solve, trim and loop stop with exit code 2 and the step to rerun when a corner is added, removed or changed.
     - tests/test_record.py (a removed, a changed and a renamed corner for each of the four commands, and records that are missing or garbled).
   * - F6
     - An interrupted netlist command (SIGTERM between the renames, with a one-second sleep injected after each write) left solref_pair.spice new and solref_vref.spice old, and hidden temporaries that .gitignore did not hide. Blocking the signals with a thread's signal mask did not help, because the cell generators start threads that then take the signal.
     - medium
     - The temporaries are renamed with SIGINT and SIGTERM caught and held until the last rename. A temporary of an ended process is removed by the next write into its folder, and .gitignore hides the pattern.
     - tests/test_writes.py (SIGTERM and SIGINT while staging and while renaming, and leftovers of ended and running writes).
   * - F7
     - offset with no ngspice on the PATH printed "77 of 77 ngspice runs done" before its error, and trim read its benches and checked its output paths only after its ngspice runs.
     - low
     - Every command that runs ngspice looks for the program first. trim reads its benches, and the long commands check that their outputs can be written, before the first run.
     - tests/test_writes.py (test_missing_ngspice_stops_before_any_run, test_trim_refuses_a_bad_bench_before_any_run and test_long_command_refuses_a_report_in_a_missing_folder_before_any_run).
   * - F8
     - solve wrote design/sizing.toml with the writer line "python -m solref solve", dropping the loop tool's part for [compensation], which solve keeps unchanged.
     - low
     - solve keeps the loop tool's part of the writer line where the old file names it.
     - make reproduce, which reruns solve on a fresh clone and finds no change.

13 Review of the layout plan
============================

Before the reference was drawn, the layout plan of the architecture (section 5) was read by a reviewer who had no part in it, with the requirements, the locked specification and the landed schematic. The five findings below were shown by counts from the netlist and the tool's code. Each row gives the failing case, its severity, the fix, and the test or run that covers it here or the issue step that will.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The tool's resistor area counted only the resistance in circuit at the drawn codes, leaving out the R2 trim units that code 8 shorts, the R4 ladder and the dummies. With the planned 1.5 um pitch and 2 um heads the arrays came to about 34,500 um2, so the block would land near 43,500 um2 against the 40,000 um2 stretch row.
     - high for the area row
     - design/solve_report.txt gives the area of every drawn segment, the trim units and ladder units and two dummies a row included, at the drawn pitch of 0.68 um with 0.61 um of head at each end: 15,098 um2, against 11,664 um2 for the resistance in circuit. The arrays are drawn at the least pitch that rule Gat.b allows. signoff gives solref_rnet 29,986 um2 with its routing, trunks and ring, and the switch banks 8,251 um2 (README section 10). The area row of solref_vref is reported with its figure once the block is drawn.
     - tests/test_solve.py (test_drawn_area_counts_every_netlist_segment against netlist/solref_rnet.spice, test_drawn_area_grows_with_the_trim_units, test_resistor_area_by_hand), signoff's solref_rnet.area_um2, and the area row in the assembly of solref_vref (the next issue but one).
   * - G2
     - Extraction with "rc" would split the nets into pieces (VFB__1 and so on) that the loop bench does not find, so phase_margin would fail at every corner.
     - high
     - solref_vref is to be extracted with parasitics = "c". The three cells drawn here are extracted with signoff's default, which is "c".
     - The phase_margin row on the extracted netlist of solref_vref, in its assembly issue.
   * - G3
     - tests/faults/small_compensation.patch edits netlist/solref_vref.spice only, so once the row is judged on the extraction of the drawn cell, the patched netlist would no longer match the layout and LVS would fail instead of phase_margin.
     - medium
     - Not yet fixed, because solref_vref has no layout and the fault still names the schematic item. The patch was made again against the netlist with solref_rnet, and the fault is to move into design/sizing.toml with build = "make netlist layout" in the assembly issue.
     - tests/test_faults.py (every patch applies without offset or fuzz) and the faults check of signoff run. The move is the assembly issue's step 2.
   * - G4
     - R4's ladder units are 4 um long against 40 um elsewhere, so they cannot share the rhigh array's unit, and each R2 trim unit alternated one rhigh and three rppd segments, so a layout with one array of each type would cross between them 60 times.
     - medium
     - Each switched R2 section now holds its rhigh segments first and its rppd segments after, in the netlist as in the layout, and the ladder units have a row of their own with its own dummies. LVS merges series segments of one type and accepts the order.
     - tests/test_hierarchy.py (test_sections_hold_rhigh_before_rppd, and the flattened netlist before and after with the same devices and runs), tests/test_layout_rnet.py (test_ladder_keeps_its_chain_order), and LVS of solref_rnet alone in signoff run (387 devices and 28 ports match).
   * - G5
     - Two CC plates of about 70 um over some interleaved segments and not others would shift their sheet resistance in silicon, which no extraction shows.
     - low
     - solref_rnet puts no metal over any resistor body. Its Metal3 tracks lie in bands beside the heads, so Metal4 and Metal5 stay free above both matched rows for CC, which is to cover them symmetrically about their centroid or not at all.
     - The layout of solref_cc (next issue) and the review of the assembled solref_vref.

14 Findings of the network and switch bank layouts
==================================================

Drawing solref_rnet, solref_trim_r2 and solref_trim_r4 raised the findings below, which the plan did not foresee. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - Moving the resistor segments into solref_rnet left the circuit unchanged but changed every mismatch sample, because ngspice draws each device's mismatch in netlist order. The ref bench on the old and new netlists gave the same codes at all eight corners, VREF within 0.01 mV and the box TC within 0.03 ppm/C, but with the old procedure on the new samples spread_27, spread_cold and spread_hot read 0.00379, 0.00421 and 0.00505, against 0.00324, 0.00384 and 0.00408 on the old ones. spread_hot then missed its limit of 0.005. Extraction of solref_vref will renumber the devices again.
     - medium
     - The trim chain of README section 9 was run again on the new netlist, so that the R2 rule and its band were fitted on the tool's seeds as they now fall. The spread rows then read 0.00336, 0.00424 and 0.00409 (signoff run signoff/solref.toml --only spec). A sigma over 40 samples has a standard error of about 11%, so a spread figure within about a fifth of its limit can move across it with the device order alone. README section 9 now counts a change of device order as a netlist change.
     - signoff sim signoff/solref.toml ref --schematic on commit 7acc513 and on the change, the chain rerun (trim, offset, loop, netlist, ramp) and the spread rows of signoff run. The spread rows are to be judged again on the extracted netlist.
   * - N2
     - A layout script run by klayout -r that ends in SystemExit with a message exits with code 0 and prints nothing, so a refused sizing would look like a success with no GDS.
     - medium
     - layout/common.py's fail writes the message to stderr and exits with code 2, and every size and count is read through require, which names the file, the table and the key.
     - tests/test_layout_rnet.py (test_bad_sizing_key_stops_the_script, test_unreadable_sizing_stops_the_script) and tests/test_layout_trim.py (seven bad-key cases), each with exit 2, the key in the message and no GDS written.
   * - N3
     - The neighbouring nmosHV PCells' ThickGateOx markers stood closer than rule TGO.e allows, and at the decoder's 1.0 um pitch the PMOS PCells' own pSD shapes broke pSD.b.
     - low
     - One ThickGateOx shape covers each switch bank and one pSD shape each PMOS section of the decoder.
     - DRC of solref_trim_r2 and solref_trim_r4 alone in signoff run.
   * - N4
     - Canvas.tie_ring labelled VSS only on the ring's bottom side, where the switch banks must carry their tap pins.
     - low
     - tie_ring takes the side and place of its label.
     - tests/test_layout_trim.py (the pin edges and layers of both banks).
   * - N5
     - The extracted network loads the core nodes with its wiring, VB with 140 fF, VA with 66 fF, VREF with 67 fF and VC with 41 fF, and couples neighbouring taps through their parallel trunks (A0 to A1 25 fF). The taps carry DC only, but VA, VB and VREF are nanoamp nodes of the loop.
     - low
     - None here. The capacitance of the core nodes is to be judged in the loop rows on the extracted solref_vref.
     - The extracted netlist of solref_rnet (build/signoff/solref/netlists/solref_rnet.spice) and the phase_margin row of the assembly issue.
   * - N6
     - solref_rnet brings its fifteen R4 taps out on trunks at a 0.5 um pitch on its right, while solref_trim_r4 spreads its tap pins at a 9.42 um pitch over 132 um, because each pin sits beside its switch group. The two cells cannot abut, and their joining costs a routing channel.
     - low
     - None here. The floor plan of the assembly decides where the banks sit and how the taps are joined.
     - The assembly issue.
   * - N7
     - The decoder of solref_trim_r4 lays its four code lines along each device's channel, so it needs logic_l_um of at least about 2.6 um. The present 10 um is far above it.
     - low
     - The script stops with exit 2 and a message for a shorter length.
     - tests/test_layout_trim.py.

15 Review of the network and switch bank layouts
================================================

The netlist hierarchy, the three layout scripts and the drawn-area figure were given to a reviewer who had no part in them, with the layout issue's requirements and the change only. Each finding was shown with runs of the scripts on copies of the project holding other sizings, and with signoff run on those copies. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N8
     - rhigh_l_um of 5 to 8 um, or r4_unit_l_um of 40 um, both accepted by the sizing tool, stopped solref_rnet.py because the ladder row's top band reached the rhigh row's top heads.
     - medium
     - The rhigh row's top band starts above the ladder row's own band where the ladder stands taller, and the ring grows with it.
     - tests/test_layout_rnet.py (test_rhigh_row_shorter_than_the_ladder_band_is_drawn).
   * - N9
     - solref_trim_r4.py ended in a traceback for switch_l_um of 0.45 um with one switch a step, because half the gate length put a column edge between the 10 nm grid points.
     - medium
     - The bank's columns are rounded up onto the 10 nm grid.
     - tests/test_layout_trim.py (test_single_switches_of_an_odd_gate_length_are_drawn).
   * - N10
     - The first sizes of python -m solref first-sizes, with logic_l_um of 0.5 um, can't be drawn, because the decoder lays its four code lines along each channel and needs at least about 2.6 um.
     - medium
     - None. The decoder's L of 10 um is set by its leakage in the idd row (finding O5), so no shorter gate is a candidate. The script stops with exit 2 and names the key.
     - tests/test_layout_trim.py (the logic_l_um case of test_a_bad_key_stops_the_script_before_any_gds).
   * - N11
     - A length or width on the tool's 5 nm grid but off the PCells' 10 nm grid (rhigh_l_um of 40.005 um), a size of 1e308 um and a count of 100,000,000 segments ended in a traceback or ran without end, and sizes that the tool refuses (a 0.5 um ladder unit, a 100 um switch, 16 R4 steps) were drawn.
     - medium
     - Every layout script first reads design/sizing.toml through the sizing tool's own reader, which holds the types, the kit's ranges and the count limit of 1000, and every length is then held to the 10 nm grid. A refused value stops the script with exit 2 and a message naming the key.
     - tests/test_layout_rnet.py (test_sizing_outside_the_tool_ranges_stops_the_script, four cases) and the bad-key tests of each layout script.
   * - N12
     - A network with no rhigh segment, or no rppd segment, stops solref_rnet.py with "no rhigh segment in the network".
     - low
     - None. Both types are needed by the tc row (README section 3), and the script stops with exit 2 and a message.
     - A run of the review.
   * - N13
     - interleave placed the odd segment of R2A left of that of R2B in every run, so R2A as a whole sat 0.091 slots left of the centre in the rhigh row and 0.022 slots in the rppd row.
     - low
     - The side alternates from one odd pair to the next. R2A's centroid now lies 0.031 um left of the centre in the rhigh row and 0.008 um in the rppd row (README section 10).
     - tests/test_layout_rnet.py (test_odd_runs_alternate_their_sides).
   * - N14
     - README section 10 said that no N+ area of the switch banks lies more than about 4 um from a tie. A measurement of the GDS found 8.06 um in solref_trim_r2, 7.15 um in the switches of solref_trim_r4 and 12.79 um in its decoder's NMOS row, each within the 20 um of LU.b.
     - low
     - The README gives the measured distances. The project's own LU.b measurement is still to be written (signoff/pending, rules:lu_b).
     - A run of the review.

The review also found sound the circuit's equivalence before and after the hierarchy for 15 sizings, DRC, LVS and extraction of solref_rnet for 20 sizings and of the switch banks over switch widths of 0.35 to 10 um and lengths of 0.45 to 10 um, the absence of metal over any resistor body, the drawn-area figure against the drawn slots, and a full `make netlist layout` on a copy with a new ladder and trim unit.

16 Findings of the amplifier, start-up, CC and pair layouts
===========================================================

Drawing solref_amp, solref_start and solref_cc, and folding solref_pair, raised the findings below. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - solref_pair stood 217.9 by 15.2 um, 14.3 times longer than wide, because each unit's four L 10 um devices lay end to end. The long side spread the common centroid over a long gradient and made the cell awkward to place.
     - medium
     - Each unit's devices are folded into two rows of two devices, joined at alternate ends on Metal1, with a Metal1 spine joining the gate buses to the drain. The script takes the fold nearest a square that keeps the array's centre within 19 um of its tie ring (finding Q1). The array is 114.1 by 24.2 um (4.7 times longer than wide) and 2,762 um2 against 3,312 um2. The common centroid cancels linear gradients in x and y as before. An even quadratic gradient k r² leaves 0.75 k (px² + py²) between M1 and M2 with pitches px and py, which falls from 1380 k (42.8 and 2.4 um) to 378 k um² (22.1 and 4.2 um), 3.6 times less.
     - tests/test_layout_pair.py (the fold of the design and of a small sizing, M1 centred amid M2, every device in R0) and DRC, LVS and extraction of solref_pair alone in signoff run.
   * - P2
     - An order of MN3 and MN4 alternating as ABAB left their centroids a device pitch apart (1.9 um for the inputs, 8.2 um for the loads), so a linear gradient would add to the amplifier's offset, the largest share of the reference's mismatch (README section 5).
     - medium
     - The pairs stand as AB BA AB BA. The four input pairs share their centroid, and the three load pairs stand a third of a pitch apart. A row of one pair would stand a whole pitch apart (finding Q6).
     - tests/test_layout_amp.py (test_amp_input_devices_share_their_centroid, test_amp_load_devices_share_their_centroid, traced through the drawn nets).
   * - P3
     - solref_cc lays one Metal5 sheet on VDD under both plates, so VFB cannot leave beneath them.
     - low
     - VFB leaves on TopMetal1 at the row's right end, and the assembly brings it down beside the row on a Metal5 landing of its own.
     - The assembly of solref_vref.
   * - P4
     - The extracted amplifier loads X with 44.7 fF to VDD and 4.8 fF to VFB, and VA and VB with about 8 fF each to VSS. X's capacitance lowers f_X and so the phase margin.
     - low
     - None here. The loop rows are to be judged on the extracted solref_vref.
     - The extracted netlist of solref_amp and the phase_margin row of the assembly issue.
   * - P5
     - In solref_start, MSC (W 5 um) is taller than the gap between the NMOS and PMOS rows and MSM (W 4 um) leaves about 50 by 4.5 um of n-well empty, about 15% of the cell. MSB stands next to the tie ring while MS1's inner nodes lie under the SU bus, so their wiring differs (0.10 against 0.03 fF to VSS), although their devices and diffusions are equal.
     - low
     - None. The leakage that MSB balances comes from the equal junctions. The area is small beside the resistor network's.
     - The extracted netlist of solref_start, and the MS1 study of python -m solref ramp on the extracted solref_vref.
   * - P6
     - The cells refuse sizes outside what their geometry can draw: solref_amp a gate length under 2 um, solref_start one under 0.3 um, and the pair a width that does not fit its fold pitch.
     - low
     - Each stops with exit 2 and names the key.
     - The bad-key tests of tests/test_layout_amp.py, tests/test_layout_start.py and tests/test_layout_pair.py.
   * - P7
     - Moving the amplifier, CC and start-up into subcircuits could have changed every mismatch sample again (finding N1).
     - medium
     - solref_vref places the new subcircuits in the order of the devices they took, so the flattened netlist holds the same devices in the same order. A trim run of one mismatch sample gave identical figures on the netlists before and after, and the trim chain run again on the new netlist gave the same design files.
     - tests/test_hierarchy.py (the same devices and nets as the flat netlist before solref_rnet) and the chain rerun of README section 9.

17 Review of the amplifier, start-up, CC and pair layouts
=========================================================

The layouts of section 16 and the tools' handling of the new subcircuits were given to a reviewer who had no part in them, with the layout issue's requirements and the change only. Each finding was shown with runs of the scripts and of signoff on copies of the project holding other sizings, or with ngspice runs of the loop tool's decks. The rows below give each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - With m1_units of 2 the folded solref_pair failed LU.b at 12 places, because four rows of one device made the array about 62 um tall with ties in its ring only. The design's own fold of four rows left its centre about 20 um from the ring, at the rule's edge.
     - high
     - The script takes the fold nearest a square among those that keep the array's centre within 19 um of the ring, and stops with exit 2 where none does. The design's pair is folded into two rows of two devices.
     - tests/test_layout_pair.py (test_taller_pair_keeps_its_centre_within_reach_of_the_ring, test_design_pair_is_folded_to_at_most_half_its_old_aspect), and DRC and LVS of signoff passing on a copy with m1_units of 2.
   * - Q2
     - solref_start drew an inverter of buffer_w_um 5 um with SU split from the second PMOS drain (LVS) and with pSD.b and M2.c1 errors.
     - high
     - The script refuses an inverter wider than 1 um, the widest drawn and checked, with exit 2.
     - tests/test_layout_start.py (the buffer_w_um case of test_a_bad_key_stops_the_script_before_any_gds).
   * - Q3
     - solref_start failed V1.a for switch_series of 1 (two Via1 cuts 0.12 um apart on the n-well tie row) and for pullup_series 7, pulldown_units 3, tracking_series 3 and switch_series 5 together, although each of those passes alone.
     - medium
     - Not fixed. The script's own collision check covers Metal2 and Metal3 only. The design's counts pass, and signoff's DRC finds such a case.
     - Listed as a miss in README section 8.
   * - Q4
     - solref_amp failed M2.b and M4.b for unit or load widths of 0.15 to 0.3 um, which it accepted, because a drain stub and a source riser 0.3 um wide stood W/2 apart.
     - medium
     - The script refuses widths under 0.5 um, the least that keeps Mn.b between them and that was drawn clean in DRC and LVS.
     - tests/test_layout_amp.py (the load_w_um and w_um cases of test_a_bad_key_stops_the_script_before_any_gds).
   * - Q5
     - solref_pair refused unit widths of 1.0 um and more, which it drew before, because it checked the fold pitch before choosing the fold.
     - medium
     - The fold pitch grows with the unit's height, and only the row pitch limits the width.
     - A run of the script at w_um 1.5 um, with DRC and LVS of signoff passing.
   * - Q6
     - The amplifier's docstring, README section 10 and row P2 said that an odd row leaves its branches at most a third of a pitch apart, which is false for a single pair.
     - low
     - The texts give the single pair's whole pitch.
     - A reading of the texts.
   * - Q7
     - The loop tool's inlining renamed any element of the amplifier's subcircuit as an X instance and prefixed node 0, so an extracted amplifier with its wiring capacitors failed in ngspice, and it dropped an instance's m= and parameters and ran into name clashes without a word.
     - medium
     - Resistors, capacitors and inductors keep their letter, node 0 stays ground, any other element, an instance or subcircuit with parameters, and a new name that already stands in solref_vref stop the tool with a message.
     - tests/test_loop.py (test_inlined_capacitor_keeps_its_letter_and_ground, test_instance_parameters_are_refused, test_subcircuit_parameters_are_refused, test_element_that_cannot_be_inlined_is_refused, test_name_met_in_the_top_is_refused).
   * - Q8
     - Sizings that the tool accepts and that the scripts can't draw or draw with DRC errors: a unit length of 0.5 um (solref_amp and solref_start stop, solref_pair fails M1.b and M2.b), pair widths of 0.15 and 0.25 um (a traceback from the tie ring's off-grid length), CC sides on the tool's 5 nm grid but off the PCells' 10 nm grid, and plates of 1.14 um or 2 um wide (MIM.f, TM1.a). The unchanged solref_mirror also fails DRC at a mirror length of 0.5 um.
     - low
     - Not fixed. The tool's reader and the scripts' limits still differ at the edges of the kit's ranges. The design's sizes lie far from them.
     - Listed as a miss in README section 8.


18 Spread at the other corners and the load on VREF
===================================================

The row below gives two faults of the documents, shown by runs of the extracted cells at the other corners and with loads on VREF.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The spread rows, stated as met, miss at ff_hot_low, ff_hot_high, ss_cold_low and ss_hot_low_rlow, and VREF's output resistance went unstated.
     - high
     - README section 5 and signoff/pending state both.
     - The spread rows stay open in signoff/pending.
