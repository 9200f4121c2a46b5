# rc_tune comparator pair loads the held node near its tap

After the comparator and the replica amplifier were sized for mismatch, the tuning bench on the 450 ps filter failed its flag cases at tt and slow (`signoff sim signoff/lane.toml tuning --corner C --at temp=T`, 2026-12-21). The case aimed at a level of 0.97 held 0.905 to 0.936 and did not raise the high flag.

Replica runs at tt with the new amplifier and the earlier comparator, and the other way round, put the shortfall on the comparator. A level near the flag lies 0.2% off the line through the levels at 1.0 and 0.8 of the resistor with the earlier comparator, and 3.9% short of it with the new one. The bench places its step cases from that line, so they also land up to 0.7% of level away from their aim.

The new first pair is 12 by 1 um a side, with `p` on one gate and the selected tap on the other, and tap 16 is selected while `p` integrates. The likely cause, not yet shown in a run, is that the pair's common source follows `p` while `p` is well above the tap, which bootstraps the device's gate capacitance. A level near the high flag takes `p` down to tap 16, where that device adds its full gate capacitance (about 75 fF, 3% of the integrator) for the end of the integration.

The same pair kicks `p` up by about 2.1 mV when the tap steps from 16 to 8 in `rctune_tb` at tt. With the held level 0.5000, `p` starts 4.5 mV under tap 8 and is still 2.2 mV under it when the comparator reads 0.

The fix belongs to the comparator's sections and has not been made. `kref` and the gate capacitor `XCf` are calibrated on this comparator, at the levels near 0.5 where the pair is bootstrapped, and must be set again after any change to it.
