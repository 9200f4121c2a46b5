# cml2cmos input pair had no headroom

The first cut of `cml2cmos` used a 2 um lv NMOS pair with a 2 um lv PMOS mirror. At the operating point of `cmos_tb` (tt) the mirror diode dropped 0.82 V, so the conducting input device had 30 mV across it, and the shared tail sat at 0.27 V with its hv unit in triode.

Cause: at 200 uA both the pair and the mirror were far too narrow for the 1.0 V input common mode that the follower and 5.4 kohm shift give.

Fix: pair and mirror widened to 6 um. The tail node now sits at 0.42 V and the mirror node at 0.51 V, with 180 uA in the tail. Shown by the operating point of `cmos_tb`.

The level shift itself was later replaced by a divider. See cml2cmos-slow-corner-duty.md.
