# LMS: the parallel vote's paths after its sums were pipelined

The parallel vote formed a 16-tap signed sum for each of the eight slots, its sign, both vote counts and the dwell's level step in one clock, about 20 ns at slow (`doc/flow.md`). With the sums split over four clocks (`rtl/lms_vote.sv`) we timed the flow's own synthesis of the logic before placement, OpenSTA with the slow library and `flow/igura_logic.sdc`, on 2026-12-21. Four paths still missed the 4 ns word clock:

| Path | Slack at slow (ns) |
|---|---|
| tap weight index through the 8 by 8 multiply to the next weight (`weight[127]`) | -1.29 |
| `level_sum` plus the last vote, its sign and the level step (`level10[6]`) | -0.22 to -0.34 |
| level difference, the average's difference and its sum (`common[13]`) | -0.48 |
| the eight slots' tail votes counted and subtracted (`tail_vote`) | -0.14 |

## Fix

- The weights are formed one multiplier bit a clock by shift and add, which gives (w * TAIL_DECAY + 128) >> 8 exactly, and shifted into the tap registers. They are in place 136 clocks after a change of `TAIL_DECAY`.
- Each slot's four vote bits are registered, each half word's votes are counted in the next clock and the halves are added in the clock after. The vote pipeline is 6 clocks deep, and the dwell waits that much longer.
- The dwell's last vote goes into `level_sum`, and the class's level steps one clock later from the register. The class shown has already moved on, so `dlev` and the error trim are unchanged.
- The first tap's and the common offset's targets are registered, and `dwell_done` and the averages follow one clock later.

The same synthesis then met the word clock on every register path before placement, the worst being the trim judge's `even_vote.word_ones` at +0.21 ns and `first_tap` at +0.28 ns. The sequencer's dwell count (`control.dwells`), which was not changed, missed by 0.23 ns in the first of these syntheses and met by 0.51 ns in the last. The logic bench passed all 20 cases with the same trained codes as before (`signoff sim signoff/lane.toml logic --out build/logic_lmsp`, 2026-12-21).
