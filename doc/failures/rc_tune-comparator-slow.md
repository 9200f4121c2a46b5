# rc_tune comparator one tap late

With the widened mirror loads of the second comparator cut, the second stage's 16 um pmos put about 100 fF with its Miller share on the first stage's output, which slewed at about 25 mV/ns from 2.5 uA. After a full-scale change of tap (from the high flag at 0.78 V to the low flag at 1.06 V) the output still showed the previous tap's decision at the end of the two-clock window.

The tuning bench at tt read every decision one tap late. At 0 C a level of 0.496 gave code 1001 instead of 1000, and at 100 C the low-flag tap read low and the search applied code 0000 with the flag set. The worst tau errors were +19.7% and -32.3%.

The comparator was rebuilt with resistor-loaded first stages (see the note on the comparator pair in triode), whose nodes settle in well under a nanosecond. In the replica transient at tt the output now reaches the new decision within 4 ns of a full-scale tap change, inside the two word clocks that the logic then allowed.

The first runs at the slow corner showed a second, smaller case. At 100 C a held level 0.0054 of full scale (2.4 mV) under the threshold between 1001 and 1010 read as above it, because the comparator's output was still at 0.88 V of 1.14 V at the end of the window. Two things were slow at that corner. The selected tap settled through the pmos tree with a time constant above 1 ns, so the overdrive appeared only 2.5 ns into the window. The hot rhigh loads also had pulled the pairs' common mode down to 0.72 V, which left the following pairs' tails near triode and their gain low. The loads are now 45 k and the last pair runs at 20 uA. With them the same case reached a clean low only in the last nanosecond of a two-clock window, which leaves no margin, so the logic now waits three word clocks (12 ns) before it samples `rc_cmp`.
