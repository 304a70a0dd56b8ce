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
     - Not built yet. The trim test with a step just over 1.39% comes with the trim network (step 3). The spread_27 row is measured now, untrimmed, by the ref bench.
   * - D3
     - A per-die slope trim at -40 and 125 C contradicts spread rows that are judged at the codes of the 27 C search.
     - high
     - Single-temperature trim. The R2 code is fixed at design time, and only R4 is searched per die at 27 C.
     - Not built yet. The ref bench reads the R2 code once the trim network exists (step 3). The spread_cold and spread_hot rows are measured now, untrimmed.
   * - D4
     - The 8x diode runs below 4·VT at 125 C, and a narrower or stacked unit leaves no CTAT term.
     - medium
     - The tool chooses the unit between the two limits and reports the VGS2 and gm/Id margins per corner. The netlist test holds every size to the models' fitted range.
     - The netlist size test (tests/test_netlist.py), and the per-corner VGS2 and gm/Id columns of design/solve_report.txt, written by python -m solref solve. At the solved sizes VGS2 at 125 C lies below 4·VT at every corner (72.6 mV at tt against 137.2 mV, 22.8 mV at ff_cold_high_rhigh).
   * - D5
     - Start-up leakage into VFB moves VREF by about 16 mV at the hot end.
     - high
     - MS1 is four W = 0.15 um, L = 10 um devices in series, and an equal stack held off (MSB) leaks the same current out of the amplifier's other output node X. Two inverters drive MS1's gate to VSS once the core runs, so that both stacks see the same gate voltage. The tool is to report VREF at ff_hot_high with and without MS1.
     - Not built yet. The tool's report is not written, so it moves to the start-up work (step 3). A run with sense sources at ff_hot_high (ff, bcs, 1.32 V, 125 C) on the final netlist gave VREF 0.4319 V with MS1 and MSB and 0.4317 V with both removed. The predict and tc rows cover the ff corners meanwhile.
   * - D6
     - A right-half-plane zero near 1.3·f_X takes phase margin that the stable row cannot see.
     - medium
     - CC keeps the unity-gain frequency below 0.3·f_X, and the phase_margin row is measured by a loop bench on the extracted netlist.
     - Not built yet. The loop bench and its two-pole RC test come with step 3.
   * - D7
     - The R1/R2 swap patch may never reach the code that runs, so the fault is not caught.
     - medium
     - The benches run python -m solref with the project's root on PYTHONPATH, and the package is never installed into the environment.
     - tests/test_predict.py applies the patch to a copy of the project and runs python -m solref predict there (test_swap_moves_the_first_value_prediction and test_swap_moves_the_design_by_the_hand_figure). The fault entry itself waits on D8.
   * - D8
     - The fault entry fails on a clean copy while solref_vref has no layout.
     - medium
     - The fault entry names spec:predict_vref/schematic until the layout exists.
     - The [[fault]] entry in signoff/solref.toml, run by the faults check of every signoff run. It moves to spec:predict_vref with the layout (step 4).
   * - D9
     - A start-up row that compares VREF with its own final value passes a core that never starts.
     - medium
     - The startup bench finds the on-state point from a nodeset first, and started is 1 only when that point is above 0.4 V and the transient lies within 1% of it.
     - Not built yet. The startup bench comes with step 3.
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
     - The tool chooses unit size and current over all corners at once and may assign the R2 code per process corner.
     - The tc row, measured by the ref bench at every corner, and the per-corner box TC of design/solve_report.txt. The solved point is flat at tt (191.8 ppm/C untrimmed in the ref bench, mostly the curvature) and collapses at ff_cold_high_rhigh (1922 ppm/C), so the search over unit size and current remains for step 3.

2 Cases of the second review
============================

A second reading of the plan raised three cases. Each is entered below with its state.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Row
     - Case
     - State
   * - R1
     - The plan bounds the start-up inverter's switching point only from above. With amplifier offset that raises VFB, the core may need VREF near 0.18 V before it sustains itself, so an inverter that switches below that point can release MS1 early on a slow ramp.
     - Still open, and listed on the starts row. The case held, and at -40 C it held without any offset. The slow-ramp study (python -m solref ramp, a rising supply sweep at every corner and at -40, 27 and 125 C) left the first start-up, an inverter on VREF, hung at 0.10 to 0.26 V in 15 of 72 cases with 0 and ±10 mV at the MN3 gates, sf_low at -40 C with no offset among them. The start-up now senses VA through eight diode units against a pull-up held on, and two inverters drive MS1. In the same study with 0, ±5 and ±10 mV it hangs in 3 of 120 cases, all at 125 C with +10 mV (ff_hot_low, ff_hot_high and fs_high), and holds MS1 partly on in 3 more, one of them ff_cold_high_rhigh at -40 C with +5 mV (design/ramp_report.txt). The 40 mismatch samples give sigma/mean 0.030 for VREF, and 10 mV at the MN3 gates moves VREF by about 90 mV at tt, so 3 sigma of amplifier offset is at most about 5 mV. The pull-up current changes by 3.6 times between ff at 125 C and 0.95 V and ff at -40 C and 1.32 V, more than the ratio of the unit's on and off currents at ff and 125 C, so no fixed count of units meets both ends. A pull-up that tracks the unit is the next step of the start-up work.
   * - R2
     - A per-corner R2 code needs the corner's name, which production never measures.
     - The R2 code must be picked by a rule from 27 C measurements at the pins, and the ref bench must use that rule with mismatch. Not built yet (step 3).
   * - R3
     - The trim range is checked for process shift and for mismatch apart, so a slow die with mismatch in the same direction runs out of codes.
     - The required range must be the worst corner shift plus 3 sigma of untrimmed mismatch on each side, plus the spare code, confirmed with mismatch samples at the extreme corners. Not built yet (step 3).

3 Findings of the sizing runs
=============================

Runs of the sizing tool against ngspice raised three further faults, entered below with the run that showed each.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Row
     - Case
     - State
   * - S1
     - The start-up inverter's PMOS gates sat on VREF with up to 0.93 V across their 12 um2 of oxide, and their tunnelling current added 0.25 nA to the R4 branch at ff, 27 C and 1.32 V (0.6 nA at 125 C). The error grows with the supply and with temperature.
     - Fixed with R1. No gate sits on VREF now. Shown by current-sense sources on the mirror outputs and the R4 string of a copy of the netlist.
   * - S2
     - The mirror's output branch sits at VDD - VREF while the core branches sit at VDD - VA, and the finite output resistance of the stack made I3/I1 0.9965 at ss, 0.95 V and 27 C. The equation took the branches as equal and erred by 4.4 to 6.4 mV at ss_hot_low_rlow.
     - Fixed. python -m solref characterise tabulates the stack's output ratio over VSD, current and temperature at every MOS section, and the prediction and the solver use it at the corner's supply. tests/test_characterise.py compares two table points with separate ngspice runs.
   * - S3
     - At ff with wcs resistors VGS2 falls to 23 mV at 125 C. There the amplifier's systematic offset (0.44 mV from the load stacks, 0.64 mV with MS1's gate a few millivolts above VSS) raised the diode current by 2%, and the prediction missed by up to 16 mV.
     - Fixed for the predict rows. The rail drive of MS1 and shorter amplifier loads (W = 7 um, three in series) cut the offset at that point to 0.13 mV, and the predict bench now gives 1.8 mV and 38.9 ppm/C there. The point itself still breaks the 4·VT rule of D4, and the tc row stays open until step 3 moves it.
