# solref

solref is a sub-1 V voltage reference and nanoamp bias source for IHP SG13G2, together with the Python tool that sizes it. The reference is a current-mode weighted-VGS circuit: a 1:8 pair of subthreshold sg13_lv_nmos diodes, three equal sg13_lv_pmos branches held by a tail-less 4T amplifier, split rhigh resistors that weight the CTAT and PTAT terms, and an inverter-plus-NMOS start-up. A fourth mirror branch feeds a four-output bias mirror. VREF is 0.500 V after trim, from a 0.95 to 1.32 V supply.

The sizes live in design/sizing.toml. Hdl21 generators in solref/ write the SPICE netlists in netlist/, KLayout Python scripts in layout/ draw the cells, and ngspice decks in benches/ measure them.

## 1 Set-up

Two commands build and test the project from a fresh clone.

| Command | Does |
|---|---|
| `make` | creates .venv with the pinned Python packages, writes the netlists and draws the layouts into build/gds/ |
| `make test` | runs the pytest tests, prints the open items of signoff/pending and runs `signoff run signoff/solref.toml` |

The machine must have ngspice, KLayout, Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT.

## 2 Sign-off

The project needs the `signoff` command of the machine. It runs DRC, LVS and extraction on the drawn cells and every row of the specification (signoff/solref.limits.toml) on the extracted netlists. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every figure not yet met and every part not yet built.

## 3 Sizing tool

The tool is run on purpose, never by `make` or CI, and its outputs are committed. Each command is started from the project's root as `PYTHONPATH=. .venv/bin/python -m solref COMMAND`.

| Command | Does |
|---|---|
| `characterise` | tabulates the 1x and 8x unit diodes and the mirror stack's output ratio at every MOS section over -40 to 125 C, into design/devices.json |
| `solve` | sets R2/R1 for zero slope at 42.5 C and R4 for 0.500 V, checks the current and headroom budgets, and writes design/sizing.toml and design/solve_report.txt |
| `predict --corner NAME` | prints VREF(T) and the box TC of one signoff corner from the equation |
| `netlist` | writes the netlists in netlist/ from design/sizing.toml |
| `ramp` | sweeps the supply up slowly with 0, ±5 and ±10 mV of amplifier offset at every corner and writes design/ramp_report.txt |

The predict bench (`predict-bench`) is run by signoff and compares the equation with ngspice at each corner.
