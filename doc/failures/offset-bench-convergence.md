# offset bench: operating point and time step on the calibration path

The first offset bench held the whole calibration path, with both `sel_mux` blocks, the clock buffer and the tail filter, and read each slicer's decision in transient. At about 20 s of CPU a nanosecond, one run of ramps through the muxes would have taken many minutes, against about 90 s for a bench that CI runs at three corners on 20 seeds.

We moved to static thresholds and met three convergence failures on the way:

- With the two `sel_mux` blocks in the deck, the operating point failed after gmin and source stepping, with the select loop in place and with the selects driven from the bench. The samplers, their DACs and the front end alone converge in a few seconds.
- A nested DC sweep solves a new operating point at every setting and failed at the far end of the sweep, where the CTLE pair that `cal_zero` turns off has floating emitters.
- On a slow transient, ramping the codes through the CMOS bits' mid-level over 50 ns, and flipping the held clock so the odd samplers' masters open, stalled the time step. The operating point with the clock held the other way also failed on some seeds.

Fix: one slow transient from one operating point, the clock held one way, the codes switched within 1 ns with breakpoints through and after each change, gear integration, `reltol=1e-4` and `rshunt=1e9`. Thresholds are read at each sampler's gain stage output, which needs no clock, so the muxes are left out of the deck. A run that stalls is repeated with 10 ns and then 5 ns steps, and a run that fails all three fails the bench. What this leaves unmeasured is listed under "Offset bench" in the lane notes.

This is not yet robust everywhere. At tt and fast every seed gave figures, with a retry on 4 runs of 20 at fast. At slow 23 attempts failed over 20 seeds, and seed 10 failed all four attempts of its run after trim, at the operating point or at a code change. That run fails the row, as it must.
