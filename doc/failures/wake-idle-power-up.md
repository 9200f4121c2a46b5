# Wake bench runs stopped in ngspice

The wake deck is the lane deck with the 8 GHz clock held, the line idle and `bias_en` low before its edge. Its first versions stopped with "Timestep too small", each time in an npn13G2 of a CML to CMOS converter or of the tail filter. Every run below was made with `signoff sim signoff/lane.toml wake` or with ngspice on a deck that the bench wrote, on 2026-12-21.

| Start | Integration and steps | Corner | Stopped at | Device |
|---|---|---|---|---|
| idle from power-up, bias lines at their active levels | trap, 0.2 ns largest | tt | 0.24 ns | `xc_k.xq2` |
| the same | gear | tt | 1.9 ns after the `bias_en` edge | `xc_k.xq2` |
| the same, word clock converter, word divider and 1:8 left out | gear | slow | 1.25 fs | node `vbn` |
| idle, `vbn` and its reference at ground | gear | tt | ran to the end | |
| the same | gear | slow | 3.4 ns after the edge | `xc_e.xq2` |
| the same | gear | fast | 0.27 ns | `xc_e.xq2` |
| active from power-up as the lane bench, idle from 5 ns | trap, 0.1 fs first step, 4 ps through the power-up | slow | 3.2 ns after the edge | `xc_e.xq2` |
| the same | gear | slow | 0.28 ns | `xfilt.xq2` |
| the same | trap | fast | 0.86 ns | `xfilt.xq2` |
| idle, as above | gear, 4 ps for 12 ns from the edge | slow | ran to the end | |
| active, as above | gear, 4 ps through the power-up and for 12 ns from the edge | fast | ran to the end | |

The runs that stopped at `xc_e.xq2` printed "The temperature limiting function received NaN" from the HBT's self-heating. At slow a 50 ps largest step everywhere, the default sparse solver instead of KLU, 100 iterations a step, a 2 ns supply ramp and the clock held in its other phase each stopped at the same device within 0.3 ns of the same instant. With the error branch's converter replaced by its tails, the fast run stopped at `xc_7.xq2` instead.

## Cause

The held clock leaves the converters' emitter followers still while their tails and loads move. With ngspice's own step control the steps grow to tenths of a nanosecond soon after the `bias_en` edge, while `vbn` is still rising, and a follower then takes a Newton iterate whose self-heating is not a number. The lane bench never meets this, because its running clock holds its steps at 4 ps. With the lane's own start, the clamp discharges `vbn` from its working level on the first step.

## Fix

The word clock's converter, the word divider and the simulated 1:8 are left out of the wake deck, since they hang on `vbnc` and `vdd` alone and stand still with the clock held. The deck starts in idle with `vbn` and its reference at ground, integrates with gear, and takes 4 ps steps for 12 ns from the `bias_en` edge, bounded by the corners of a bench source. A run that still stops is made again from the lane bench's start, active with 4 ps steps through the power-up and idle from 5 ns. The power-up is where the runs at fast stop, and there the second deck is the one that runs.
