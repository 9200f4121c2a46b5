# rc_tune amplifier ringing with a long mirror

The replica amplifier's offset is mostly its nmos mirror's, divided by the ratio of the pair's gm to the mirror's. A first try lengthened the mirror to 2 by 8 um and the pair to 8 by 2 um. In a DC sweep of 40 copies the offset fell from about 4.8 mV to 1.3 mV (sigma), but in the replica transient the node `a` rang by ±30 mV with a period of about 20 ns and had not settled when the integration started.

Cause: the mirror's gate capacitance and its low gm put its pole near 20 MHz, inside the loop's crossover. A 2 by 4 um mirror with 200 fF of Miller capacitance still rang for about 40 ns after power-up at the fast corner and 100 C.

Fix: the mirror is 1 by 3 um, the pair 16 by 1 um for gm, and a 20 k rppd in series with the 200 fF Miller capacitor moves its zero into the left half-plane. The amplifier now settles within 0.4 mV of its final value before the integration at tt and 0 C, slow at 0 and 100 C and fast at 0 and 100 C, and its offset is 1.6 mV (sigma, 80 copies in a DC operating point).
