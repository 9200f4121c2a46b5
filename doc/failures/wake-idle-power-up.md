# Wake bench runs stopped in ngspice

The wake deck is the lane deck with the 8 GHz clock held, the line idle and `bias_en` low before its edge. Its first versions stopped with "Timestep too small" at tt and slow. Every run below was made with `signoff sim signoff/lane.toml wake` or with ngspice on the deck that it wrote, on 2026-12-21.

| Start | Integration | Corner | Stopped at | Device |
|---|---|---|---|---|
| idle from power-up, bias lines at their active levels | trap | tt | 0.24 ns | `xc_k.xq2` |
| the same | gear | tt | 1.9 ns after the `bias_en` edge | `xc_k.xq2` |
| the same, word clock converter, word divider and 1:8 left out | gear | slow | 1.25 fs | node `vbn` |
| idle, `vbn` and its reference at ground | gear | tt | ran to the end | |
| the same | gear | slow | 3.4 ns after the edge | `xc_e.xq2` |
| active from power-up as the lane bench, idle from 5 ns | trap then gear, 1 fs first step | slow | 1.25 fs | node `vbn` |
| the same, 0.1 fs first step, 4 ps steps through the power-up | trap | slow | 3.2 ns after the edge | `xc_e.xq2` |

At slow the idle runs that stopped at `xc_e.xq2` also printed "The temperature limiting function received NaN" from the HBT's self-heating. A 50 ps largest step, the default sparse solver instead of KLU, 100 iterations a step, a 2 ns supply ramp and the clock held in its other phase each stopped at the same device within 0.3 ns of the same instant.

## Cause

The held clock leaves the CML to CMOS converters' emitter followers still while their tails and loads move, and at the wake the follower of the error branch's converter (`xc_e.xq2`, 100 °C at slow) takes a Newton iterate whose self-heating is not a number. With the lane's own start the clamp discharges `vbn` from its working level on the first step. A running clock is not an option for a trace of 80 ns, because a run of the lane costs about a CPU second a bit.

## Fix

The word clock's converter, the word divider and the simulated 1:8 are left out of the wake deck, since they hang on `vbnc` and `vdd` alone and stand still with the clock held. The deck starts in idle with `vbn` and its reference at ground and integrates with gear. This runs at tt. The slow corner's stop at `xc_e.xq2` is not fixed (see the wake notes).
