# sampler_tb: failed sub-runs counted as decisions

At ff with 100 C and 2.625 V, and at ff MOS with wcs passives, 7 and 9 of the bench's 75 or so transient sub-runs did not find their operating point. Each sub-run took its operating point at the test level, and its threshold search then read the decision left by the run before, so the bench printed thresholds and passed.

## Cause

- Every sub-run started from an operating point of four samplers with their latches, which has more than one answer and failed at the hot fast crossings.
- The control loop kept the previous run's plot as the current one, so a run that never started left old vectors for `meas` to read.

## Fix

- Thresholds and DAC gains come from DC sweeps of the differential input at codes 0, 32 and 63. A sweep that loses its operating point stops the deck with an error.
- The only transients left (decision memory, clock to Q and current) start as the lane does: supplies from zero in 0.3 ns, bias lines at their operating point by `.ic`, no operating point of the latches. The decision is read 2.5 ns after power-up. At tt vbn is within 1% by then. At the slow corner it is still about 3% low, which shifts both samplers of the pair alike, so it cancels in the decision memory but not in the two thresholds printed with it.
- Each run's values are carried out by variables and its plot is destroyed before the next run, so a run that leaves no plot leaves nothing to read. A run that ends before its stop time is counted in `short_runs`, which has a row of its own at zero.

Three more failures were met on the way:

- A `.nodeset` on each slave, meant for the DC operating point, is also applied by ngspice to a `uic` transient, which then stopped at its first time point. The nodesets were dropped.
- At the hot corners the sweep at code 63 lost its operating point at its first point, -0.3 V, where the whole DAC current and the whole pair current fall on one load and saturate its pair. Each sweep now starts at the end where the input works against the DAC.
- At the slow corner a transient stopped under the trapezoidal rule, which rings on a latch's clock pair while the bias lines settle, as in the lane. The transients use gear.

## Runs
