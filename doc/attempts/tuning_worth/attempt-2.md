# tuning_worth, attempt 2

## Idea

The best time constant moves more than the passives' RC from corner to corner (500 ps at tt, 700 ps at slow, 400 to 450 ps at fast), because the CTLE's zero is rppd and cap_cmim and follows the same RC. If the tuning code also set the CTLE's degeneration capacitor, the tail it leaves would not move with the corner and one target would fit everywhere.

## Study

The study bench `target` repeats its sweep with the CTLE's capacitor scaled by the corner's RC ratio (`tracked`), which is the CTLE a switched bank on the same code would give, less its switches' parasitics (run on the 450 ps cells, schematic, 2026-12-21). Its best time constant is 500 ps at tt, 500 to 550 ps at slow and 550 ps at fast.

With such a CTLE the worth has to be judged on the whole code, the CTLE and the filter held together at 1000 against both tuned. At a target of 500 ps:

| Corner | Both tuned (mV) | Both at 1000 (mV) | Worth (mV) |
|---|---|---|---|
| tt | 159.4 | 159.4 | 0 |
| slow | 143.1 | 149.0 (design CTLE, 592 ps) | -5.9 |
| fast | 174.0 | 161.9 (design CTLE, 421 ps) | +12.1 |

## Outcome

Not built. The tuned CTLE gives away the extra boost that the slow corner's larger RC gives the CTLE as drawn, and the slow HBTs want that boost, so the slow corner loses more than in attempt 1.
