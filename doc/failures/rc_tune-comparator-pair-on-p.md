# rc_tune comparator pair loading the held node

To cut the comparator's random offset, the first pair was first grown to 8 by 1.5 um (12 um2) on the 60 k loads it had. A DC sweep of 160 copies of the comparator with the kit's mismatch sections gave 1.7 mV (sigma) against 5.5 mV before. In the replica transient at tt and 0 C the held level fell from 0.5023 to 0.4783 of full scale, and when the pair switched over to the tap for the first time, `p` jumped by 7 mV.

Cause: with the pair fully switched to `p`, its load dropped 0.6 V, which left the drain at 0.6 V with the gate at 1.0 to 1.2 V. The device on `p` was in triode through the whole integration. Its channel hung on `p` as about 110 fF of gate capacitance, which does not follow the cmim corner, and the channel charge returned to `p` when the device turned off. The 1 um2 pair of the first cut did the same at a tenth of the size (0.6 mV of kick).

The second try ran the first stage at twice the tail current into 15 k loads, which was meant to drop 0.3 V. The tail's real current at tt and 0 C is about 1.6 times its nominal ratio to the 5 uA reference, so the loads dropped 0.48 V and the device on `p` was still in triode while `p` was above about 1.1 V. The held level then lost 4.8% at a level of 0.39, 3.1% at 0.49 and 1.3% at 0.8 to 0.97, so the level no longer followed 1/RC. The tuning bench's two-point fit placed the case for the high flag at 0.928 instead of 0.97, and the flag case failed in every run at tt (`signoff sim signoff/lane.toml tuning --corner tt --samples 4`, 2026-12-21).

A 30 k load at the old tail current kept the pair saturated, but the first stage's gain fell to about 2, and the comparator needed 13 ns to resolve 2 mV after a 70 mV change of tap, which is longer than the logic's window.

Fix: the first stage runs a tail of 15 uA nominal into 12 k loads, which drop about 0.28 V with the pair fully switched at tt and at slow. The pair is 16 by 0.75 um, wide enough to stay near weak inversion. The loss of held level is now 0.8% at 0.5 and 1.0 to 1.2% at 0.4 and 0.8, and the first switch to a tap kicks `p` by 2.2 mV, which happens at the low flag's tap before any comparison near a threshold. The lower first-stage gain makes the second pair's offset count, so it is 6 by 1 um.
