# rc_tune comparator, attempt 1

## Starting point

At commit 383e618 the comparator's first two pairs take their tails from `nr` (an rppd resistor into an nmos diode), and the third, mirror-loaded pair from `nb`. Two rows were pending:

- `rc_tune-offset-fast-hot`: a random offset of 3.5 mV (sigma) at fast and 100 C with the inputs at 1.13 V, near the low flag's tap, which with the amplifier is 4.4% of tau at 3 sigma against 4%;
- `rc_tune-low-flag-fast`: `tuning_flag_cases_samples` missed the low flag of sample 3 at fast and 100 C and the high flag of sample 4 at slow and 100 C.

The scratch decks below (see the method in `doc/lane.md`) put the fast and 100 C offset on the second and third stages. At balance the second pair's loads dropped 0.37 V, its drains sat 0.075 V above its sources and its gain was 1.2, against 4.4 at tt and 27 C. The inverter after the mirror-loaded stage then needed that stage's output to move 0.1 V from its balanced level, which gave a systematic offset of -3.5 mV (mean of 160 copies), and the third stage's random offset was divided by 2.3 instead of 10.

## Changes

- The second pair's tail was moved to a beta multiplier (`ng`) of an 8 by 1 um diode, a 4 by (8 by 1 um) device on a 26 k rppd resistor and a 4 by 2 um pmos mirror, with a start-up on `pb`. Its gm is then a fixed multiple of 1/R, so the second stage's gain is a ratio of rppd values. The tail is 12 by 1 um, 6.4 uA at tt. The first pair stayed on `nr`, because on the beta multiplier its fully switched drop rose to 0.33 V at fast and 100 C, deep enough to put the device on `p` into triode, and the held level was calibrated with the pair on `nr`.
- The inverter after the mirror-loaded stage was first replaced by a copy of the mirror's pmos on half the tail from `nb`, which removes the systematic offset, and then put back (failure note rc_tune-comparator-copied-output).
- The start-up's sense device was widened after it held the line at a current of its own (failure note rc_tune-gm-line).

## Results

Scratch DC sweeps of the comparator section, 160 copies, seed 1, 2026-12-21:

| Condition | Before: sigma, mean | Attempt 1: sigma, mean | Stage gains before | Stage gains, attempt 1 |
|---|---|---|---|---|
| tt, 27 C, inputs at 1.0 V | 2.16 mV, 0.0 mV | not run | 2.27, 4.42 | 2.27, 3.36 |
| fast, 100 C, inputs at 1.13 V | 3.53 mV, -3.46 mV | 2.29 mV, -2.57 mV | 1.92, 1.22 | 1.92, 3.03 |

The cell was run in `signoff sim -j 1 signoff/lane.toml tuning --corner C --at temp=0,100 --samples 4 --out build/tunS_C` (schematic summer and filter as the lane configuration gives them, 2026-12-21) at fast and at slow:

| Corner | Found at | Code | Level | `tau_error_pct` | `flag_cases_failed` | Samples: `tau_error_pct` | Samples: flag cases failed |
|---|---|---|---|---|---|---|---|
| fast | 0 C | 1010 | 0.5933 | +9.51 | 0 | -5.38 to +10.38 | none |
| fast | 100 C | 1001 | 0.5840 | +8.36 | 0 | -6.51 to +9.27 | none |
| slow | 0 C | 0101 | 0.4290 | +8.36 | 1 | -4.08 to +9.32 | samples 1 and 4 |
| slow | 100 C | 0100 | 0.4231 | +7.00 | 0 | -5.33 to +8.55 | sample 4 |

At fast every flag case was raised, including sample 3's low flag at 100 C. At slow the high flag case (level 0.975, scale 0.40) was read below tap 16 in the plain run at 0 C, and in samples 1 and 4. The tap 16 decision is the first after the integration. In the plain run's replica deck, rerun with the comparator's nodes saved, `ng` was still rising at the end of that window (0.200 V at 40 ns, 0.246 V at the end of the integration and 0.276 V at 76 ns), so the second stage ran on a fraction of its current.

## Outcome

Not kept. The beta multiplier held the second stage's gain, but it settles too slowly after power-up for a search that starts 12 ns after it, and it lost the plain row `tuning_flag_cases` at slow. The tt run was stopped. The finding that carried over is that the fast and 100 C offset comes from the second pair's headroom and not from the first pair.
