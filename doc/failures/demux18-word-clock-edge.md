# demux18 word register clock slow at the slow corner

At ss, 1.14 V and 100 C the local word clock of `demux18` fell in 288 ps, against about 100 ps on the shift clock. The word register must load inside a window of about ±200 ps between two shifts, so a third of that window went to the edge alone.

Cause: a single 1 by 2 um inverter drove the clocked gates of all eight word-register flops, 36 um in total.

Fix: with the static flops the word clock passes through four inverters. The last two are 3/6 um, the same as the last two of the shift clock, and each drives the eight flops of its register. `cmos_tb` prints both fall times (`word_clock_fall_ps`, `shift_clock_fall_ps`).

| Corner | `word_clock_fall_ps` | `shift_clock_fall_ps` |
|---|---|---|
| tt | 48.7 | 49.7 |
| slow | 66.7 | 68.2 |
| fast | 39.8 | 40.0 |
