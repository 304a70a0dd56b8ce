# devices.json test cases

These files are hand-written cases for tests/test_characterise.py, not simulator output. The diode grid is two temperatures by two currents, and the mirror section holds a three by three grid of current and VSD at each of the two temperatures. good.json is valid, and every other file differs from it by the one fault named in its "case" key.
