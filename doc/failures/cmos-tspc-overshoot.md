# TSPC nodes above the 1.2 V supply

The stress bench at 2.625 V and 1.26 V, 100 C, tt gave 1.50 V between two terminals of an lv device in `demux18` (`xw0.xs12`, active) and in `word_div` (`xwdiv.xfe2`, idle), against 1.32 V. Every npn13G2 stayed under 1.6 V (1.45 V at most).

Cause: a dynamic node of a TSPC flop is lifted above vdd by the clock's coupling through the gate-drain capacitance of the clocked device when it is floating, until the drain junction clamps it.

Not fixed yet: the flops need the floating node held (a weak keeper) or the clocked device's overlap reduced, checked in `cmos_tb` at 2 GHz and in the stress bench. Listed in signoff/pending under `lane:spec:stress_lv`.
