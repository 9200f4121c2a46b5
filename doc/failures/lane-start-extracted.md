# Lane start with the extracted blocks

With the extracted summer and tail filter in the lane configuration, the tap delay run at slow stopped at 0.08 fs under the trapezoidal rule, under gear and under gear with half the largest step, each time on the CTLE's tail gate `xctle.vbt` (`signoff sim signoff/lane.toml lane --corner slow`, 2026-12-21). The same deck ran through with either block back on its schematic, so neither netlist holds a fault of its own. The start from `uic` with the bias line preset by `.ic` is stiff, and the extracted capacitors moved ngspice's first steps enough to make it collapse.

## Fix

`run_ngspice` gets a fourth try that also cuts the output step to a fifth (0.1 ps), which sets ngspice's first step. The deck then ran through, and the lane at slow gave 0 errors over 164 bits. Only a run that has collapsed three times takes it, and its waves come on the finer grid, which every reader interpolates. `tests/test_spice.py` runs the four tries against a stand-in ngspice.
