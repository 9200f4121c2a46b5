# PRBS checker too slow for the word clock

The checker predicted a 128-bit word, compared it with the data, counted the mismatches, judged the lock and added the count to its 16-bit counter in one word clock. The prediction was built from 6-bit blocks chained one after another (22 blocks for PRBS7), and the ones count of 128 bits fed the saturating add. Before placement, with a stand-in for `lms`, the worst setup slack at slow was -6.08 ns at `prbs7.errors[14]` and -5.25 ns at `prbs31.errors[15]` (OpenSTA on the flow's own synthesis, build/quick, 2026-12-21).

## Fix

Each bit of the prediction is now the XOR of a fixed set of seed bits, with the masks computed at elaboration (at most 7 bits for PRBS7, 5 for PRBS31). The mismatches are counted in groups of 8 bits in the clock the word is taken and summed over the next two clocks. The lock is updated in the fourth clock, and the count is added and saturated over the fourth and fifth. A word comes every second clock, so the prediction of a word can't wait for the lock of the word before it. It is loaded from the lock already held or won, and an unlocked word is judged on whether its bits follow the recurrence from the received bits before it, which needs no prediction. The lock therefore lags the old checker by three word clocks and the count by four, and both are otherwise unchanged, which a random comparison against the old RTL over 20000 words, with bursts of bad words and gaps between words, confirmed (no difference in count or lock).

The counts and sums are balanced trees of adders (`tree_sum`). The ones count was written as `$countones` in a loop of nonblocking assignments first, which Icarus 13 miscounted. The saturating add takes its carry from the sum itself, not from a second adder, and it is registered before the saturation because after the clock tree the add alone left -0.23 ns at slow (`prbs7.errors[1]`).

With the pipelined LMS the flow's repair after global routing ended at -0.50 ns at slow on `prbs31.raised[15]`, the 17-bit sum of the count and a word's mismatches (flow bench run of 2026-12-21 on the RTL before this change, estimated parasitics). The sum is now split: the low byte and its carry are registered in the clock after the word is judged, and the carry goes into the high byte, with the saturation, in the next. The count only changes in that second clock and words are two clocks apart, so it is the same in both, and the count and its timing are unchanged (`tests/test_prbs_checker.py`, which covers the saturation, passed).

The flow bench's next run (`--out build/flow_lmsp`, 2026-12-21, with that change and the trim judge's) then missed setup by 0.13 ns at slow on one endpoint only, `prbs7.counted_clean`: the recurrence check of all 128 bits reduced to one flag in the clock the word is taken, from a `host_word` flop with a fanout of five (0.77 ns from clock to output). The check is now reduced to one flag a group of 8 bits in that clock, and the 16 flags are combined in the next. The word after is taken two clocks later, so its prediction still sees the flag, and the lock decision takes the combined flag at the same clock as before.
