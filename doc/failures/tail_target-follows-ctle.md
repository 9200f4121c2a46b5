# Tuned tail target loses to the fixed code at slow

With the tail filter tuned to 250 ps, the model's eye at slow was 136.7 mV at the fixed code 1000 and 131.4 mV at the tuned code (CI run of 2026-12-21 on the 250 ps cells). The target was shorter than the tail the CTLE leaves, so it was set again to 450 ps from the model's eye against the filter's time constant at tt (study bench `target`).

The tuned code still loses 2.67 mV at slow on the 450 ps target (CI run of 2026-12-21), while it wins 0.84 mV at fast. The best time constant is 500 ps at tt, 700 ps at slow and 400 to 450 ps at fast, which follows the corner further than the passives' RC does. The CTLE's zero is rppd and cap_cmim too, so at slow it gives more boost and leaves a longer tail, and the slow HBTs want both. A fixed code drifts with that tail, and a tuned one does not.

Holding the CTLE's RC at typical makes one target fit every corner, but the slow corner then loses the extra boost and falls by 4 to 7 mV. A larger CTLE capacitor held at typical RC leaves slow 3.1 mV short of its fixed code. The row `tuning_worth` is pending with these three attempts (doc/attempts/tuning_worth). The fix is a CTLE whose boost is trained from the error stream, so the slow corner gets its boost by training and the filter's target can stay fixed.
