# rc_tune comparator's second pair in triode at fast and hot

The first stage's loads drop only about 0.1 V at balance, so the second pair's gates sit near `vdd` at every input level. At fast and 100 C the second pair's tail, twice the `nr` line, ran at about 14 uA, and its 60 k loads dropped 0.37 V at balance. With the pair's gate-source voltage down to 0.33 V, its drains sat 0.075 V above its sources, the pair was in triode and the stage's gain was 1.2, against 4.4 at tt and 27 C (DC operating point of the comparator section with the inputs at 1.13 V, 2026-12-21). The mirror-loaded stage's offset and the inverter's threshold were then divided by 2.3 instead of about 10, which gave a random offset of 3.5 mV (sigma) and a mean of -3.5 mV there, and a missed low flag in the tuning bench's sample 3 at fast and 100 C.

Cause: the second stage's headroom is its input pair's gate-source voltage less the difference between the two stages' drops, and that gate-source voltage is smallest at fast and hot, where the `nr` line's current is largest.

Fix: the second tail is 3.5 by 1 um, 1.75 times the line instead of 2. At fast and 100 C with the inputs at 1.13 V the pair now keeps 0.105 V across it at balance and the stage's gain is 2.2, and at tt and 27 C the gain is 4.2 (DC operating points as above). A 3 by 1 um tail gave more headroom at fast, but in the tuning bench at tt and 0 C sample 4 then missed its high flag case, where the sheet at 0.49 runs the line at twice its current and the stage had too little gain for that sample's offset (doc/attempts/rc_tune_comparator/attempt-2.md).
