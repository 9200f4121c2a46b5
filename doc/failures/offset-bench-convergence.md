# offset bench: operating point and time step on the calibration path

The first offset bench held the whole calibration path, with both `sel_mux` blocks, the clock buffer and the tail filter, and read each slicer's decision in transient. At about 20 s of CPU a nanosecond, one run of ramps through the muxes would have taken many minutes, against about 90 s for a bench that CI runs at three corners on 20 seeds.

We moved to static thresholds and met three convergence failures on the way:

- With the two `sel_mux` blocks in the deck, the operating point failed after gmin and source stepping, with the select loop in place and with the selects driven from the bench. The samplers, their DACs and the front end alone converge in a few seconds.
- A nested DC sweep solves a new operating point at every setting and failed at the far end of the sweep, where the CTLE pair that `cal_zero` turns off has floating emitters.
- On a slow transient, ramping the codes through the CMOS bits' mid-level over 50 ns, and flipping the held clock so the odd samplers' masters open, stalled the time step. The operating point with the clock held the other way also failed on some seeds.

Fix: one slow transient from one operating point, the clock held one way, the codes switched within 1 ns with breakpoints through and after each change, gear integration, `reltol=1e-4` and `rshunt=1e9`. Thresholds are read at each sampler's gain stage output, which needs no clock, so the muxes are left out of the deck. A run that stalls is repeated with 10 ns and then 5 ns steps, and a run that fails all three fails the bench. What this leaves unmeasured is listed under "Offset bench" in the lane notes.

This is not yet robust everywhere. At tt and fast every seed gave figures, with a retry on 4 runs of 20 at fast. At slow 23 attempts failed over 20 seeds, and seed 10 failed all four attempts of its run after trim, at the operating point or at a code change. That run fails the row, as it must.

## Operating points with mismatch

In the CI run of 2026-12-20 the operating point failed in 13 of 56 attempts at tt, in 10 of the 40 runs, each time after gmin stepping, source stepping and a transient operating point. Each failure cost about 30 s before the next attempt converged. Holding the clock the other way first is no cure. Seed 4, whose operating point converges with the clock one way, spent 243 s of CPU failing with it flipped, and node sets for the held latches did not help seed 1.

Fix: the first attempt ramps every source up from zero in 0.3 ns, as the lane does, and runs the transient with `uic`. The 200 ns of moving and settling before the first sweep covers the power-up. On seed 2 this gave the operating point's thresholds to 1 uV, and on the 20 seeds at tt no run needed a second attempt. The attempts from an operating point stay behind it.
