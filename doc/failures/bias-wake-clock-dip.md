# Bias: the wake kicks the clock line

The bias cell gates the data-path line by a transmission gate between `iref` and the gate of the line's reference device (`vrefg`), which is held at ground in idle. At wake the gate closes onto `iref` with that gate discharged, and the charge it takes pulls `iref` from 1.018 V to 0.475 V (`bias_tb` at tt, scratch measurement of 2026-12-21). `iref` also sets the clock line, so `vbnc` falls by 61 mV in `bias_tb` and by 49 to 53 mV in the wake bench, and the clock buffer's and the dividers' currents fall by a fifth to a quarter for 3 to 4 ns. The wake bench holds the clock still, so it cannot show whether a divider loses a cycle, which would move the word boundary after a wake.

Tried: the transmission gate took the gated line's reference from `vbnc`, the clock line, which copies `iref` at the same current density through a 200 ohm line. The wake bench at tt then gave a `vbnc` dip of 9.9 mV and clock-path current dips of 5.1 to 5.6%, back within 1% in 1.4 ns, with the same `wake_ns` (`signoff sim signoff/lane.toml wake --corner tt --out build/wake_var`, 2026-12-21). The data-path unit current fell by 0.2% and `dac_tb`'s settling at slow read 7.27 ns against 7.32.

Taken out again: with it, the model bench at slow stopped in its tap delay run ("no crossing of the fed-back data follows enough changes of decision", `signoff sim signoff/lane.toml model --corner slow --out build/model_slow`, 2026-12-21), and a copy of the same revision with the old cell ran through. The cause was not traced. The tap delay run judges bits from 2.6 ns, while the DACs settle only by 7.3 ns at slow, so a change in the start-up can move its early decisions. The dip stays open under `wake-clock-running` in `signoff/pending`. A start-up that leaves the tap delay run's early decisions as they were, or a tap delay run that starts after the DACs settle, would let the change back in.
