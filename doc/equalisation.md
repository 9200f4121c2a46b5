# Equalisation between the CTLE and the tail tap

The CTLE is one emitter-degenerated pair whose capacitor sets the boost, and the IIR tap cancels what is left of the channel's long dielectric tail. Less boost leaves more tail for the tap, which is where the tuned time constant earns its keep, but it also lowers h0. The pre-cursor is the part that no tap reaches.

We weighed the split with the model at tt. The study bench `split` (`signoff sim signoff/studies/studies.toml split --corner tt`, schematic, 2026-12-20) simulates the summer pulse with three sizes of the CTLE's degeneration capacitor, takes the tap pulse and the tap delay once at the design's value, and gives the model's eye at a 1e-12 estimate with 1 mV rms noise and 0.02 UI rms jitter.

| CTLE capacitor | h0 (mV) | Pre-cursor (mV) | Eye, tap off (mV) | Eye, tap trained (mV) | Tail code |
|---|---|---|---|---|---|
| 200 fF (design) | 108.5 | 9.7 | 105.7 | 144.4 | 18 |
| 120 fF | 91.3 | 8.7 | 51.7 | 125.4 | 24 |
| 75 fF | 79.6 | 7.8 | 19.4 | 105.4 | 29 |

- Less boost makes the tap worth more (39, 74 and 86 mV), but the eye with the tap trained still shrinks, because h0 falls by 27% while the pre-cursor falls by only 20%.
- We keep the CTLE at 200 fF. The tap then cancels the slow part of the tail, a few mV from h3 on that decays over about 20 UI, and is worth 39 mV of eye at tt.
- The same model bench prints, at every corner, the eye with the tap off, at the fixed code 1000 and at the tuned code (`eye_tap_off_mv`, `eye_fixed_rc_mv`, `eye_tuned_rc_mv`).

A lane run at the slow corner with the tail code the logic found set to 0 (`signoff sim signoff/studies/studies.toml lane_tap_off --corner slow`) compares the transistors with the tap off. The two runs below were recorded with commit f5924de of 2026-12-20, when every block was schematic, the tail filter tuned to the earlier 250 ps target, and 334 bits simulated a run of which 254 were compared. There the tap was worth about 5 mV of the transistors' summer eye, and 12 mV of the model's eye at 1e-12 (115.6 against 127.9 mV). The transistor run with the tap off was not repeated on today's cells. The model's worth of the tap at slow is now 30.97 mV (`tail_tap_worth`, lane bench, CI run of 2026-12-23 on 5aa5b19, extracted summer and filter on the 450 ps target).

| Run (recorded with f5924de, 2026-12-20, schematic, 250 ps target) | Bit errors | Summer eye (mV) |
|---|---|---|
| lane at slow, tail set to 0 (`lane_tap_off` study) | 0 of 254 | 160.7 |
| lane at slow, tail as trained (CI run of that revision) | 0 of 254 | 165.9 |

Before this study the pulse baseline was taken as a median before the bit. The summer is still settling from the supply ramp when the bit arrives, so that hid about 1 mV in every later cursor and the tail looked nearly gone (trained tail code 6 at tt). The benches now cancel the drift point by point with a one and a zero out of idle.

## The tuned target

The tail filter was first tuned to 250 ps. At slow the model's eye was 136.7 mV with the filter left at code 1000 and 131.4 mV at the tuned code 0100 (model bench, CI run of 2026-12-21 on the 250 ps cells), because the summer's tail after the CTLE decays much more slowly than 250 ps. A log-linear fit of the cursors h3 to h16 at tt gives 445 ps (`design_tail_fit_ps` of the study below), and the tail is no single exponential: the ratio of neighbouring cursors rises from 0.83 at h5 to 0.94 at h20.

The study bench `target` (`signoff sim signoff/studies/studies.toml target --corner CORNER`) sets the target by the eye instead. It simulates the summer pulse and the tap pulse at code 1000, stretches the tap record in time to each time constant of a sweep (its height falls by the same ratio, because the filter's resistor alone sets the area of its pulse), and gives the model's eye at the best codes, at a 1e-12 estimate with 1 mV rms noise and 0.02 UI rms jitter. The table is its run on the 450 ps cells at each corner (schematic, 2026-12-21). The time constants are those of the filter in the lane, at the corner's own passives. A stretched record is an estimate, so the rows themselves are read from the lane and model benches, which simulate the tap at the tuned code and at 1000.

| Time constant (ps) | 250 | 350 | 400 | 450 | 500 | 550 | 600 | 700 | 800 |
|---|---|---|---|---|---|---|---|---|---|
| tt (mV) | 144.3 | 154.1 | 157.2 | 158.8 | 159.4 | 159.3 | 159.1 | 157.8 | 154.7 |
| slow (mV) | 133.1 | 141.0 | 144.0 | 146.2 | 147.8 | 148.7 | 149.1 | 149.7 | 149.4 |
| fast (mV) | 149.4 | 159.8 | 161.9 | 161.9 | 160.6 | 158.3 | 155.4 | 149.9 | 145.2 |

- At tt the eye is within 0.6 mV of its peak from 450 to 600 ps, and 15 mV above its value at 250 ps.
- The target is now 450 ps (`tau_tail` in `tail_filter.spice`), the short end of that plateau. The banks, the replica and the ladder were resized for it (lane notes, tail time-constant tuning).
- The best time constant moves with the corner, to 700 ps at slow and 400 to 450 ps at fast. It follows the passives' RC (1.18 at slow and 0.84 at fast against typical) and more.

## What the tuning is worth

The model prints the eye at the tuned code less the eye at the fixed code 1000 at every corner, and the project row `tuning_worth` holds it at 0 mV or more. At tt the tuned code is 1000, so the figure is 0. At slow the fixed code puts the filter at 1.18 times its target, 533 ps, which the sweep above prefers to 450 ps. In the CI run of 2026-12-21, with the tap simulated at both codes, the tuned code gives 145.8 mV against 148.4 mV at slow (−2.67 mV) and 162.2 against 161.3 mV at fast (+0.84 mV).

The reason is the CTLE. Its degeneration is rppd and cap_cmim, so its zero moves with the same RC as the filter, and so does the tail it leaves. The study repeats the sweep with the CTLE's capacitor scaled by the corner's RC ratio, as if the tuning code set it too:

| CTLE capacitor | Best time constant at tt, slow, fast (ps) | Eye at 450 ps, tt, slow, fast (mV) |
|---|---|---|
| 200 fF as drawn (design) | 500, 700, 400 to 450 | 158.8, 146.2, 161.9 |
| 200 fF at typical RC at every corner | 500, 500 to 550, 550 | 158.8, 142.5, 173.3 |

With the CTLE held at typical RC the best time constant is 500 to 550 ps at every corner, so a fixed target fits. The eye at slow then falls by 4 to 7 mV, however, because the slow HBTs want the extra boost that the slow corner's larger RC gives the CTLE as drawn. That boost comes from the corner's passives and not from the design, and the tuned filter gives it up.

A larger CTLE capacitor was swept as well, with the tap retargeted (same runs):

| CTLE capacitor | Eye at its best time constant, tt (mV) | Eye at that time constant, slow, fast (mV) |
|---|---|---|
| 200 fF (design), 450 ps | 158.8 | 146.2, 161.9 |
| 236 fF, 650 ps | 168.1 | 151.4, 172.4 |
| 275 fF, 750 ps | 172.2 | 152.0, 182.8 |

A larger capacitor with a longer target raises the eye by 5 to 21 mV at every corner, but the tail it leaves is longer still, the bank grows by 1.4 to 1.7 times, and the tuning worth at slow stays negative (doc/attempts/tuning_worth). We keep 200 fF and 450 ps in this revision. The eye at slow is nearly six times its row, and the split is best settled together with a CTLE whose boost is trained rather than set by the passives, which is the remedy named in `signoff/pending` for `tuning_worth`.
