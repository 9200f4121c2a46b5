# rc_tune comparator pair in triode near vdd

The first cut of the `rc_tune` comparator was an nmos pair with a pmos mirror load, followed by a common-source pmos stage. The held level and the ladder taps sit between 0.78 and 1.06 V at 1.2 V, so the inputs are close to vdd.

A DC sweep of the held node against tap 8 at tt gave a systematic offset of 5.7 mV, which is 1.3% of full scale and about 2.6% of the time constant at code 1000. The pmos loads dropped 0.53 V, which left the pair's drains at 0.67 V with the gates at 0.98 V. The pair was in triode with 0.09 V across it, and the first stage had a gain near one. Wider loads brought the offset to 1.2 mV but made the comparator slow (see the note on the comparator being one tap late).

We replaced it with two nmos pairs loaded by 60 k of rhigh and a mirror-loaded third pair. The rhigh loads hold every drain about 0.3 V under vdd, so the pairs stay saturated with inputs up to vdd, and the two symmetric stages divide the third stage's systematic offset by about 50. The first inverter's pmos was widened to 3 um so that its threshold sits near the third stage's balanced output. The offset is now under 0.4 mV at tap 0, 8 and 16 at tt (27 C), slow (100 C) and fast (0 C).
