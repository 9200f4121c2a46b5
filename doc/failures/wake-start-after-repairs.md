# Wake: the starts stopped again on the new codes

After the logic's repairs the codes that the logic trains on the model moved by a code or two, and the wake bench's transistor run at tt no longer came through. In the CI run of 2026-12-21 its idle start stopped on a singular matrix and its active start at 4.3 ns. By hand (`signoff sim signoff/lane.toml wake --corner tt`) the idle start stopped at 0.26 ns and the active start at 0.9 ns. In a second run by hand with the same deck the idle start ran through under the trapezoidal rule, but the bias cell's current still moved by 438 uA over the last 5 ns of idle, and the bench refused the trace. Slow ran through at 320 ns.

The codes that the logic trains with the host sending PRBS31 gave the same picture at tt (`--out build/wake_tt`, 2026-12-21). Under gear the idle start stopped at 0.26 ns in `xc_e.xq2`, and the trapezoidal run was refused with the same 438 uA.

## Cause

The 438 uA was not a slow settling. Over the last 5 ns of idle the bias cell's current alternated from one 0.2 ns step to the next between 1.643 mA and 2.080 mA, and the current of every other block alternated in the same way (each trim DAC by 0.39 mA, each h1 DAC by 0.77 mA). `vbnc` stayed within 0.2 mV. This is the trapezoidal rule's undamped ringing in the currents of stiff capacitive nodes, which the power-up excites and which long steps keep alive. The idle was in fact settled: the same deck integrated under gear after the power-up moved by at most a tenth of the bench's 0.2% bound (see below).

A first attempt to go on under gear used `stop when time = 5n`, the `tran` command, `option method=gear` and `resume`. The run kept the trapezoidal rule, because a run that the `tran` command starts keeps its options through a resume. With the deck's own `.tran` and the `run` command the change takes effect. A stiff RC run by hand showed both, and `tests/test_wake.py` keeps the second.

## Fix

The idle start is now tried under gear, then under gear with 4 ps steps through its first nanosecond, then under the trapezoidal rule up to 5 ns with gear from there, and last under gear with a tenth of the first step and half the largest. The active start, which always takes 4 ps steps up to 5 ns, is tried in the same ways if every idle try stops. A run that stops before 5 ns quits instead of being resumed, since a resume after a stopped run starts it again from zero. The log of every start that stopped is kept beside the run.

The first runs of the new bench, before the second idle try was added (`signoff sim signoff/lane.toml wake --corner CORNER`, 2026-12-21, PRBS31 codes), went as follows.

| Corner | Idle start | Active start | `wake_ns` |
|---|---|---|---|
| tt | gear stopped at 0.26 ns (`xc_e.xq2`), the trapezoidal rule with gear from 5 ns ran | not needed | 320 |
| slow | gear ran | not needed | 320 |
| fast | gear, the trapezoidal rule and gear with a tenth of the first step stopped at 0.24 to 0.27 ns (`xc_e.xq2`) | gear ran | 320 |

At tt the largest drift over the last 5 ns of idle was the bias cell's, 0.098 of the bound, and the largest over the end of the trace 0.010 of it. A longer idle before the edge was therefore not needed.

Decks written by the bench's own deck function and run by hand with ngspice gave the rest. The idle start at fast under gear with 4 ps steps through its first nanosecond ran through, and it gave the active start's settling times within 0.05 ns and its power within 0.07 mW, so that try was added. At tt the same try stopped at 0.85 ns (`xfilt.xq2`). The active start at tt stopped under gear at 0.9 ns and under the trapezoidal rule at 4.18 ns (`xfilt.xq2`), and ran under gear with a tenth of the first step. It gave the idle start's settling times within 0.03 ns and its power within 0.06 mW. At slow all three active tries stopped in the power-up, at 0.19 to 0.51 ns in `xfilt.xq2`, while the idle start ran there under gear. A 2 ns supply ramp with every node from ground carried the idle start at fast past its power-up only with a tenth of the first step, and that run stopped 0.1 ns after the `bias_en` edge.

## Still open

Every corner has a try that runs, but each corner has exactly one among the idle tries checked: at slow the second and third idle tries stopped at 0.25 ns (`xfilt.xq2`) and 0.22 ns (`xc_e.xq2`), at tt the fourth stopped 0.1 ns after the edge, and at fast the third and fourth stopped at 0.24 and 0.27 ns. Each stop in the power-up is an npn13G2 whose self-heating received a NaN, in `xc_e` or in the extracted tail filter. In `xc_e` it follows the supply's level rather than its slope: with the supplies ramped over the bench's 0.3 ns, and over 2 ns and 10 ns with every node from ground, the idle start at fast stopped at 91%, 85% and 69% of the ramp. A shunt of 1 Tohm on every node did not carry the second idle try through at tt or slow. A new set of codes can move these stops again. An operating point of the idle lane would avoid the power-up altogether, but it failed in gmin stepping, in source stepping and in ngspice's transient operating point, as the lane's did (`doc/failures/lane-operating-point.md`).
