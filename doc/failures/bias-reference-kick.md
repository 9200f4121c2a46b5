# Data-path bias line: the start kicks the reference at tt

With the data-path line at 6 mA (attempt 2 of `dac_settling`, not kept), `dac_tb` settled in 2.96 ns at slow and 2.74 ns at fast, but in 4.53 ns at tt.

## Cause

At tt the lane's start leaves the line's pmos gate `pd` at 0.68 V at the end of the 0.3 ns supply ramp, 0.33 V under its level, while `iref` and `vrefg` are pulled up to 1.34 V and 1.40 V (1.018 V working level). `pd` rises with `vcc` during the ramp, and the twelve units of `XMsd`, in triode while `pd` is low, couple that rise into their gates and through the enable switch into `iref`. The excess charge leaves `iref` through its one 100 uA diode, whose node now carries fourteen unit gates, and `iref`, `pd` and `vbn` recover together with a time constant near 0.45 ns. `vbn` overshoots by 105 mV at 1 ns.

At slow and fast the same start leaves `pd` near or above its level, so `XMsd` stays out of triode and the reference is not kicked. In a 4 mA version of the line with `XMsd` driven from an ideal source, `pd` came within 0.4 mV by 2 ns at tt.

## Fix

Not fixed, and the 6 mA line was not kept for its energy (`doc/attempts/dac_settling/attempt-2.md`). Three ways were tried or weighed:

- A buffer stage between the reference and `pd` (one unit on `vrefg` into a pmos diode, four pmos units into a 4-unit nmos diode, which drives the eight units that feed `pd`) met the row at all three corners, 3.04, 2.69 and 2.39 ns. Each extra nmos or pmos step carries the error of its unequal drain voltages, which is near zero at tt and takes the line's current -4.3% at slow and +5.0% at fast, so it was not kept.
- Fewer units in `XMsd` shrink the kick but slow `pd`: six units gave 4.01 ns at tt and 3.91 ns at fast.
- Cascodes on `XMref`, `XMsc` and `XMsd` would keep the mirror exact and keep `XMsd`'s drain still. Their gate needs a bias that holds their sources near 0.6 V at every corner, about 1.4 V, which the cell does not have. With an ideal 1.5 V gate the kick at tt was halved, not removed, so the cascode alone is not enough either. The cascodes also remove the error of the first step, which the present line currents contain, so they would move both lines at slow and fast.
