# Offset bench: latch offsets that the gain-stage thresholds leave out

The `offset` bench finds each trim from the slicer's threshold at its gain stage (`ap`, `an`), read with the clock held. The clocked run at the codes found holds the summer output 4 mV below and above each of those thresholds and reads the decisions at the `sel_mux` outputs and at the error sampler. On seeds 1 and 3 of the 20 at tt, 8 of the 40 decisions judged on those two seeds went against the input:

- Seed 1: `op` and `om` decided 0 with the summer output above their thresholds, and `em` decided 1 with it below its own, every time by 3.2 mV or more.
- Seed 3: `om` decided 0 with the summer output 3.4 mV or more above its threshold. Its master latch's output at the decision edge crossed zero 7.5 mV above the gain stage's threshold.

Seeds 2 and 4 gave no wrong decision.

Cause: the master latch has an offset of its own, and the sampling adds effects that a held clock does not show. Referred to the summer output they reach several millivolts. On seed 1 the master's output just ahead of the edge already had the input's sign for all three, so part of their offset arises during regeneration. The static reading sees none of this, so the trims found from it leave it in. In the lane the logic's search takes its decisions through the same latches and muxes, so it would cancel these offsets along with the rest.

Fix: the untrimmed run now measures, on every seed, where each slicer's decisions turn. After its sweeps a servo nulls each gain stage with a bench current into that slicer's threshold nodes, the clock starts, and a successive approximation moves the same current by the slicer's own decisions at its slave. The difference of the two currents, through the trim DAC's measured threshold per ampere, is the latches' offset (`latch_mv`). The search in Icarus decides on the gain-stage table plus that offset, the residuals after trim add it too, and the holds of `mux_decisions` are placed around the thresholds as the decisions see them (lane notes, offset bench).

Result: in `signoff sim -j 3 signoff/lane.toml offset --corner tt --samples 20` (schematic, 2026-12-21) all 80 judged decisions of seeds 1 to 4 followed the input, with the summer output at least 2.87 mV past each threshold. The latch offsets of the 100 slicers lie between -6.10 and +6.03 mV (`om` on seed 3 at +6.03 mV), and the worst residual after trim as the decisions see it is 3.01 mV against the limit of 8 mV. The bench's CPU rose from 1164 s to 1670 s for the 20 seeds in the same conditions.

The measurement has two known limits. The latches' memory of their last decision spreads each threshold over a band, so the search's result lies somewhere in it. The odd masters hold one state through the static part, and on seed 1 a run with the clock held the other way moved the latch offsets by up to 1.43 mV (`op`).

## Settling before the clock

The first version of the clocked run took its bias lines from an operating point, ramped the supplies in 0.3 ns and started the clock at once. With mismatch the quiet summer output then still moved by several millivolts (on seed 1, -6 mV at 2 ns and -10 mV at 5 ns, settled after about 50 ns), and the holds missed their aim by more than 2 mV. The bias operating point also failed on seed 4 with a singular matrix at the pad's termination. The run then ramped up from zero and settled for 100 ns with the clock held, as the static runs do. The holds now follow the sweeps of the run after trim, which starts the same way, and begin 150 ns after the injection has returned to zero.
