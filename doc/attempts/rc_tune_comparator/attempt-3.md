# rc_tune comparator, attempt 3

## Design

The second pair's tail is 3.5 by 1 um on `nr`, 1.75 times the line (2 at commit 383e618, 1.5 in attempt 2). This is the only change to the cell, so the held levels are those of commit 383e618 and every device keeps its mismatch draw. Before the run, the bench's decks of the hardest flag cases of attempts 1 and 2 were rerun with this comparator swapped in: it raised fast 100 C sample 3's low flag, tt 0 C sample 4's high flag and the slow 0 C plain high flag, and missed slow 100 C sample 4's high flag, as every cell tried did.

## Results

`signoff sim -j 1 signoff/lane.toml tuning --corner C --at temp=0,100 --samples 4 --out build/tun3_C`, 2026-12-21, with the summer and the tail filter drawn (built by `make layout`) and `bias` and `rc_tune` on the schematic. The sample columns give the range over samples 1 to 4.

| Corner | Found at | Code | Level | `tau_error_pct` | `flag_cases_failed` | Samples: held level | Samples: corner codes | Samples: `tau_error_pct` | Samples: flag cases failed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 1000 | 0.5014 | +7.90 | 0 | 0.4893 to 0.5048 | 1000, 1000, 1000, 0111 | -6.19 to +8.78 | none |
| tt | 100 C | 1000 | 0.4944 | +6.50 | 0 | 0.4826 to 0.4976 | 0111, 1000, 1000, 0111 | -6.19 to +8.02 | none |
| fast | 0 C | 1001 | 0.5933 | +9.51 | 0 | 0.5792 to 0.5976 | 1001, 1010, 1001, 1001 | -5.38 to +10.38 | none |
| fast | 100 C | 1001 | 0.5840 | +8.36 | 0 | 0.5702 to 0.5880 | 1001, 1001, 1001, 1001 | -6.51 to +9.26 | none |
| slow | 0 C | 0101 | 0.4289 | +8.35 | 0 | 0.4183 to 0.4315 | 0100, 0101, 0100, 0100 | -3.67 to +9.31 | none |
| slow | 100 C | 0100 | 0.4230 | +6.98 | 0 | 0.4126 to 0.4254 | 0100, 0100, 0100, 0100 | -4.92 to +8.53 | sample 4 |

Every row is met at every corner and temperature except `tuning_flag_cases_samples` at slow and 100 C, where sample 4 read its high flag case (level 0.9742, scale 0.40) below tap 16, as it did at commit 383e618. Sample 3's low flag at fast and 100 C, missed at commit 383e618, is raised. The codes and levels of the plain runs are those of commit 383e618 on the same configuration, and the worst `tau_error_pct` moved by under 0.6 points, because only decisions close to a threshold can change. `rctune_tb` (`signoff sim -j 1 signoff/lane.toml rctune_tb --corner tt,slow,fast --at temp=0,100 --out build/tb3`) gave levels of 0.5015 and 0.4944 at tt, 0.4289 and 0.4230 at slow and 0.5933 and 0.5839 at fast (0 and 100 C), every decision as the level table gives, and 154.6, 149.4, 140.2, 133.4, 168.5 and 162.0 uA of supply current.

The scratch decks of `doc/lane.md` (160 copies, seed 1, corner models, 2026-12-21) gave these random offsets, each with the same decks on the cell of commit 383e618:

| Condition | Sigma, mean | At commit 383e618 | Stage gains | At commit 383e618 | Combined with the amplifier, 3 sigma of tau |
|---|---|---|---|---|---|
| tt, 27 C, inputs at 1.0 V | 2.17 mV, -0.03 mV | 2.16 mV, -0.02 mV | 2.27, 4.22 | 2.27, 4.42 | 3.4% (3.4% before) |
| slow, 100 C, inputs at 1.0 V | 2.52 mV, +0.23 mV | 2.51 mV, +0.20 mV | 1.77, 3.34 | 1.77, 3.44 | 4.6% (4.6% before) |
| fast, 100 C, inputs at 1.13 V | 2.68 mV, -2.03 mV | 3.53 mV, -3.46 mV | 1.92, 2.24 | 1.92, 1.22 | 3.4% (4.3% before) |

With the sheet 1.96 times the corner's at fast and 100 C (inputs at 1.12 V) the second stage's gain is 1.28 against 0.51 before, and the systematic offset -2.7 mV against -6.5 mV. With the sheet at 0.40 at slow and 100 C (inputs at 0.75 V) the gains are 1.22 and 2.45, against 1.22 and 2.65. The step transient gives 11.5 and 12.0 ns at slow and 100 C and 9.8 and 10.3 ns at tt and 0 C, up and down, against 11.6 and 11.9 ns and 9.9 and 10.1 ns before.

The slow figure of 4.6% is over 4% with this cell and the one before it. The earlier sweeps of `doc/lane.md`, at 27 C with typical resistors, had put it at 4.0%. It is on the pending list as `rc_tune-offset-slow-hot`.

## Outcome

Kept. The combined random offset at fast and 100 C, near the low flag's tap, is 3.4% of tau at 3 sigma against the 4% that `rc_tune-offset-fast-hot` asked for, so that row is closed. `rc_tune-low-flag-fast` is narrowed to the one case left at slow and 100 C (`rc_tune-high-flag-slow`). There the first stage, still on `nr`, runs at 2.5 times its current with the sheet at 0.40 and has a gain of 1.2, and a tail choice for the second stage cannot make up for it.
