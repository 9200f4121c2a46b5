# tail_tau_error, attempt 2

## Starting point

The target moved from 250 to 450 ps (review finding TR-7, reason beside `tau_tail` in `tail_filter.spice`). At 250 ps the `tuning` bench gave +7.49/-7.22% at tt, +8.42/+6.80% at slow and +8.17/-8.33% at fast, found at 0/100 C (CI run of 2026-12-21).

## Changes

- `tail_filter`: both banks sized for 450 ps with their ratios kept. `cpar_low` 116.4 fF and `cpar_high` 137 fF were set from filter runs at tt over all 16 codes, for 450.0 ps at code 1000 and a high bank whose mean error against the level table (+0.3% over its eight codes) is near that of the 250 ps design (+0.4%). `kbin` went from 1.04 to 1.06, which puts codes 1001 and 1010 at 1.117 and 1.234 of code 1000, as at 250 ps (1.116 and 1.236). The switch width per farad and the leak time constant are unchanged, so the switches and leaks scale with their plates.
- `rc_tune`: replica switch 5.2 um (about 119 ohm, 1.14% of the replica), three integrating plates of the new main plate size, and `kref` and `XCf` set for a held level of 0.5000 at tt and 25 C.

## Results

The calibration of `kref` and `XCf` was done three times, once on each comparator of the day. Each figure is from `signoff sim signoff/lane.toml tuning --corner CORNER --at temp=T -j 1` (2026-12-21), found at 0/100 C.

| Comparator | `kref`, `XCf` | tt | slow | fast | `flag_cases_failed` |
|---|---|---|---|---|---|
| earlier (commit `aa99bf8`) | 33.705, 84 um2 | +7.42 / -6.75 | +7.63 / +6.27 | +10.29 / +8.85 | 0 everywhere |
| first mismatch sizing (`67de8c8`) | 36.357, 108 um2 | +7.65 / -6.58 | -3.54 / +8.23 | -6.84 / -8.16 | 1 at tt and slow |
| kept out of triode (`f33f3cc`, kept) | 35.561, 108 um2 | +7.41 / +6.59 | +8.22 / +6.85 | +9.58 / +8.48 | 0 everywhere |

On the earlier comparator `XCf` was sized from the filter's fixed allowance alone (116 of 703 fF), and the level then moved 0.4% more than the filter at the cap corners. From the second calibration on, `XCf` was sized from runs at cap wcs and bcs, which match within 0.05%. The second calibration failed its flag cases (failure note `rc_tune-comparator-load-on-p`).

## Outcome

The row of ±12% is met at every corner and temperature, with +9.58% at fast as the worst figure. The stretch of ±8% is met at tt and missed at slow (+8.22%) and fast (+9.58%). The frozen code drifts 4.2 to 6.1% at fast, most of it from the plate leaks, which take up to 12% of the filter conductance at the 450 ps sizes (doc/lane.md, tuning results).
