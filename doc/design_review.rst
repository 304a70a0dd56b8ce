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
     - Not built yet. The corner-model test and the predict rows come with the sizing tool (step 2). The ref bench already runs every signoff corner with its own resistor corner.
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
     - The netlist size test (tests/test_netlist.py) runs now. The margin report comes with the sizing tool (step 2).
   * - D5
     - Start-up leakage into VFB moves VREF by about 16 mV at the hot end.
     - high
     - MS1 is two W = 0.3 um, L = 10 um devices in series. The tool reports VREF at ff_hot_high with and without MS1.
     - Not built yet. The report and its test come with the sizing tool (step 2), and the predict and tc rows cover it at the ff corners.
   * - D6
     - A right-half-plane zero near 1.3·f_X takes phase margin that the stable row cannot see.
     - medium
     - CC keeps the unity-gain frequency below 0.3·f_X, and the phase_margin row is measured by a loop bench on the extracted netlist.
     - Not built yet. The loop bench and its two-pole RC test come with step 3.
   * - D7
     - The R1/R2 swap patch may never reach the code that runs, so the fault is not caught.
     - medium
     - The benches run python -m solref with the project's root on PYTHONPATH, and the package is never installed into the environment.
     - Not built yet. The patched-copy test and the fault entry come with the sizing tool (step 2).
   * - D8
     - The fault entry fails on a clean copy while solref_vref has no layout.
     - medium
     - The fault entry names spec:predict_vref/schematic until the layout exists.
     - Not built yet. The entry comes with the sizing tool (step 2) and moves with the layout (step 4).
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
     - The tc row, measured now by the ref bench on the first-size schematic at every corner. The per-corner report comes with the sizing tool (step 2).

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
     - The startup bench must also require MS1 to stay on until VREF passes the self-sustaining point with 3-sigma offset, at every corner and temperature, with worst-sign offset and slow ramps. Not built yet (step 3). A first run at tt and -40 C on the first-size schematic, with +10 and +20 mV of offset on MN3 and a 1 ms ramp, settled to the on-state operating point in both cases.
   * - R2
     - A per-corner R2 code needs the corner's name, which production never measures.
     - The R2 code must be picked by a rule from 27 C measurements at the pins, and the ref bench must use that rule with mismatch. Not built yet (step 3).
   * - R3
     - The trim range is checked for process shift and for mismatch apart, so a slow die with mismatch in the same direction runs out of codes.
     - The required range must be the worst corner shift plus 3 sigma of untrimmed mismatch on each side, plus the spare code, confirmed with mismatch samples at the extreme corners. Not built yet (step 3).
