# devices.json test cases

These files are hand-written cases for tests/test_characterise.py, not simulator output. The grid is two temperatures by two currents. good.json is valid, and every other file differs from it by the one fault named in its "case" key.
