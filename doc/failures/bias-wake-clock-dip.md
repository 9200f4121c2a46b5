# Bias: the wake kicked the clock line

The bias cell gated the data-path line by a transmission gate between `iref` and the gate of the line's reference device (`vrefg`), which is held at ground in idle. At wake the gate closed onto `iref` with that gate discharged, and the charge it took pulled `iref` from 1.018 V to 0.475 V (`bias_tb` at tt, scratch measurement of 2026-12-21). `iref` also sets the clock line, so `vbnc` fell by 61 mV in `bias_tb` and by 49 to 53 mV in the wake bench, and the clock buffer's and the dividers' currents fell by a fifth to a quarter for 3 to 4 ns. The wake bench holds the clock still, so it could not show whether a divider lost a cycle, which would move the word boundary after every wake.

Fix: the transmission gate now takes the gated line's reference from `vbnc`, the clock line, which copies `iref` at the same current density through a 200 ohm line. The same charge then moves `vbnc` by about 12 mV, and `iref` does not move (1.018 V through the wake). The data-path unit current is 0.2% lower (96.79 against 96.98 uA at tt), and `dac_tb`'s settling at slow is 7.27 ns against 7.32.
