# tuning_worth, attempt 3

## Idea

Attempt 2 lost at slow because a CTLE held at typical RC has less boost there than the drawn one. A larger capacitor, held at typical RC by the same code, would give every corner the slow corner's boost, with the tail target moved out to match.

## Study

The study bench `target` sweeps a 236 fF CTLE (12.5 um square) as drawn and held at typical RC (run on the 450 ps cells, schematic, 2026-12-21). Its best time constant at tt is 650 to 750 ps. At a target of 650 ps, judged on the whole code as in attempt 2:

| Corner | Both tuned (mV) | Both at 1000 (mV) | Worth (mV) |
|---|---|---|---|
| tt | 168.1 | 168.1 | 0 |
| slow | 149.4 | 152.5 (769 ps) | -3.1 |
| fast | 184.1 | 173.9 (548 ps) | +10.2 |

The same CTLE as drawn, with only the filter tuned to 650 ps, gives 151.4 against 152.5 mV at slow (-1.1 mV) and 172.4 against 173.9 mV at fast (-1.5 mV).

## Outcome

Not built. Every split swept leaves the slow corner better off at the fixed code, by 1 to 6 mV, because the slow corner's passives drift towards more boost and a longer tail, which its slow HBTs want. No single target removes that, since the row compares against a code that drifts the helpful way.

## Remedy

A CTLE whose boost is trained from the error stream, as the adaptive equalizer with modified sign LMS in "Design of 10Gbps CMOS Receiver Circuits for Fiber-Optic Communication" (section II.3) trains its taps, would give the slow corner its boost by training. The filter and the CTLE's zero could then both be tuned to fixed targets. That is a redesigned CTLE and a new loop in the logic, so the row stays pending with its figure, not out of reach.
