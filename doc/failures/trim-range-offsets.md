# Slicer offsets overrun the trim range

The `offset` bench at tt on its 20 fixed seeds found untrimmed offsets up to 36.4 mV, referred to the summer output and taken against the summer's quiet level in calibration. The trim DAC reaches about ±23.5 mV (31.5 steps of 0.745 mV on average). On 10 of the 20 seeds at least one slicer's search railed, and `trimmed_mv` reached 37.1 mV against the specification's 8 mV. Where no search railed, the worst residual was 2.5 mV at zero and at ±h1. The slow and fast corners show the same: 12 of 19 and 6 of 20 seeds rail, with untrimmed offsets up to 38.2 and 36.1 mV.

Cause: the plan's budget counted only the sampler pair's ΔVbe (σ about 3.6 mV). The bench sees two more parts:

- The front end in calibration. With `cal_zero` set the summer output sat between -10 and +19 mV on the seeds inspected. It comes from the CTLE's two calibration current sources and its loads, and from the summer's pair and loads, and every slicer must trim it out.
- Each sampler's own offset beyond its pair's ΔVbe. The degenerated preamp has a gain of 0.84, so its load resistors' mismatch and its two tails' mismatch reach the input unattenuated, and the gain stage's pair is divided only by that 0.84.

Across the 100 slicers the untrimmed offsets have a standard deviation of 14.6 mV, so ±24 mV covers about 1.6σ.

Not fixed. The cells belong to other blocks (`trim_dac`, `sampler`, `ctle`, `summer`). The row stays in signoff/pending with its figure. Ways out, not yet tried:

- A wider trim, for example a full scale of ±40 mV at a 1.3 mV step, which leaves a residual well under the 8 mV row.
- Larger calibration sources and loads in the CTLE, and larger preamp loads in the sampler, to cut the offsets at their source.
