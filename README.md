# solref

solref is a sub-1 V voltage reference and nanoamp bias source for IHP SG13G2, together with the Python tool that sizes it. The reference is a current-mode weighted-VGS circuit: a 1:8 pair of subthreshold sg13_lv_nmos diodes, three equal sg13_lv_pmos branches held by a tail-less 4T amplifier, a resistor network of rppd and rhigh that weights the CTAT and PTAT terms, and an inverter-plus-NMOS start-up. A fourth mirror branch feeds a four-output bias mirror. The target is a VREF of 0.500 V from a 0.95 to 1.32 V supply, set at 27 C by a 4-bit code on R2 and a 4-bit code on R4.

The sizes live in design/sizing.toml. Hdl21 generators in solref/ write the SPICE netlists in netlist/, KLayout Python scripts in layout/ draw the cells, and ngspice decks in benches/ measure them.

## 1 Set-up

Two commands build and test the project from a fresh clone, and a third checks that the committed design is what the sizing tool gives.

| Command | Does |
|---|---|
| `make` | creates .venv with the pinned Python packages, writes the netlists and draws the layouts into build/gds/ |
| `make test` | runs the pytest tests, prints the open items of signoff/pending and runs `signoff run signoff/solref.toml` |
| `make reproduce` | reruns the sizing chain on a fresh clone and fails on any changed file (section 9, not part of CI) |

The machine must have ngspice, KLayout, Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT.

## 2 Sign-off

The project needs the `signoff` command of the machine. It runs DRC, LVS and extraction on the drawn cells and every row of the specification (signoff/solref.limits.toml) on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

## 3 Resistor network

R1 is rppd. R2A and R2B are equal strings of rhigh segments followed by rppd segments, and R4 is rhigh. The tool may give R4 a share of rppd where that helps the supply budget, and at the present point it does not.

The first design used rhigh throughout and could not meet the tc row. rhigh's tc1 of -2300 ppm/C sits in R1, so the diode current rose 2.75 times from -40 to 125 C and followed rhigh's ±25% corners. M1 then reached moderate inversion at ss with bcs resistors, while VGS2 fell to 23 mV at 125 C at ff with wcs resistors. The ref bench gave 114 to 1922 ppm/C over the corners at the first solved sizes, and the ideal-amplifier sweep of 144 all-rhigh points in section 3.2 of the solref architecture found nothing below 451 ppm/C at the worst corner even with R2 chosen per corner. rppd (tc1 of 170 ppm/C) in R1 makes the diode current nearly independent of the resistor's temperature, and the rppd share of R2 sets how fast the CTAT weight R4/R2 falls with temperature.

The search of `python -m solref solve` over unit geometry, unit count, diode current and the rppd shares of R2 and R4 chose the point below (design/solve_report.txt).

| Quantity | Value |
|---|---|
| Unit NMOS | W 0.7 um, four L 10 um devices in series |
| M1, M2 | one and eight units |
| Diode current at tt, 27 C | 60 nA |
| R1 | 2.03 MOhm of rppd |
| R2A, R2B | 4.51 MOhm each, 60% rppd |
| R4 | 3.72 MOhm of rhigh |
| Worst box TC, R2 code per die | 65.7 ppm/C at ff_cold_high_rhigh |
| Worst box TC, one R2 value | 79.0 ppm/C at ff_cold_high_rhigh |
| Worst supply, VREF held at 0.500 V | 1.17 uA |
| Least VGS2 at 125 C | 114.7 mV at ff_cold_high_rhigh, against 3·VT of 102.9 mV |

The ref bench on the schematic (`signoff sim signoff/solref.toml ref --schematic`), which runs the 27 C trim procedure of section 5 on every corner before it measures, gives 27.8 to 87.1 ppm/C over the eight corners, worst at ff_cold_high_rhigh, VREF of 0.494 to 0.504 V at 27 C and idd at most 1.22 uA. At the nominal codes, untrimmed, VREF spans 0.415 to 0.570 V.

The kit's corners move rhigh and rppd together, but its statistical library varies them apart. The tool therefore also runs two crossings at every MOS section, with rhigh at +17.7% and rppd at -7.0% and the reverse (a joint 3-sigma contour). With one R2 value these reach 280 ppm/C in the search, and with the R2 code chosen per die 55.0 ppm/C, which is why the R2 code is trimmed on every die.

## 4 Trim network

R2A and R2B each end in a binary string of 8, 4, 2 and 1 trim units (one rhigh and three rppd segments a unit), at their ground ends. A section of 2^k units holds its 2^k rhigh segments first and its rppd segments after, so that it crosses once between the two resistor arrays of the layout (section 10). Bit k of TRIM_R2 closes the switches across both strings' 2^k-unit section, so a set bit takes its units out and R2 falls as the code rises. R4 ends in fifteen steps of rhigh units, decoded from TRIM_R4 into a thermometer. The code is the number of steps in circuit, so VREF rises with the R4 code. Measured at tt over all sixteen codes, a step moves VREF by 1.04 to 1.11% in the middle seven and by 2.66 to 2.92% at the four at each end (doc/design_review.rst, finding V6). Every switch is a thick-oxide NMOS with its gate at VDD or VSS, and every closed R4 switch has its source at VSS. The nominal codes are 8 and 8. Every resistor segment of R1, R2A, R2B and R4 lies in the subcircuit solref_rnet, with a port at every node that the core or a switch reaches, and solref_trim_r2 and solref_trim_r4 hold only the switches and the R4 decoder.

The trim tool's report (design/trim_report.txt, section 3) gives each switch's on-resistance at ss, -40 C and a 0.95 V gate against 1% of its segment, and its leakage at ff and 125 C against 1% of the branch current. Every switch meets both, the nearest being R2 bit 3's leakage of 0.73 nA against 1.89 nA.

The TRIM inputs are static CMOS levels. The R4 decoder is built of thin-oxide gates of W 0.15 um and L 10 um, whose leakage is part of the idd row. With gates of L 0.5 um the supply at ff, 125 C and 1.32 V read 1.593 uA at R2 code 12 and R4 code 0, and with L 10 um it reads 1.336 uA (ngspice operating points of netlist/solref_vref.spice, doc/design_review.rst, finding O5). A bench of solref_vref needs `option rshunt=1e12`, as benches/ref.sp has, because ngspice's operating point otherwise fails at some codes and falls to the zero-current state (doc/design_review.rst, finding T3).

## 5 Trim procedure

At 27 C a tester measures VREF at R2 codes 4 and 12 with R4 at code 8, and the bias tap current. VREF is the top of R4, so its output resistance is about that of R4, and a DC load R_L lowers it by the fraction R4/(R4 + R_L). The tester reads it through a buffer or an input whose resistance is far above R4, and in use VREF drives MOS gates only. From these readings the rule of design/trim.json gives the code whose R2 share is nearest a fitted target. At the pins an amplifier offset looks like a process shift, so a target whose position on the codes lies within the band that the offset alone spreads it over gives the drawn code 8. R4 is then searched for the code whose VREF is closest to 0.500 V. Where that search ends on code 15 and the nearest code lies above 8, or on code 0 and the nearest lies below, the nearest code is set and R4 searched again. `python -m solref trim` fits the target on the eight signoff corners, the two resistor-type crossings and 40 mismatch samples of its own seeds, fits the band on its own seeds alone (their mean position and 2.5 sigma of it), and judges both on the 40 seeds of the signoff samples. It writes the procedure into benches/ref.sp, startup.sp and step.sp, whose runs carry it out through alter before they measure. The table below gives the tool's figures from its last run (design/trim_report.txt). The tool estimates each die's R4 code and VREF from its probe sweeps, while the ref bench measures them. design/trim_compare.txt compares the two sets of codes, which agree on 41 of 48 dies.

| Quantity | Value |
|---|---|
| Band of positions that give the drawn R2 code | 8.36 ± 0.99 codes |
| Judged samples, worst box TC at the rule's R2 code | 64.9 ppm/C |
| Judged samples at their best R2 code | 24 of 40 |
| Judged samples, VREF sigma/mean at 27 C after the R4 search, the tool's estimate from its probe sweeps | 0.00300 |
| Untrimmed sigma of ln VREF over the typical samples | 0.0168 |
| Covered crossing, rhigh up and rppd down | 1.09 sigma of the 3 needed |
| Covered crossing, rppd up and rhigh down | 0.97 sigma of the 3 needed |

The ref bench over the 40 signoff samples, which signoff draws at tt and trims by the same procedure, gives sigma/mean of 0.00336 at 27 C, 0.00424 at -40 C and 0.00409 at 125 C (`signoff run signoff/solref.toml --only spec`). The spread rows are missed at ff_hot_low, ff_hot_high, ss_cold_low and ss_hot_low_rlow, because mismatch samples there need R4 codes past the ladder's ends or land on its 2.7 to 2.9% end steps, the faults of the ladder checks below (signoff/pending, row solref-open:trim). Before the band the rule spread the typical samples over R2 codes 7 to 9, and the three figures were 0.00504, 0.00593 and 0.00620 (doc/design_review.rst, finding O3). A die whose resistors have moved apart by more than about a third of the joint 3-sigma crossing lies outside the band and keeps the nearest code (finding B1).

`python -m solref trim-benchmark` runs the tool's procedure on the tt die and an ngspice sweep of all 256 code pairs there, each with VREF at 27 C and the box TC. Both give R2 code 8 and R4 code 8, and the sweep takes 29.6 times the ngspice seconds of the tool's runs, 820.7 s against 27.7 s (design/trim_benchmark.txt). The benchmark was run on the netlist before the resistor segments moved into solref_rnet, and it was not run again, because the tt die has no mismatch and the ref bench gives the same codes there on both netlists (section 10).

The ladder checks of the tool fail, and the tool exits with an error. ss_cold_low needs R4 code 1 and ff_hot_low and ff_hot_high code 15 even without mismatch, so the spare code at each end is missing. The tool's seed 1008 takes R4 code 12 across the 2.74% step from code 11, and every signoff corner's ladder fails the same step check. The step and residual budget of finding E2 comes to 0.82% at -40 C and 0.84% at 125 C against 0.4%, because it takes that step for every sample. The outputs were written with `--write-failing`, which lists the faults in them.

The offset referred to the amplifier input is 1.55 mV sigma against the procedure's budget of 0.5 mV (design/offset_report.txt, from `python -m solref offset`). The table below gives each part's share, referred to the amplifier input.

| Part | Groups | Share |
|---|---|---|
| Diode pair | M1, M2 | 0.61 mV |
| Core mirror | MP1, MP2, MP3 | 0.84 mV |
| Amplifier | MN3, MN4, MP5, MP6 | 1.15 mV |

Gate tunnelling holds the area of every group whose gate sits on VA, VB, VFB or X, and a larger mirror raised the amplifier's offset at 125 C instead (doc/design_review.rst, findings S5, O1 and O2).

## 6 Loop and start-up

The amplifier drives the mirror gates (VFB), and CC from VFB to VDD sets the loop's dominant pole. The mirror node X of MP5 and MP6 gives the next pole, f_X, at only 70 to 88 kHz, and because M1 runs in moderate inversion the loop also has a right-half-plane zero below f_X, at 0.52 to 0.72 f_X. `python -m solref loop` measures both, with 1/gm1, 1/gm2 and the core-node poles, at every corner and at -40, 27 and 125 C, and sizes CC so that the unity-gain frequency stays at or below 0.15 f_X everywhere (design/loop_report.txt). One MIM device may cover at most 5625 um2 (rule MIM.g), so CC is drawn as equal plates in parallel. The table below gives the chosen CC and the loop bench's figures on the schematic (`signoff sim signoff/solref.toml loop --schematic`).

| Quantity | Value |
|---|---|
| CC | 14.5 pF, two cap_cmim plates of 69.5 x 69.5 um (9660 um2) |
| Worst unity-gain frequency, from the loop tool | 0.1497 f_X at ss_cold_low, -40 C |
| Least phase margin | 59.2 deg at ss_cold_low |
| Unity-gain frequency | 7.2 to 10.8 kHz |
| Loop gain at low frequency | 34 to 47 dB |

The loop tool takes the smallest plate on its 0.5 um grid that meets 0.15 f_X and confirms that the next smaller one fails, so a rerun from any starting CC ends on the same plates. Its own least margin, 59.2 deg at ss_cold_low and -40 C, agrees with the loop bench. The CC of 15.1 pF (two plates of 71 x 71 um) that stood before had been sized on the netlist before the start-up gained MSM and its eight-device MS1. On the present netlist the tool needs 14.5 pF, and with 15.1 pF the loop bench gave 60.1 deg.

With the 2.41 pF of the first sizes the loop had -2.6 deg at ss_cold_low and 0.6 deg at ff_cold_high_rhigh. At tt and -40 C the on state then rang by about 1 mV without decay after a 10 mV supply step, and a 10 us supply ramp from 0 V ended in a relaxation oscillation of VREF between 0.14 and 1.05 V, which the start-up restarted in every cycle (doc/design_review.rst, finding L1).

The loop bench (`loop-bench`) opens the loop at the drains of MP6 and MN4, which it finds by their gates (X and VA) and drains (VFB), so that it also serves a netlist whose devices are renumbered. On the schematic, where MP6 and MN4 lie in the subcircuit solref_amp, it first puts that subcircuit's devices in place of its instance. It measures by Middlebrook's double injection and prints pm_deg, ugf_hz and gain_db. The step bench (benches/step.sp) steps the supply by 50 mV up to and down from the corner's value and prints the larger peak-to-peak VREF over the last 100 us of 500 us (ring_mv). The startup bench (benches/startup.sp) finds the on state from a nodeset, ramps the supply from 0 V in 10 us and prints started (1 when the on state lies above 0.4 V and VREF at 2 ms lies within 1% of it) and t_settle_us. All three run the 27 C trim procedure first, as the ref bench does, measure at the run's temperature and print the supply of their operating point (supply_v). The startup bench integrates with gear and tightened tolerances, because the step size otherwise collapses at an inner node of the MP1 stack while the mirror is still off.

The start-up senses VA through two single devices of the diode unit (MSN) against two pull-ups: a long stack held on (MSP), which decides the zero-current state, and a mirror branch on VFB of half a core branch (MSM), so that the release point follows the core's current. Two inverters drive MS1, eight W 0.15 um, L 10 um devices in series from VFB to VSS, and an equal stack held off (MSB) balances MS1's leakage on node X. The table below gives the start-up figures on the schematic (`signoff sim signoff/solref.toml startup --schematic`, and `python -m solref ramp` for the slow-ramp study and MS1). The three slow-ramp cases that do not start are tt_rppd_up with +3 sigma of offset, whose on state sits at 0.390 V with R4 at its top code.

| Quantity | Value |
|---|---|
| Runs started, every corner at -40, 27 and 125 C | 24 of 24 |
| Settling time after a 10 us ramp | 50.0 to 268.6 us, worst at ff_hot_low and 125 C |
| Slow-ramp cases started, 10 dies at 3 temperatures and 5 offsets | 147 of 150, none hung or held |
| MS1 leakage at ff_hot_high and 125 C | 0.473 nA, 0.48% of the diode current, against 0.5% |
| Supply drawn by MSM, from the operating points of the review in doc/design_review.rst, section 9 | 60 to 121 nA |

The settling time misses the 200 us of the startup_time row at ff_hot_low and 125 C, and ss_hot_low_rlow at 125 C follows at 188.0 us. At the fast, hot corner the single sense devices conduct while VA is still near 0.08 V, MS1 lets go early, and the core creeps to its on state through CC (doc/design_review.rst, findings L4 and W2).

## 7 Sizing tool

The tool's outputs are committed. `make` runs `netlist` whenever design/sizing.toml or a source of the tool is newer than the netlists, `make characterise` and `make solve` run those two steps on request, and signoff runs the two benches named below the table. Every other command is run on purpose only, never by `make` or CI. Each command is started from the project's root as `PYTHONPATH=. .venv/bin/python -m solref COMMAND`. A command writes its files only after all of its steps have succeeded, and a bad input stops it with a message and exit code 2.

| Command | Does |
|---|---|
| `first-sizes` | writes the plan's starting sizes to design/sizing.toml and lists each value it overwrote |
| `characterise` | tabulates the diode-connected unit stacks of every search geometry and the mirror stack's output ratio at every MOS section over -40 to 125 C, into design/devices.json, which records the kit and the signoff corners of `--limits` (`--jobs` sets the parallel ngspice runs) |
| `solve` | searches the design point over the signoff corners and the crossings, and writes design/sizing.toml and design/solve_report.txt, which records the kit and the signoff corners |
| `predict --corner NAME` | prints VREF(T) and the box TC of one signoff corner from the equation |
| `netlist` | writes the netlists in netlist/ from design/sizing.toml |
| `ramp` | sweeps the supply up slowly at every corner and both crossings, at each die's trim codes with 0, ±1.5 and ±3 sigma of amplifier offset, checks MS1's leakage at ff_hot_high, and writes design/ramp_report.txt (`--jobs`, `--corner` reruns one die and merges it, `--trim`, `--write-failing`) |
| `trim` | derives the 27 C trim procedure from ngspice runs (section 5) and writes design/trim.json, design/trim_report.txt and the procedure block of the ref, startup and step benches (`--jobs`, `--reuse`, `--write-failing`) |
| `trim-compare` | compares the codes that the ref bench's runs chose with those of design/trim.json, into design/trim_compare.txt |
| `trim-benchmark` | runs the trim tool's procedure on one die (`--corner`, tt by default) and an ngspice sweep of all 256 code pairs there, and writes both sets of codes and their ngspice seconds to design/trim_benchmark.txt; it exits with an error when the codes differ |
| `offset` | gives each matched device group's share of VREF mismatch and of the residual after an ideal 27 C trim, from gate-source and width runs at tt, and sets them beside 40 mismatch samples, into design/offset_report.txt |
| `loop` | measures the loop's poles, zero and unity-gain frequency at every corner and at -40, 27 and 125 C, sizes CC for at most 0.15 f_X, and writes design/loop_report.txt and [compensation] of design/sizing.toml (`--jobs`, `--reuse`) |

The predict bench (`predict-bench`) and the loop bench (`loop-bench`) are run by signoff at each corner. The first compares the equation with ngspice, and the second is described in section 6.

The options shared by several commands are listed below.

| Option | Meaning |
|---|---|
| `--jobs N` | ngspice runs at once, one for each core by default |
| `--kit NAME` | the PDK under $PDK_ROOT, ihp-sg13g2 by default and the only kit that the tool knows |
| `--limits PATH` | the specification whose corners are used, signoff/solref.limits.toml by default |
| `--corner NAME` | a signoff corner of the limits file, for `predict`, `ramp` and `trim-benchmark`, the last two also taking the crossings tt_rhigh_up and tt_rppd_up |
| `--reuse` | reads every run whose folder under `--work` holds a finished run of the same deck, and prints how many runs were read and how many are started |

The help of each command lists the corner names of the default limits file, and a wrong name stops the command with the valid names.

`predict`, `solve`, `trim` and `loop` compare the corners of the limits file with those that design/devices.json and design/solve_report.txt were made for. A corner added, removed or changed stops the command with exit code 2 and the step to rerun (`characterise` or `solve`, then the steps after it in section 9).

Every value read from design/sizing.toml, design/devices.json, design/trim.json and the limits file is checked for its type, for being finite and for its range before anything is written. The message of a bad value names the file, the key and the allowed range. Every size must lie on the kit's 0.005 um grid and within the range listed below. A count (units, devices in series, segments, plates, steps) must be a whole number of at most 1000.

| Sizes | Range | Source |
|---|---|---|
| sg13_lv_nmos and sg13_lv_pmos widths | 0.15 to 10 um | the fitted range of the kit's models |
| sg13_lv_nmos and sg13_lv_pmos lengths | 0.13 to 10 um | the fitted range of the kit's models |
| sg13_hv_nmos trim switch width and length | 0.35 to 10 um and 0.45 to 10 um | the fitted range of the kit's models |
| rhigh and rppd width | 0.5 to 1000 um | the kit's PCells |
| rhigh segment and R4 unit length | 0.96 to 1000 um | the kit's PCells |
| rppd segment length | 0.5 to 1000 um | the kit's PCells |
| cap_cmim plate side | 1.14 to 1000 um, at most 5625 um2 a plate | the kit's PCells and rule MIM.g |

A corner of the limits file needs a supply above 0 and at most 1.5 V (the lv devices' largest drain-source voltage) and a temperature of -40 to 125 C (the characterised grid).

The files of one command are first written to temporaries beside their targets (.NAME.PID.partial) and then renamed together, with SIGINT and SIGTERM held off during the renames. An interrupted command therefore leaves either every old file or every new one. A temporary left by a killed command is removed by the next write into its folder and is hidden by .gitignore until then. A target that is a folder, or a `netlist --output` that is a file or can't be created, stops the command before any file changes. A command that runs ngspice first checks that ngspice is on the PATH.

## 8 Known misses

These test cases fail and stay in, marked as expected to fail, so that CI passes while the weakness stands.

| Test | Miss |
|---|---|
| tests/test_trim.py, test_rule_reproduces_a_target_share_it_was_fitted_on | on synthetic dies the linear target share of the R2 rule lands more than one code from some fitted dies' best codes |

Two misses found by the review of the layouts (doc/design_review.rst, section 17) have no test in CI, because only signoff's DRC shows them. solref_start fails V1.a for switch_series of 1 and for some other counts together (finding Q3), and the tool's reader accepts sizes at the edges of the kit's ranges that the layout scripts refuse or draw with DRC errors, among them unit lengths of 0.5 um, pair widths under 0.3 um and CC plates 2 um wide or less (finding Q8).

The miss of the tool's seed 1008 over the tc row (doc/design_review.rst, finding V1) no longer stands in design/trim.json, because the seed's samples changed with the netlist's device order (finding N1), so its test now passes and gates CI.

## 9 Retargeting

The target VREF, the supply limit and preferred supply, the VGS2 floor and the search grid are the constants at the top of solref/solve.py. The corners are read from the specification (`--limits`), and the kit from `--kit`. After a change, run the steps from the first one that the change touches, in the order of the table below, and commit what they write.

| Change | Run from |
|---|---|
| kit, MOS corners, signoff corners, temperature grid or a unit geometry of the search | `characterise` |
| mirror stack size in design/sizing.toml | `characterise` |
| target VREF, supply budget or search grid | `solve` |
| any size in design/sizing.toml edited by hand | `netlist` |
| amplifier or compensation sizes | `loop`, then `netlist` |
| netlists | `trim`, then `offset`, then `loop` and `netlist`, then `ramp`, then `make layout`, then `make test` |

A change of the netlist's device order is a netlist change too, although the circuit stays the same, because ngspice draws each device's mismatch in netlist order, so the samples of trim, offset and ramp and of the spec rows change with it (doc/design_review.rst, finding N1). The chain gives the same files when it is run again on the committed ones. Its mismatch runs use fixed seeds, its runs are read back in a fixed order, and the loop tool confirms that the next smaller CC fails (section 6), so no step depends on where an earlier run started. No committed file of the chain holds a run time. `make reproduce` clones the last commit into a temporary folder, runs every step of the chain there from `characterise` to `ramp` (trim and ramp with `--write-failing`), and fails when git then finds a changed or new file. It is not part of CI. Its last run, on commit 8bfea92 with seven ngspice runs at once on 8 cores while a CI run shared them, passed in 27 minutes 49 seconds (115 minutes of processor time). Before that run the steps from `trim` to `ramp` had been run again on each new netlist of section 10, and on the second one, whose flattened device order is the same, they rewrote no design file but the netlist's SHA-256 and three last digits in design/ramp_report.txt.

## 10 Layout

Each cell of the netlist has a KLayout script in layout/ that draws it with the kit's SG13_dev PCells, taking every size and count from design/sizing.toml, and `make layout` writes the GDS files into build/gds/. A script first reads design/sizing.toml through the sizing tool's own reader, so that it stops with exit code 2 and the same message on every value that the netlist command would refuse, and it draws nothing then. signoff judges every cell of its [library] alone in DRC, LVS and extraction. The table below gives the drawn cells and their areas from signoff's figures (`signoff run signoff/solref.toml --only drc,lvs,pex`, figures CELL.area_um2). solref_vref itself is not assembled yet, so the area row has no figure.

| Cell | Contents | Size | Area |
|---|---|---|---|
| solref_pair | M1 and M2 in a 3 x 3 array of units, each folded into two rows, with a dummy ring | 114.1 x 24.2 um | 2762 um2 |
| solref_mirror | MP1 to MP4 interdigitated in one row | 95.5 x 18.2 um | 1734 um2 |
| solref_amp | MN3 and MN4 in one row, MP5 and MP6 in one row in their own n-well, each pair in common-centroid order with a dummy at each end | 73.9 x 35.6 um | 2631 um2 |
| solref_start | MSP, MSM, MSN, the two inverters, MS1 beside MSB, and MSC | 89.4 x 18.2 um | 1630 um2 |
| solref_cc | the two CC plates in one row on one Metal5 sheet | 146.2 x 70.7 um | 10336 um2 |
| solref_rnet | every resistor segment, in an rppd row, an rhigh row and a ladder row | 182.0 x 164.8 um | 29986 um2 |
| solref_trim_r2 | the eight R2 switch groups | 39.6 x 17.8 um | 702 um2 |
| solref_trim_r4 | the fifteen R4 switch groups and the thermometer decoder | 148.4 x 50.9 um | 7549 um2 |

The cells add up to 57,330 um2, and to 46,994 um2 with CC laid over the resistor arrays, before any routing between them, against the 40,000 um2 of the area row (stretch). The resistor network alone takes 29,986 um2, of which its segments fill half.

solref_rnet stands its segments upright at a pitch of 0.68 um, the least that rule Gat.b allows between the 0.5 um bodies (their Metal1 heads alone would allow 0.64 um). The rppd row holds R1, R2A and R2B (230 segments of 80 um), the rhigh row holds the rhigh parts of R2A and R2B and the fixed part of R4 (68 segments of 40 um), and the ladder row holds R4's fixed ladder units and its fifteen steps in chain order (89 units of 4 um). Every row has a dummy segment at each end on VSS, and a substrate-tie ring on VSS surrounds the cell. The second half of each matched row mirrors the first, so every run of segments (R1, the fixed part and each switched section of R2A and R2B, and the fixed part of R4) has its centroid at the row's centre. A run of odd count places its odd segment beside the centre, across from that of its partner (R2A against R2B), and the side of R2A's odd segments alternates from run to run, so that their shifts cancel. The table below gives each resistor's centroid against its row's centre, from the slot orders that layout/solref_rnet.py prints.

| Row | R1 | R2A | R2B | R4 | R2A and R2B in circuit at R2 code 8 |
|---|---|---|---|---|---|
| rppd | 0 | -0.008 um | +0.008 um | | -0.010 and +0.010 um |
| rhigh | | -0.031 um | +0.031 um | 0 | -0.049 and +0.049 um |

Each run of segments is a serpentine joined on Metal1 where two of its segments stand side by side and otherwise through Metal2 stubs and Metal3 tracks in a band beside the heads. No metal lies over a resistor body, so Metal4 and Metal5 stay free for CC above the arrays. A track that leaves its row ends on a Metal2 trunk to the right of the rows. The port trunks pass over the tie ring to their pins on the top edge, in the order VA, VB, VC, VREF, A3 to A0, B3 to B0 and S1 to S15. The switch banks carry their tap pins on their bottom edges in the same order (A3 to B0 on solref_trim_r2, S1 to S15 on solref_trim_r4), so that they can be placed above the network.

solref_pair folds each unit's four series devices into two rows of two devices, joined at alternate ends on Metal1, so that the array of 5 x 5 units (the 3 x 3 of M1 and M2 and the dummy ring) is 114.1 by 24.2 um. Unfolded it was 217.9 by 15.2 um, 14.3 times longer than wide, and it is now 4.7 times. The script takes the fold from the divisors of the series count, the one that brings the array nearest to a square while the array's centre stays within 19 um of the tie ring, because the array holds no tie of its own (LU.b). Four rows of one device would have given 62.2 by 42.2 um with the centre about 20 um from the ring. The common centroid of M1 and M2 cancels a linear gradient in either direction as before. The fold halves the column pitch from 42.8 to 22.1 um while the row pitch grows from 2.4 to 4.2 um, so the M1 to M2 difference that an even quadratic gradient k r² leaves (0.75 k times the sum of the squared pitches) falls from 1380 k to 378 k um², 3.6 times less (doc/design_review.rst, finding P1).

solref_amp turns its devices by 90 degrees and stands MN3 and MN4 in one row and MP5 and MP6 in another in their own n-well, each pair in the order AB BA AB BA, so that the two branches of a row share their centroid where the row holds an even number of pairs (the four input pairs) and stand a third of a pitch apart for an odd number above one (the three load pairs). solref_start places MS1 directly above MSB, both unturned and of one size, and folds MSP into two rows. solref_cc sets its two plates side by side on one Metal5 sheet on VDD and joins their top plates on TopMetal1 to VFB, so that the assembly can lay the row over the resistor arrays or beside them.

The switch banks draw each group of parallel switches as one sg13_hv_nmos PCell with one finger a switch, under one ThickGateOx shape a bank. solref_trim_r4 places the decoder gate of step k in the column of its switch group, with its NMOS row above a substrate-tie row and its PMOS row in one n-well with its own tie row. The network holds no active area, so rule LU.b (every N+ area within 20 um of a substrate tie) bears only on the switch banks. There the farthest N+ point lies 8.1 um from a substrate tie in the switches of solref_trim_r2, 7.2 um in those of solref_trim_r4 and 12.8 um in its decoder's NMOS row (a measurement of the GDS made for the review in doc/design_review.rst, section 15). Every transistor cell with NMOS stands inside its own substrate-tie ring, every n-well holds its own tie, and the kit's DRC deck that signoff runs executes its LU.b rule on every cell and finds nothing. The project's own LU.b measurement is not written yet (signoff/pending, rules:lu_b), so until then the tie pitch of the scripts and the kit's rule are the guard.

The resistor area of design/solve_report.txt counts every drawn segment, the trim units that the drawn code shorts and two dummies a row, at the same pitch with 0.61 um of head at each end: 15,098 um2. signoff's 29,986 um2 for solref_rnet also holds the routing bands, the trunks and the ring, and about 110 by 30 um left free above the ladder row. The switch banks add 8,251 um2, which the area estimate of the architecture did not count (doc/design_review.rst, finding G1).

The netlist before and after the resistor segments moved into solref_rnet flattens to the same devices and nets (tests/test_hierarchy.py). The ref bench on the schematic, run on both netlists with the same procedure (`signoff sim signoff/solref.toml ref --schematic` on commit 7acc513 and on the change), gives the same R2 and R4 codes at all eight corners, VREF within 0.01 mV and the box TC within 0.03 ppm/C. Its 40 mismatch samples differ, because ngspice draws each device's mismatch in netlist order, and the trim chain of section 9 was therefore run again on the new netlist (doc/design_review.rst, finding N1). The amplifier, CC and start-up then moved into subcircuits placed in the order of their devices, so the flattened netlist kept its order, and every row on the schematic gave the same figure to its last printed digit (`signoff run signoff/solref.toml --only spec` before and after).
