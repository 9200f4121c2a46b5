# Wake: the starts stopped again on the new codes

After the logic's repairs the codes that the logic trains on the model moved by a code or two, and the wake bench's transistor run at tt no longer came through. In the CI run of 2026-12-21 its idle start stopped on a singular matrix and its active start at 4.3 ns. By hand (`signoff sim signoff/lane.toml wake --corner tt`) the idle start stopped at 0.26 ns and the active start at 0.9 ns. In a second run by hand with the same deck the idle start ran through under gear, but the bias cell's current still moved by 438 uA over the last 5 ns of idle, and the bench refused the trace. Slow ran through at 320 ns.

Kept: the bench now tries each start with gear, then with a tenth of the first step and half the largest, then with the trapezoidal rule. Open: the idle before the edge is too short for the bias cell at tt on these codes, so `wake_time` is back on the pending list.
