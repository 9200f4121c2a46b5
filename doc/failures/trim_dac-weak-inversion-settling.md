# trim_dac misses the settling row even with an ideal vbn

With `vbn` held by an ideal source at its final level from the start of `dac_tb`'s transient, the slowest DAC output came within half an h1 LSB at 3.22 ns at tt, 3.97 ns at slow and 2.81 ns at fast, against 3.5 ns. The run was ngspice on the deck that `signoff sim signoff/lane.toml dac_tb` wrote for each corner, with the code sweep cut to codes 62 and 63 (2026-12-21, `doc/attempts/dac_settling/attempt-3.md`).

## Cause

The nmos gate line `nr` holds 126 fingers of 0.5 by 1 um and carries 100 uA, about 1.6 uA a finger, so it works in weak inversion. It holds no charge at the lane's start and first slews on the pmos mirror's current, reaching 0.33 V of its 0.386 V at about 1 ns at tt. It then settles with a time constant near 0.4 ns, which is its gate capacitance times n·kT/q over the reference current. Half an h1 LSB is 0.4% of the x8 DAC's full scale, or about 0.14 mV on `nr`, which takes about six time constants.

## Fix

None kept. The time constant scales with the gate area, which also sets the matching of the unit sources (a quarter of the area took the worst trimmed offset from 2.84 to 4.20 mV in attempt 2). More reference current keeps the full scale only with a proportionally larger diode beside the same unit sources. Doubling it takes the time constant down by a quarter and costs 100 uA from `vdd` for each of the 34 DAC units in the lane (0.26 pJ/bit). A follower driving the gate line would need bias current in every DAC instance as well. The row stays pending, out of reach after three attempts.
