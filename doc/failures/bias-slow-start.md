# Bias lines took 15 to 20 ns to settle

In the first lane runs that started from zero the supply current rose from 14 mA to 93 mA over 20 ns, and the clock swing over 5 ns. `bias_tb` gave a wake time of 14 ns.

Cause: the reference node carried 31 unit gates and a 0.5 pF filter capacitor from a 100 uA bench current, and each line was a 0.5 mA diode under about 6 pF of tail gates.

Fix: the reference drives one unit per line and the pmos mirrors multiply by 10 and 20, so the lines run at 1 mA and 2 mA; the filter capacitor is gone; a follower from vcc, enabled by a sense device below about 0.85 V, charges each line at several mA and is off at the working level and in idle. The lines are within 1% 3.5 ns after a power-up from zero, and `bias_tb` gives a wake time of 6.1 ns at tt. The bias cell now draws 3.9 mA from vcc.
