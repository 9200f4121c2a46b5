# cmos_tb lost its operating point at a crossed corner

At ff with 2.375 V, 1.14 V and 100 C, the operating point of `cmos_tb` failed at the emitter follower of a `cml2cmos`. The bias lines and the converter nodes were NaN, and the deck still printed every figure.

Cause: the deck started its transient and its AC analysis from an operating point, which ngspice did not find at that crossing, and no line checked that the run held numbers.

Fix: the supplies ramp from zero in 0.3 ns and both transients start with `uic`, as the lane does. The AC input capacitance of `cml2cmos` became a charge-over-swing measurement in the main transient, so no analysis needs an operating point. After each transient the deck sums a mean of the bias lines, the converter followers and the CMOS clocks, and stops with an error when that sum is NaN, so a lost solution prints no figure.

The power-up ramp is far faster than any real supply and lifts the converter dividers through their capacitors for a moment (1.39 V at tt). `lv_pair_gate_max_v` is therefore read from 3 ns on.
