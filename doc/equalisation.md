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

A lane run at the slow corner with the tail code the logic found set to 0 (`signoff sim signoff/studies/studies.toml lane_tap_off --corner slow`) compares the transistors with the tap off. The tap is worth about 5 mV of the transistors' summer eye there, and 12 mV of the model's eye at 1e-12 (115.6 against 127.9 mV).

| Run | Bit errors | Summer eye (mV) |
|---|---|---|
| lane at slow, tail set to 0 (same day) | 0 of 254 | 160.7 |
| lane at slow, tail as trained (CI run of the same revision) | 0 of 254 | 165.9 |

Before this study the pulse baseline was taken as a median before the bit. The summer is still settling from the supply ramp when the bit arrives, so that hid about 1 mV in every later cursor and the tail looked nearly gone (trained tail code 6 at tt). The benches now cancel the drift point by point with a one and a zero out of idle.

## The tuned target

At slow the model's eye is 137.6 mV with the filter left at code 1000 and 132.3 mV at the tuned code 0100 (model bench, CI run of 2026-12-20). Tuning puts the time constant on its 250 ps target within 8.4%, but after the CTLE the channel's tail decays by about 0.85 to 0.88 a UI from h4 on, which is a time constant nearer 400 ps than 250 ps. Code 1000 at the slow corner's passives is about 20% slower than nominal and so nearer the tail. The target (`tau_tail` in `tail_filter.spice`) should be set again from the cursors after the CTLE, not from the channel alone; that is not done yet.

