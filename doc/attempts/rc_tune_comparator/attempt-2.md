# rc_tune comparator, attempt 2

## Design

Attempt 1 showed that the offset at fast and 100 C came from the second pair's headroom. We moved its tail back to `nr` and made it 3 by 1 um, 1.5 times the line instead of 2, with the inverter after the mirror-loaded stage as it was. Nothing else in the cell changed, so the held levels are those of commit 383e618 and every device keeps its mismatch draw.

## Results

Scratch DC operating points of the comparator section without mismatch (2026-12-21) gave these stage gains and systematic offsets:

| Condition | Gains, first and second stage | Gains at commit 383e618 | Systematic offset |
|---|---|---|---|
| tt, 27 C, inputs at 1.0 V | 2.27, 3.84 | 2.27, 4.42 | -0.27 mV |
| fast, 100 C, inputs at 1.13 V | 1.92, 2.98 | 1.92, 1.22 | -2.04 mV |
| fast, 100 C, inputs at 1.12 V, sheet 1.96 | 2.40, 2.69 | 2.39, 0.51 | -1.50 mV |
| slow, 100 C, inputs at 0.75 V, sheet 0.40 | 1.22, 2.21 | 1.22, 2.65 | +0.39 mV |

At fast and 100 C with the inputs at 1.13 V, 160 mismatch copies (seed 1) gave 2.48 mV (sigma) and a mean of -1.93 mV, against 3.53 and -3.46 mV at commit 383e618. In the step transient of the failure note on the copied output stage, the decision after 70 mV to 1.5 mV past `p` took 11.42 and 12.02 ns at slow and 100 C and 9.60 and 10.40 ns at tt and 0 C, against 11.58 and 11.88 ns and 9.88 and 10.05 ns at commit 383e618.

`signoff sim -j 1 signoff/lane.toml tuning --corner C --at temp=0,100 --samples 4 --out build/tun2_C` (2026-12-21) gave:

| Corner | Found at | Code | Level | `tau_error_pct` | `flag_cases_failed` | Samples: `tau_error_pct` | Samples: flag cases failed |
|---|---|---|---|---|---|---|---|
| fast | 0 C | 1001 | 0.5933 | +9.51 | 0 | -5.38 to +10.38 | none |
| fast | 100 C | 1001 | 0.5840 | +7.72 | 0 | -6.51 to +9.27 | none |
| tt | 0 C | 1000 | 0.5015 | +7.90 | 0 | -6.19 to +8.79 | sample 4 |

Fast met every row, with sample 3's low flag at 100 C raised. At tt and 0 C sample 4 read its high flag case (level 0.9655, scale 0.49) below tap 16, with `p` 6.8 mV under the tap. Its output was at 0.23 of the supply and still rising at the end of the 12 ns window, where the cell of commit 383e618 had resolved it. The same sample put its corner level (0.5048) on code 0111. The run was stopped there, so tt at 100 C and slow were not completed.

## Outcome

Not kept, because it loses `tuning_flag_cases_samples` at tt, which CI runs. With the flag case's sheet at 0.49 the line's current is about twice its nominal, both pairs are further from weak inversion, and the lower second-stage drop left too little gain for that sample's offset in the window. The bench's decks of the four hardest flag cases of attempts 1 and 2, rerun with the comparator swapped, showed that a 3.5 by 1 um tail (1.75 times the line) raises sample 3's low flag at fast and 100 C, resolves tt sample 4's high flag within the window and raises the slow 0 C high flag, which led to attempt 3. Slow 100 C sample 4's high flag failed with every tail tried, and with the cell of commit 383e618.
