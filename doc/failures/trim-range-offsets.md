# Slicer offsets overrun the trim range

The `offset` bench at tt on its 20 fixed seeds found untrimmed offsets up to 36.4 mV, referred to the summer output and taken against the summer's quiet level in calibration. The trim DAC reaches about ±23.5 mV (31.5 steps of 0.745 mV on average). On 10 of the 20 seeds at least one slicer's search railed, and `trimmed_mv` reached 37.1 mV against the specification's 8 mV. Where no search railed, the worst residual was 2.5 mV at zero and at ±h1. The slow and fast corners show the same: 12 of 19 and 6 of 20 seeds rail, with untrimmed offsets up to 38.2 and 36.1 mV.

Cause: the plan's budget counted only the sampler pair's ΔVbe (σ about 3.6 mV). The bench sees two more parts:

- The front end in calibration. With `cal_zero` set the summer output sat between -10 and +19 mV on the seeds inspected. It comes from the CTLE's two calibration current sources and its loads, and from the summer's pair and loads, and every slicer must trim it out.
- Each sampler's own offset beyond its pair's ΔVbe. The degenerated preamp has a gain of 0.84, so its load resistors' mismatch and its two tails' mismatch reach the input unattenuated, and the gain stage's pair is divided only by that 0.84.

Across the 100 slicers the untrimmed offsets have a standard deviation of 14.6 mV, so ±24 mV covers about 1.6σ.

## Fix

The five trim DACs are placed at twice the unit scale (`m=2` in the lane deck and in every bench deck that mirrors it), so each reaches about ±48 mV in steps of about 1.5 mV. The logic's ratio of a trim step to a `dlev` step follows, from an eighth to a quarter, in the error level's fine part and in the common-offset adjust. On the same 20 seeds at tt (`signoff sim signoff/lane.toml offset --corner tt --samples 20`, schematic, 2026-12-20) the untrimmed offsets were 10.7 to 36.4 mV and the trimmed residual 0.95 to 2.84 mV, with no search railed.

Cutting the offsets at their source (larger calibration sources and loads in the CTLE, larger preamp loads in the sampler) was not tried.
