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
