# TSPC nodes above the 1.2 V supply

The stress bench at 2.625 V and 1.26 V, 100 C, tt gave 1.50 V between two terminals of an lv device in `demux18` (`xw0.xs12`, active) and in `word_div` (`xwdiv.xfe2`, idle), against 1.32 V. Every npn13G2 stayed under 1.6 V (1.45 V at most).

Cause: a dynamic node of a TSPC flop is lifted above vdd by the clock's coupling through the gate-drain capacitance of the clocked device when it is floating, until the drain junction clamps it.

Fix: `demux18` and `word_div` now use static transmission-gate master-slave flops. Every node is driven by an inverter or a conducting transmission gate in both clock phases, and the two gates of a latch overlap rather than leave a gap, so no node floats. The unused 1 GHz and 500 MHz flops of `word_div` were removed with their outputs. No TSPC node remains, and the stress bench at 0 C now stops at 1.40 V on a driven node instead. That residue has another cause, described in cmos-miller-overshoot.md.
