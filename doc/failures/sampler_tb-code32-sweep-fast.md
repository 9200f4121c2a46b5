# sampler_tb: the code 32 sweep lost its operating point at fast

With the trims at four unit DACs, the CI run of 2026-12-22 on a clean clone of 19c6d0c stopped `sampler_tb` at fast. The DC sweep at code 32 could not find its operating point at its first point, -0.304 V (gmin and source stepping failed, then the transient operating point, at `x0.xq1`), so the bench printed no figures there and `sampler_short_runs` had no value. The bench had been run at tt and slow only after the change.

## Fix

The code 32 sweep runs from +0.304 V down, and every threshold is taken at the sweep's one zero crossing, whichever way it goes. A copy of the failing deck converged from the top with the same threshold as the bench's own run later gave. `signoff sim -j 3 signoff/lane.toml sampler_tb --corner tt,slow,fast` (2026-12-22) then ran at every corner with `short_runs` 0, and at tt and slow its thresholds and DAC gains equal those of the sweep upward to the printed digits, while the preamp's linearity errors moved by under 0.001 points.
