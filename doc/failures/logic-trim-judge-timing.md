# Trim judge too slow for the word clock

`trim_judge` counted the ones of a 32-bit word, added them to its running count and compared the total with 3/4 and 1/4 of the bits judged, multiplied out from `TRIM_WORDS`, all in one clock. Before placement at slow the even judge's `lopsided` had -2.63 ns of setup slack and the error judge's -1.02 ns (OpenSTA on the flow's synthesis with a stand-in for `lms`, 2026-12-21).

## Fix

The ones of each word are counted into a register, and `trial` and `hold` are delayed by the same clock, so a judgement covers the same words as before and is reported one word clock later. The three thresholds are set when a trial starts and kept as the ones still missing to reach them, so the last word is compared with them directly. `TRIM_WORDS` is therefore taken once at the start of each trial, where it was read both at the start and at the end before. With the registers left alone the judge's outputs equal the old ones delayed by one clock (a random comparison over 200000 clocks at widths 8 and 32).
