# Trim judge too slow for the word clock

`trim_judge` counted the ones of a 32-bit word, added them to its running count and compared the total with 3/4 and 1/4 of the bits judged, multiplied out from `TRIM_WORDS`, all in one clock. Before placement at slow the even judge's `lopsided` had -2.63 ns of setup slack and the error judge's -1.02 ns (OpenSTA on the flow's synthesis with a stand-in for `lms`, 2026-12-21).

## Fix

The ones of each word are counted into a register, and `trial` and `hold` are delayed by the same clock, so a judgement covers the same words as before and is reported one word clock later. The three thresholds are set when a trial starts and kept as the ones still missing to reach them, so the last word is compared with them directly. `TRIM_WORDS` is therefore taken once at the start of each trial, where it was read both at the start and at the end before. With the registers left alone the judge's outputs equal the old ones delayed by one clock (a random comparison over 200000 clocks at widths 8 and 32).

## Second split

With the pipelined LMS the trim judge's count became the logic's worst path. In the flow bench's run of 2026-12-21 on the RTL before this split (`--out build/flow_lmsp`, later stopped in finish), `even_vote.word_ones` had -0.48 ns at slow after the clock tree and -0.57 ns after global routing and its repair (`5_global_route.rpt`), both with the flow's estimated parasitics. The area mapping had made the count of 32 bits a chain of nine XNOR gates. The same routed design, extracted with OpenRCX in a scratch run, gave +0.29 ns on the same path, so the estimate was pessimistic, but the margin was the smallest of the logic.

The ones of each half word are now counted in one clock and added in the next, with `trial` and `hold` delayed by two clocks, so a judgement covers the same words and ends one clock later than before. The logic bench passed all 20 cases (`signoff sim signoff/lane.toml logic --out build/logic_lmsp2`, 2026-12-21).

## Narrower tallies

With the wider trims the logic changed in the LMS (the error trim's fine part and the common offset's scale), the trim search (a railed search keeps its end code) and the trim's base code. The flow bench on that RTL (`signoff sim signoff/lane.toml flow --out build/runs/flow_x4`, 2026-12-22) missed setup at slow by 0.018 ns, on `even_vote.word_ones[1]` to `even_vote.to_three_quarters[6]`, and its block DRC found one `M2.b` space of 0.205 um between two wire corners. The judge's three tallies were 17 bits wide, while a judgement counts at most 32 x 255 ones, so 14 bits with the sign hold every value a tally can take. The tallies now take that width from the word's width. The logic bench passed all 20 cases, and the flow bench (`--out build/runs/flow_x4b`) met all four rows with 0.168 ns of setup slack at slow and no DRC item. The corner spacing was not seen again, but nothing in the flow prevents it.
