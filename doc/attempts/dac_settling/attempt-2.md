# dac_settling, attempt 2

## Starting point

The waveforms of `dac_tb` at tt on attempt 1 showed that `vbn` did not creep up to its level. After the supply ramp the data-path line's pmos gate `pd` sat about 0.4 V low, so the twenty line pmos overdrove the line: `vbn` was 50 mV high at 1.5 ns and came down only as fast as `pd` recovered. `pd` carried 21 pmos gates and was held by one 100 uA diode, a time constant near 0.7 ns. The DAC outputs then followed `vbn` with their own 0.3 to 0.4 ns (`pr` and `nr`).

## Design

- `bias`: the data-path line runs at 6 mA, sixty units of diode and of pmos mirror, which gives it about 30 mS. The pmos diode is twelve units, fed by twelve units on `vrefg`, so the 72 pmos gates on `pd` are held by 1.2 mA. The mirror still takes one nmos and one pmos step from the reference, so the line's current does not change at any corner.
- `bias`: the data-path start-up senses the line with eight unit tails against 1.6 k (four against 5 k before) and drives a follower four times as wide, so the follower carries the line closer to its level before it hands over.
- `trim_dac`: the gate line's fingers are 0.25 by 0.5 um (0.5 by 1 um before) and the pmos mirror is 2 x 4 fingers of 5 by 0.2 um (2 x 8 fingers of 5 by 0.3 um). With `vbn` held ideal, the x8 output settles by 1.6 ns, against 3.4 ns before. Mismatch was not simulated: each finger has a quarter of the old area.

## Result

`signoff sim signoff/lane.toml dac_tb --corner C --out build/ds_dac_C`, schematic, 2026-12-20:

| Corner | `settle_ns` | `line_settle_ns` | `dnl_lsb` | full scale (uA) | before: `settle_ns`, `line_settle_ns`, `dnl_lsb`, full scale |
|---|---|---|---|---|---|
| tt | 4.53 | 4.22 | 0.021 | 97.5 | 6.54, 5.75, 0.019, 98.7 |
| slow | 2.96 | 2.48 | 0.025 | 83.5 | 7.32, 6.36, 0.022, 86.6 |
| fast | 2.74 | 2.47 | 0.018 | 116.0 | 6.36, 5.65, 0.017, 114.4 |

The unit tail current on `vbn` at the operating point of `dac_tb` is 105.28, 97.61 and 112.66 uA at tt, slow and fast, the same as before to within 0.01%.

Other benches on the same cells. The figures before at slow and fast for `bias_tb` are from ngspice on the deck that signoff wrote, with the previous bias cell in place.

| Testbench | Command | Figures |
|---|---|---|
| `bias_tb` | `signoff sim signoff/lane.toml bias_tb --corner tt` | `unit_ua` 97.07 (96.98 before), `unit_clk_ua` 96.99 (unchanged), `vbn_idle_v` 3.5 uV (0.97 mV before), `wake_ns` 5.16 (6.11), `i_bias_ma` 9.47 (3.95) |
| `bias_tb` | the same at slow | `unit_ua` 91.54 (91.58 before), `vbn_idle_v` 58 mV (71 mV), `wake_ns` 5.65 (6.97), `i_bias_ma` 8.99 (3.72) |
| `bias_tb` | the same at fast | `unit_ua` 101.99 (102.12 before), `vbn_idle_v` 0.19 uV (0.68 uV), `wake_ns` 4.69 (5.74), `i_bias_ma` 9.92 (4.15) |
| `ctle_tb` | `signoff sim signoff/lane.toml ctle_tb --corner slow` | `calzero_residual_mv` 0.131; the bench holds no bias cell, so it cannot move |
| `tuning` | `signoff sim signoff/lane.toml tuning --corner tt --at temp=0` | code 1000, level 0.5013, `tau_error_pct` +7.46, `flag_cases_failed` 0 (code 1000, level 0.5013 and +7.47 before) |

The bias cell draws 5.5 mA more from `vcc`, about 0.86 pJ/bit at 16 Gb/s. The lane's energy was 14.59 pJ/bit at tt against 16, and has not been run again. In idle the sense resistor (1.64 k at tt) takes about 1.5 mA through `XMsuoff`, against 0.5 mA through 5 k before.

## Variants

Each variant below was simulated with ngspice on the transient part of the `dac_tb` deck that signoff wrote for the corner, with the candidate cells in place of the cell file. They are not sign-off runs.

| Variant | tt | slow | fast | Why it was left |
|---|---|---|---|---|
| `pd` branch at four units, line at 2 mA, DAC as before | 4.99 | | | the line's own time constant, 0.7 ns, after the follower hands over at about 0.94 V |
| eight units on `vrefg`, line at 4 mA, start-up as in this design | | 3.76 | | the line's time constant |
| eight units on `vrefg`, line at 4 mA, start-up pulls `pd` down | | 4.36 | | the swing of `pd` throws charge through `XMsd` into `iref` |
| this design with 0.3 pF from `pd` to `vcc` | 4.71 | 6.03 | | `pd` starts high at slow and slews for nanoseconds |
| isolating stage: one unit on `vrefg`, a pmos diode and a 4-unit nmos diode drive the eight units that feed `pd`; start-up pulls `pd` down; line at 4 mA | 3.04 | 2.69 | 2.39 | two more mirror steps: the line's unit current moves by -4.3% at slow and +5.0% at fast |

The last variant meets the row at every corner. It was not kept, because every data-path tail current at slow and fast would move by 4 to 5%: each nmos or pmos step adds the error of its unequal drain voltages, and the sign of that error follows the corner.

## Lane and offset on this design

The two benches that the line current and the DAC's fingers bear on were run on this design, with the logic and benches of the same day (schematic, 2026-12-20):

| Bench | Command | This design | Without it |
|---|---|---|---|
| lane | `signoff sim signoff/lane.toml lane --corner tt` | 0 errors of 164, summer eye 174.9 mV, energy 15.54 pJ/bit | 0 errors of 164, summer eye 179.0 mV, energy 14.57 pJ/bit |
| offset | `signoff sim signoff/lane.toml offset --corner tt`, 20 seeds | `trimmed_mv` worst 4.20 | `trimmed_mv` worst 2.84 |

## Outcome

Met at slow and fast, missed at tt by 1.0 ns (`doc/failures/bias-reference-kick.md`), and not kept. The design spends 0.97 pJ/bit of the 16 pJ/bit at tt, leaving 3% of margin on the energy row, and the quartered DAC fingers take the worst trimmed offset from 2.84 to 4.20 mV, to shorten a settling that matters only in the first nanoseconds after power-up. The wake row allows 500 ns. The cells stay as they were after attempt 1.

At tt the start leaves `pd` 0.33 V low and the reference node 0.28 V high at the end of the supply ramp, and the two recover together with a time constant near 0.45 ns. A next attempt needs a way to charge the gates of `XMsd` that neither draws on `iref` nor adds a mirror step to the line's current, at no more line current than now. Cascodes on `XMref`, `XMsc` and `XMsd` keep the mirror exact, but with an ideal gate bias they only halved the kick.
