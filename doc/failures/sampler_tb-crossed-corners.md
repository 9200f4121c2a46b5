# sampler_tb: failed sub-runs counted as decisions

At ff with 100 C and 2.625 V, and at ff MOS with wcs passives, 7 and 9 of the bench's 75 or so transient sub-runs did not find their operating point. Each sub-run took its operating point at the test level, and its threshold search then read the decision left by the run before, so the bench printed thresholds and passed.

## Cause

- Every sub-run started from an operating point of four samplers with their latches, which has more than one answer and failed at the hot fast crossings.
- The control loop kept the previous run's plot as the current one, so a run that never started left old vectors for `meas` to read.

## Fix

- Thresholds and DAC gains come from DC sweeps of the differential input at codes 0, 32 and 63. A sweep that loses its operating point stops the deck with an error.
- The only transients left (decision memory, clock to Q and current) start as the lane does: supplies from zero in 0.3 ns, bias lines at their operating point by `.ic`, no operating point of the latches. The decision is read 2.5 ns after power-up. At tt vbn is within 1% by then. At the slow corner it is still about 3% low, which shifts both samplers of the pair alike, so it cancels in the decision memory but not in the two thresholds printed with it.
- Each run's values are carried out by variables and its plot is destroyed before the next run, so a run that leaves no plot leaves nothing to read. A run that ends before its stop time is counted in `short_runs`, which has a row of its own at zero.

## Runs

| Corner | Result | hyst_mv | gain_data_trim_mv | gain_error_dlev_mv |
|---|---|---|---|---|
| tt | passes, short_runs 0 | 1.25 | 0.7335 | 5.909 |
| fast | passes, short_runs 0 | 0.81 | 0.7477 | 6.031 |
| ff MOS, wcs passives, 25 C | passes, short_runs 0 | 0.94 | 0.8344 | 6.726 |
| slow | fails: the code 63 sweep loses its operating point | | | |
| fast at 100 C | fails: a sweep loses its operating point | | | |

The bench no longer votes with a failed run, but it does not yet converge at the hot corners. What we tried, none of which closed it:

- A `.nodeset` on each slave. ngspice also applies it to a `uic` transient, which then stopped at its first time point. With levels that follow the supplies to zero the transients ran, but the slow corner's sweep still failed at zero input.
- Starting each sweep at the other end of the range, or at zero input. The slow corner then failed at code 32 instead.
- Gear integration for the transients. The ff MOS, wcs passives run then stopped at 2.0 ns in a transient that had run with the trapezoidal rule.

The same sweeps converge at tt, slow and fast in the smaller deck of `igura/thresholds.py` (four samplers and no fifth input), so the gains at the slow corner come from there: 0.7400 mV per code for the data trim, 2.964 for h1, 0.7406 for the error trim and 5.961 for `dlev`. The next step is a DC deck without the fifth sampler, or the sweeps moved into a command bench that retries a failed point.

## Later repair

The slow corner's sweeps failed on the fifth sampler, the decision-memory partner, whose input sat at zero with its latches undecided. Its input is now held at -0.3 V for the sweeps and for the operating point of the start levels, and the operating point also takes the swept input at -0.3 V, so every latch has one answer. Switching the partner's supply off instead made the slow corner converge but broke the fast one, whose sweep then lost its operating point with the partner's tails pulling its nodes below ground. With the input held, `signoff sim signoff/lane.toml sampler_tb` ran without an ngspice error at tt, slow and fast on 2026-12-20, with data trim gains of 1.47, 1.48 and 1.50 mV per code (the trims are two unit DACs). The crossings were not run again.


## Power-up stops after the bias cell's change

After the bias cell's data-path line lost its start-up follower (`dac_settling`, attempt 3), the crossings were run again on 2026-12-21. At `ff_wcs_rc` three of the seven decision-memory runs stopped with a time step too small at 1.14 ns, in an HBT of the sampler under test (`x0.xq1`, `x0.xq3`), and `short_runs` read 3. The other four crossings and tt, slow and fast ran clean. The bench clock runs from the first picosecond, so the latches switch while their tails and loads are still coming up, which is what stopped the lane's front-end runs before (`tap-pulse-latch-power-up`).

Holding the bench clock low until 1 ns, as the front-end runs do, carried `ff_wcs_rc` through (`short_runs` 0) and left tt, slow and fast within one bisection step of their figures, but one run at `ff_hot_high` then stopped at 1.01 ns, on the first clock edge. That change was reverted. The bench clock as a behavioural source with no corners, as in the lane's decks, then ran both `ff_wcs_rc` and `ff_hot_high` with `short_runs` 0 (ngspice on each crossing's deck, 2026-12-21). The sampler decides correctly in every run that finishes, so this is a stop of the simulation in the power-up, not a wrong decision. The bias cell that brought it out was taken out again. With the kept cell the bench ran clean at all five crossings (`python -m igura.crossed --bench sampler_tb`, 2026-12-21), so the bench is unchanged. The behavioural clock is the repair to take if the stop comes back.
