# rc_tune comparator missing the low flag when the sheet is scaled

The tuning bench places its flag cases by scaling the sheet resistance of every rppd in the deck, by about 1.67 at tt and 2.0 at fast for the low flag case (level 0.30). That scales the comparator's 12 k and 60 k loads too, while its tails were mirrored from the 5 uA line of `vbn` and did not scale. The load drops grew 1.7 to 2 times. With the kit's mismatch, `signoff sim signoff/lane.toml tuning --corner tt --samples 4` read the low flag case of sample 3 at 100 C (level 0.2930) as code 0001 with no flag, and at fast samples 1 and 2 missed the low flag at 0 and 100 C. The deeper first drop also moved the flag case's own level, because the device on `p` went into triode while `p` integrated down from vdd (0.2899 on the 5 uA line against 0.2970 on the fix, fast, 100 C, scale 2.0, no mismatch).

Our first try fed the whole `nb` line from an rppd resistor into the existing diode, 0.5 by 320 um, so every tail current went as 1/rsh. That held the drops under scaling, but at the corners the current follows vdd - Vgs as well, and at fast and 100 C the first loads dropped 0.27 V against 0.22 V before. The held level fell by 0.0032 at fast and 100 C and by 0.0013 at fast and 0 C (`rctune_tb`, scratch copies of the bench deck), outside the 0.001 the calibration allows, and the supply current rose by 12 to 16 uA at fast.

The fix is a separate line `nr` for the two resistor-loaded stages only, from a 0.5 by 400 um rppd resistor into a 2 by 1 um diode (about 4 uA at tt). The mirror-loaded stage stays on `nb`. The longer resistor keeps the first loads' drop at fast and 100 C at 0.23 V, against 0.22 V on the 5 uA line, so the held levels stay within 0.0006 of their values at every corner and temperature. The two new devices are the last in the cell, so every other device keeps its mismatch draw. With the fix the tt samples meet both sample rows, and samples 1 and 2 at fast raise the low flag at both temperatures. The random offset is 1.9 mV at tt (320 copies) and 2.1 mV at slow (160 copies), and the decision after a 70 mV tap step takes 11.9 ns at slow and 100 C.

Two flag cases of the 32 at slow and fast still fail, and the 5 uA line fails the same decks. At fast and 100 C (sample 3, low flag) the second pair is close to triode with its inputs 0.14 V under vdd even at the corner's sheet (0.08 V across it at balance), and the 14% that its drop still grows at 1.96 times the sheet leaves 0.04 V. At slow and 100 C (sample 4, high flag, scale 0.40) the tails run at 2.5 times their current, and the resistor-loaded stages fall to a gain near one. A tail line whose current goes as 1/rsh holds the drops but not the gain, which needs gm R held, for example a constant-gm bias, and a second stage with more headroom near vdd. Neither was tried.
