# tuning_worth, attempt 1

## Starting point

With the filter tuned to 250 ps, the model bench gave a tuning worth of 0 at tt (tuned code 1000), -5.32 mV at slow and +4.65 mV at fast (`signoff sim signoff/lane.toml model --corner CORNER`, schematic, 2026-12-21). The target was shorter than the tail that the CTLE leaves.

## Change

The target was set from the cursors after the CTLE at tt. The study bench `target` puts the model's eye at tt within 0.6 mV of its peak from 450 to 600 ps (doc/equalisation.md), and `tau_tail` became 450 ps, the short end of that plateau, where the study's losses at slow and fast against the fixed code were smallest together. Both banks were resized with their ratios kept, and the replica switch, the integrating capacitor and the ladder reference of `rc_tune` followed (lane notes, tail time-constant tuning).

## Result

The study, run on the 450 ps cells at each corner, gives the eye at 450 ps and at the fixed code's time constant (1.18 and 0.84 times the target at slow and fast):

| Corner | Tuned, 450 ps (mV) | Fixed code (mV) | Worth (mV) |
|---|---|---|---|
| tt | 158.8 | 158.8 | 0 |
| slow | 146.2 | 148.4 at 533 ps | -2.2 |
| fast | 161.9 | 161.0 at 379 ps | +0.9 |

The lane bench, with the tap simulated at both codes, gave in the CI run of 2026-12-21:

| Corner | Tuned (mV) | Fixed code 1000 (mV) | Worth (mV) |
|---|---|---|---|
| tt | 158.8 | 158.8 | 0 |
| slow | 145.8 | 148.4 | -2.67 |
| fast | 162.2 | 161.3 | +0.84 |

The model eye at the tuned code rose by 15 mV at tt and fast and by 14 mV at slow against the 250 ps cells (143.7, 131.4 and 147.0 mV). The worth at slow stays negative, because the best time constant at slow (700 ps) lies past the fixed code's.
