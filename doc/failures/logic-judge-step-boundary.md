# Judge strobe taken across a calibration time-out

The two data-phase judges are shared by the +h1 and -h1 samplers. When a step timed out during a judgement, the judge could give its strobe on the clock the next step's search started, and that search took it as the first bit of the new sampler, decided by the previous sampler under the previous `sel_force`. In `next_step_judges_only_its_own_bits` on the old RTL (2026-12-21), with CAL_TIMEOUT at 18, the first even and odd judgements of the -h1 step counted bits of four clocks decided with `sel_force` at 01.

## Fix

A calibration step starts its searches only after `TRIM_SETTLE` + 3 word clocks, the time for its `sel_force` and codes to reach the word register, and the judges are held cleared until then. The case passes on the new RTL for time-outs one, two and three clocks before the strobe.
