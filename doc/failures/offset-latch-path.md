# Offset bench: latch offsets that the gain-stage thresholds leave out

The `offset` bench finds each trim from the slicer's threshold at its gain stage (`ap`, `an`), read with the clock held. The clocked run at the codes found holds the summer output 4 mV below and above each of those thresholds and reads the decisions at the `sel_mux` outputs and at the error sampler. On seeds 1 and 3 of the 20 at tt, 8 of the 40 decisions judged on those two seeds went against the input:

- Seed 1: `op` and `om` decided 0 with the summer output above their thresholds, and `em` decided 1 with it below its own, every time by 3.2 mV or more.
- Seed 3: `om` decided 0 with the summer output 3.4 mV or more above its threshold. Its master latch's output at the decision edge crossed zero 7.5 mV above the gain stage's threshold.

Seeds 2 and 4 gave no wrong decision.

Cause: the master latch has an offset of its own, and the sampling adds effects that a held clock does not show. Referred to the summer output they reach several millivolts. On seed 1 the master's output just ahead of the edge already had the input's sign for all three, so part of their offset arises during regeneration. The static reading sees none of this, so the trims found from it leave it in. In the lane the logic's search takes its decisions through the same latches and muxes, so it would cancel these offsets along with the rest.

Fix (open): the bench's search must decide from clocked decisions through the muxes, as the logic does, or read each threshold after the latches. Until then the row `mux_decisions` fails on seeds 1 and 3 and is listed in `signoff/pending`.

## Settling before the clock

The first version of the clocked run took its bias lines from an operating point, ramped the supplies in 0.3 ns and started the clock at once. With mismatch the quiet summer output then still moved by several millivolts (on seed 1, -6 mV at 2 ns and -10 mV at 5 ns, settled after about 50 ns), and the holds missed their aim by more than 2 mV. The bias operating point also failed on seed 4 with a singular matrix at the pad's termination. The run now ramps up from zero and settles for 100 ns with the clock held, as the static runs do.
