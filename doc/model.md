# Lane model

The model predicts the summer output at each sampling instant from pulse responses that the block simulations give at the same corner. It has two uses. A bit-level lane (`igura.model.Lane`) runs the logic's testbench word by word with the logic's own codes. A statistical eye (`statistical_eye`) gives the eye at a 1e-12 estimate for the specification's model row, and a pattern eye (`pattern_eye`) gives the eye on the simulated PRBS7 for comparison with the transistors' summer eye, which must agree within 20%.

## Equations

The transmitter's symbols are a[n] = ±1. The pulse record is the summer's response to one bit out of idle. Idle is the middle of the swing, so that bit is one symbol high and the cursors of the ±1 response are the record's own samples, h[k] = p(t0 + kT). Flipping one bit in a stream moves the summer by 2h[k].

The decided data idles at 0, which is the symbol −1. A single decided bit is therefore a swing of two symbols, and the tap's cursors are half the tap record, g[k] = q(tz + kT)/2 for k ≥ 1, at tail code 63. The tap record carries the sign that the summer gives it (negative for a decided one in a working lane), so the model adds it.

The summer output for bit n is

    y[n] = sum_k h[k] a[n-k] + (tail/63) sum_{k>=1} g[k] d[n-k] + v_ctle

where d[n] = ±1 are the lane's own decisions and v_ctle is the CTLE offset at the summer. A data bit is 1 when y is above its sampler's threshold, and an error bit is 1 when y is above the error sampler's threshold.

| Sampler | Threshold |
|---|---|
| `ep`, `op` (+h1) | G_trim (trim − 31.5) + G_h1 (h1 − 31.5) + v_os |
| `em`, `om` (−h1) | G_trim (trim − 31.5) − G_h1 (h1 − 31.5) + v_os |
| `er` | G_dlev (dlev − 31.5) + G_etrim (trim_er − 31.5) + v_os |

Each phase passes on its +h1 sampler's decision when the other phase's last decided bit is 1 and its −h1 sampler's when it is 0. `sel_force` 01 forces the +h1 samplers and 10 the −h1 samplers. The even phase (`ep`, `em`, `er`) takes the bits of branches 0 to 3, and the words follow the lane notes' word format, with `err[k]` the error of `word[k]`.

With `cal_zero` asserted the summer output is zero, because the CTLE outputs are shorted, and only the sampler offsets, the trims and any noise act. A summer offset that calibration must see belongs in the sampler offsets. With `bias_en` low every data and error bit is 0.

## Inputs from the transistor runs

`Front` holds everything the model takes from one corner's runs.

| Field | Run | Meaning |
|---|---|---|
| `pulse`, `dt`, `ui` | summer pulse, tap off | differential summer output less its idle baseline, uniformly sampled |
| `peak` | same | index of cursor 0's sampling instant, the clock phase the lane uses |
| `tap` | tap pulse at tail code 63, line idle | dict of rc code to the summer output less its baseline |
| `tap_zero` | same | index of the sampling instant of the bit that launched the tap pulse, that is the measured rise of the decided data less the measured tap delay |
| `gains` | sampler and DAC benches | volts of threshold per code step for `data.trim`, `data.h1`, `error.trim`, `error.dlev`, measured at the corner |
| `offsets`, `ctle_offset` | offset bench, CTLE | input-referred sampler offsets and the CTLE offset at the summer, zero by default |
| `rc_ratio` | corner | RC of the run behind the tap records against nominal |

Every sample of the records counts as a cursor, so a baseline error over a long record adds to the ISI. The summer is still settling from the supply ramp when the pulse arrives, so a baseline taken as one level before the pulse leaves a slope in every later cursor. The benches therefore remove it point by point: the summer pulse is half the difference of a one and a zero out of idle, and the tap pulse is the tap run less the same deck with the feedback mux's inputs idle. The records should begin a few UI before the main cursor and end when the tail has decayed below 0.1 mV. The front-end runs hold the bench clock still until 1 ns, so the samplers' latches first switch once the supplies are up. Clocked during the supply ramp, the tap run's transient stopped at the slow corner (failure note tap-pulse-latch-power-up).

Only an rc code that was simulated has a tap. `tap_cursors`, the eyes and the bit-level lane raise `ModelError` when the tail code is above 0 at any other rc code. With the tail at 0 the rc code plays no part and needs no record. The model and lane benches simulate the tuned code and 1000, the two codes that their figures use. The logic's search on the model compares the held level of the transistor replica with ideal thresholds, so should it end on another code than the transistors' comparator did, the training fails instead of running on a stretched record. A lane whose RC differs from the run's (`rc_ratio`) still takes the record stretched in time after the pulse's onset by the ratio of the two and divided by it in amplitude, because the filter's resistor alone sets the pulse's area.

`Front.example()` gives a typical set (h0 110 mV, h1 49 mV, a 250 ps tail, a tap record at every rc code that cancels the tail near code 19 at 1000) for tests and for the logic's testbench. `save` and `load` write and read `.npz` or `.json`.

## Tap pulse

The tap runs drive the tail filter from `dfb_mux`, wired and clocked from the clock buffer's delayed copy `ckdp`, `ckdn` as in the lane deck. Each of its inputs is the output stage of the ten-unit `cml_latch` inside a `sel_mux`: the latch's 300 ohm rppd load to `vcc` on each side, its 6 fF of wire, and a 1 mA bench current switched between the two sides with 20 ps edges. The inputs therefore sit at L1 and follow the resistor corner as the latch does. The odd input is held low.

- In the launched run the even input is high for one clock period, placed half a UI ahead of a rising `ckdp` edge 3.5 ns or more into the run. The mux passes it for exactly the half period that `ckdp` is high, so the decided bit is one UI long and takes both edges from the clock.
- The idle run is the same deck with the even input held low.
- `tap_runs` fails when a `ckdp` edge that selects the even input lies within a quarter UI of one of that input's own edges. The runs below left 31 ps at tt and 26 ps at slow.

The tap pulse is the launched run less the idle one. Its zero is the rising crossing of dfp − dfn in the launched run, less the tap delay that `tap_delay` measures from the sampling edge to the same crossing on the lane's decision path. Only crossings where the idle run's dfp − dfn is low count, which leaves out the supply ramp. A launched run without exactly one rising and one falling crossing, between 0.5 and 1.5 UI apart, fails.

Until 2026-12-21 the tap runs drove dfp, dfn from a 50 ohm bench source of 0.3 V a side with 25 ps edges, rising at 3.5 ns, and the zero was that time less the tap delay. With the mux, dfp − dfn swings from −298 to +310 mV at tt and from −297 to +290 mV at slow, against ±300 mV from the source. Its 20 to 80% rise is 16 ps at tt and 22 ps at slow, and it crosses zero 5.3 ps (tt) and 6.7 ps (slow) after `ckdp` does. The table compares the two from `signoff sim signoff/lane.toml model --corner CORNER` on the schematic, on 2026-12-21, with the bench source (commit 78e2eaf) and with `dfb_mux`. The cursors are `Front.tap_cursors` at the corner's tuned rc code, in mV per ±1 decided symbol at tail code 63. The summer pulse, the tap delay (36.0 ps at tt, 41.8 ps at slow) and the tuned code were the same runs in both.

| Corner, rc | Feedback | g[1] | g[2] | g[3] | Sum of g | Tail code | `eye_mv` | `eye_tap_off_mv` | `eye_fixed_rc_mv` | `eye_tuned_rc_mv` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1000 | bench source | −9.79 | −24.98 | −19.19 | −116.19 | 17 | 143.68 | 105.11 | 143.68 | 143.68 |
| tt, 1000 | `dfb_mux` | −9.52 | −25.02 | −19.15 | −115.77 | 17 | 143.64 | 105.11 | 143.64 | 143.64 |
| slow, 0100 | bench source | −6.06 | −25.00 | −19.08 | −111.69 | 13 | 131.38 | 114.67 | 136.70 | 131.38 |
| slow, 0100 | `dfb_mux` | −6.04 | −25.16 | −18.99 | −111.41 | 13 | 131.26 | 114.67 | 136.59 | 131.26 |

No tap cursor moved by more than 0.28 mV (g[1] at tt), and no eye by more than 0.12 mV. The record now ends one cursor earlier (31 against 32), where the tail is under 0.05 mV. The bench source was therefore a close stand-in, and the model figures quoted before this change move by no more than these amounts.

The lane bench at tt with the mux (`signoff sim signoff/lane.toml lane --corner tt`, schematic, 2026-12-21) gave no bit errors in 164, a `model_error_pct` of 2.96 and a `summer_eye_mv` of 173.36. The logic trained the tail to code 17 on the new record, one above the last run with the bench source (the tt column of doc/ci-time.md), which gave 2.41% and 174.89 mV.

## Statistical eye

- Every cursor except h0 and h1 is a two-point distribution ±c[k]. They are convolved on a 50 µV grid, with each shift split between the two nearest bins.
- Gaussian noise, referred to the summer output, is convolved with the result.
- Sampling jitter is Gaussian. We evaluate the distribution at sampling offsets 0.5σ apart out to ±8σ and mix them with Gaussian weights. Jitter moves the sampling instant against the channel's pulse. The tap pulse leaves on the same clock, so it is held still.
- The eye is split by the previous decided bit. In each half the ones sit at h0 + s·h1 + v_ctle and the zeros at −h0 + s·h1 + v_ctle (s = ±1). The top edge is where a one falls below with probability `ber`, and the bottom edge is where a zero rises above with probability `ber`.
- `height_v` is the smaller opening of the two halves at the chosen instant. In a linear model the halves are mirror images, so their openings are equal. They differ in `margin_v`, which is twice the distance from each sampler's threshold to the nearer edge of its half, taken at its worst.
- `width_ui` is the span of phases, in 0.02 UI steps, over which both halves stay clear of their samplers' own thresholds, which do not move with the phase. This is the horizontal opening that the design review asks for in LR-7.
- Symbols are independent and equally likely, decisions are right, and the summer is linear in the symbols.

A rate from the model is an estimate. `Eye.label()` names the rate, the noise and the jitter that it assumes, and every figure quoted from the model carries it. The specification's row uses 1e-12 with 1 mV rms noise and 0.02 UI rms jitter, the defaults.

## Pattern eye

`summer_samples` gives y at each bit of a pattern that was sent, with the decisions taken as right and the pattern's ends held as the bench transmitter holds its first level. `pattern_eye` is the smaller of the two eyes split by the previous bit, as the lane bench measures it on the transistors, so the two can be compared on the same bits.

## Best codes and the tail tap's worth

`best_codes(front, rc_code)` chooses the codes that the logic's training should reach.

- The trims are those that offset calibration leaves, with h1 and dlev held at code 32.
- The tail code maximises the smaller opening (a scan in steps of 4, then the codes around the best).
- The h1 code maximises the margin at the samplers' thresholds.
- `codes.dlev` is the (1, 1) level h0 + h1 + v_ctle and `dlev10` the (1, 0) level h0 − h1 + v_ctle, which sign-sign LMS reaches on a symmetric distribution.

`method="pattern"` uses the PRBS7 pattern eye instead of the statistical one.

`tap_worth(front, tuned_rc)` gives the eye at the rate with the tail tap off (h1 still trained), trained at the fixed code 1000, and trained at the tuned code.

## Lane calls

| Call | Result |
|---|---|
| `Lane(front, rc_ratio=None, pattern="prbs7", seed=1, offsets=None, ctle_offset=0.0, noise_rms=0.0)` | `rc_ratio` defaults to the front's; `offsets` and `ctle_offset` add to the front's; `pattern` is `prbs7` (x^7 + x^6 + 1), `prbs31` (x^31 + x^28 + 1) or an array of bits repeated; `seed` is the PRBS start state and seeds the noise |
| `step(codes)` | the next word (64 values of 0 or 1) and its 8 error bits; `pack` turns either into an integer |
| `expected` | the last word as sent, before any injected error |
| `inject(count)` | flips the next `count` bits sent, so a checker against the pattern counts exactly `count` errors |
| `rc_cmp(tap)` | 1 when the held level 0.5/rc_ratio is above ladder tap `tap`, numbered as on the replica's ladder: tap 0 is the 0.315 flag, tap k the threshold between codes k − 1 and k, tap 16 the 0.95 flag |

The lane runs about 5,000 words a CPU second. A word's decisions are found by starting from the bits sent and repeating until no decision changes. Each pass fixes at least one more bit, so the result is exactly the bit-serial one.

## Model bench figures

The model bench trains the logic on the model exactly as the lane bench does (`train.train`, seed 1, RC ratio 0.5 over the held level), so `eye_mv` and `eye_width_ui`, the figures of the locked rows `model_eye_slow` and `model_eye_slow_stretch`, are the statistical eye at the codes the logic reaches. The eye at the model's own best codes is printed beside it as `eye_best_mv`. Both benches print the figures below, the lane bench with the prefix `model_`.

| Figure | Meaning |
|---|---|
| `eye_mv`, `eye_width_ui` | statistical eye at 1e-12 at the trained codes |
| `eye_best_mv` | the same at `best_codes` for the tuned rc code |
| `eye_tap_off_mv`, `eye_fixed_rc_mv`, `eye_tuned_rc_mv` | `tap_worth`: tail tap off, trained at 1000, trained at the tuned code |
| `tuning_worth_mv` | `eye_tuned_rc_mv - eye_fixed_rc_mv` |
| `tail_tap_worth_mv` | `eye_tuned_rc_mv - eye_tap_off_mv` |

Results of the CI run of 2026-12-21 on the 450 ps cells, from the lane bench's `model_` figures at tt and fast and the model bench at slow (schematic, mV):

| Corner | Trained rc, tail, h1 | `eye_mv` | `eye_best_mv` | Tap off | At 1000 | Tuned | `tuning_worth_mv` | `tail_tap_worth_mv` |
|---|---|---|---|---|---|---|---|---|
| tt | 1000, 22, 39 | 158.83 | 158.83 | 105.19 | 158.83 | 158.83 | 0 | 53.64 |
| slow | 0100, 16, 39 | 144.82 | 145.77 | 114.75 | 148.44 | 145.77 | −2.67 | 31.02 |
| fast | 1001, 25, 38 | 161.75 | 162.18 | 90.62 | 161.34 | 162.18 | +0.84 | 71.56 |

The trained eye lies within 1 mV of the best one at every corner. Training took 15.5, 11.9 and 9.1 s in the lane benches at tt, slow and fast, and 10.4 s in the model bench at slow. With the fault of the CTLE's loads drawn a decade short, the model bench at slow gave 23.24 mV at the trained codes on the 250 ps cells (`signoff run signoff/lane.toml --only faults`, schematic, 2026-12-21), under the row's 25 mV, and 25.35 mV in the CI run on the 450 ps cells, above it. With the lane trained on PRBS31 and the error sampler of half the load resistance the row catches it again (22.01 mV, CI run of 2026-12-22 on 9e790dc), as it catches the summer's swapped tap ports.

## Cursor check on the transistor lane

The lane bench fits the transistor summer samples at the sampling instants of the 164 judged bits to the bits sent by least squares (`measure.fit_cursors`), with cursors k = −2 to 30 and a DC term. The decisions of a lane without errors are the bits sent, so the fitted cursors are the channel's plus the tail tap's, which are the model's folded cursors at the trained codes (`model._folded`). The model takes a cursor past its records as zero. `lane.json` holds both sets, and `cursor_error_mv` is the worst |fitted − model| over k ≥ 2. The project row `cursor_fit` allows 3 mV.

### Limit

A tail tap reversed on the transistors at the trained code moves every cursor k ≥ 2 by twice the tap's cursor at that code, 2 g[k] · tail/63, and a doubled tap moves it by g[k] · tail/63. Both are largest at k = 2. The tap cursors below are `tap_cursors` of the lane bench's tap records at the trained codes, and the last column is its `cursor_error_mv`, all from the CI run of 2026-12-21 on the 450 ps cells (schematic).

| Corner | rc, tail | g[2] · tail/63 (mV) | Reversed tap (mV) | Doubled tap (mV) | Correct lane (mV) |
|---|---|---|---|---|---|
| tt | 1000, 22 | −5.19 | 10.37 | 5.19 | 0.54 (k = 4) |
| slow | 0100, 16 | −3.75 | 7.51 | 3.75 | 0.44 (k = 4) |
| fast | 1001, 25 | −6.23 | 12.46 | 6.23 | 0.57 (k = 2) |

The limit must lie below the smallest shift of a reversed tap, 7.5 mV at slow, and well above the 0.44 to 0.57 mV of the correct lane. We take 3 mV, a factor of 2.5 under the first and 5.2 over the second. A doubled tap (3.75 mV at slow) is caught as well, with less margin. The limit was set on the 250 ps cells, where the same figures were 10.3 mV and 0.53 to 0.66 mV, and the longer target lowered the tap's cursors by about a quarter.

On the correct lane the fitted cursors sit 0.3 to 0.6 mV below the model's from k = 2 to 6 at every corner (same run):

| Cursor | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| tt, fitted | −2.812 | −0.468 | −0.226 | −0.318 | −0.427 |
| tt, model | −2.358 | 0.062 | 0.318 | 0.139 | 0.006 |
| slow, fitted | −4.535 | −1.072 | −0.003 | 0.127 | 0.080 |
| slow, model | −4.229 | −0.638 | 0.438 | 0.525 | 0.454 |
| fast, fitted | −0.472 | 0.308 | −0.047 | −0.348 | −0.505 |
| fast, model | 0.102 | 0.869 | 0.474 | 0.109 | −0.070 |

The model's summer pulse record ends about 25 UI after the main cursor, so its cursors 26 to 30 are the tap's alone (below 0.02 mV), while the fit finds 0.3 to 0.4 mV there at tt.

### Reversed tap on the transistors

`make studies` applies `tests/faults/tail_filter_crossed.patch` to a copy of the project, which crosses the tail filter's outputs in the lane deck alone, and runs the lane bench at tt in that copy (`signoff sim signoff/lane.toml lane --corner tt`). The block runs build their own decks, so the model keeps the true tap and the logic's code is trained on it. On the 450 ps cells (schematic, 2026-12-21) the logic trained tail code 22, and the run gave `cursor_error_mv` = 10.68 mV at k = 2 against the limit of 3 mV, so the row fails as it must.

| Cursor | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| fitted, tap crossed | 8.319 | 9.283 | 8.232 | 6.937 | 5.782 |
| model, true tap | −2.358 | 0.062 | 0.318 | 0.139 | 0.006 |

The crossed lane still ran without a bit error (0 of 164) with a summer eye of 119.7 mV. Its `model_error_pct` was 57.6%, so the locked row `model_agreement` fails on this case too. A run of the same crossing on the 250 ps cells, through a bench option that the patch has since replaced, gave 13.03 mV and 50.0%. That row allows 20%, so a fault that moves the eye by less is left to the cursor row.

## Worth of the tail tap and of its tuning

A tap reversed inside the summer cell is seen alike by the block runs and the lane, so the model and the transistors agree and the cursor row passes. The model's best tail code is then 0, while the logic's sign-sign loop walks the tail the wrong way. With the fault `tests/faults/summer_tap_ports.patch` (the summer's tap inputs swapped in its port list) the model bench at slow trained tail code 62, and its eye at the trained codes was −81 mV, so the locked row `model_eye_slow` catches this case and the fault is in CI (a copy of the project with the patch applied, `signoff sim signoff/lane.toml model --corner slow`, schematic, 2026-12-21). The project row `tail_tap_worth` (lane bench, `model_tail_tap_worth_mv`, every corner) holds the tap's worth at the model's best codes, which gave 0 for the same fault.

- A dead or reversed tap gives exactly 0, because the tail scan of `best_codes` includes code 0, whose eye is the tap-off eye at any rc code. With the tap records negated or zeroed, `tap_worth` gives 0.000 mV and a best tail code of 0 at tt, slow and fast.
- The working tap gives 53.6 mV at tt, 31.0 at slow and 71.6 at fast in the CI run of 2026-12-21 (38.6, 16.7 and 56.4 on the 250 ps cells).
- The model's pattern eye differs from the transistors' summer eye by 5.1% at tt, 3.8% at slow and 3.1% at fast in the same run (up to 9.1 mV). A worth within that cannot be told from a dead tap.

The limit is 8 mV. It was set on the 250 ps cells, above the model's error there (up to 7.3 mV) and a factor of 2 under the smallest worth. In this run the error reaches 9.1 mV at tt, while the smallest worth is 31.0 mV, so the row still lies far from a working tap and above a dead one.

The project row `tuning_worth` (`model_tuning_worth_mv`, min 0 mV, every corner) holds the tuned code at least as good as the fixed code 1000. In the CI run of 2026-12-21 it gives 0 at tt, where the tuned code is 1000, +0.84 mV at fast and −2.67 mV at slow, against −5.32 mV at slow on the 250 ps cells. The slow figure is on the pending list, with the analysis in `doc/equalisation.md` and three attempts in `doc/attempts/tuning_worth`.

With the summer and the tail filter simulated from their extracted layouts (the CI run of 2026-12-21 that added them, same benches) the figures read:

| Corner | Trained rc, tail, h1 | `eye_mv` | `eye_best_mv` | Tap off | At 1000 | Tuned | `tuning_worth_mv` | `tail_tap_worth_mv` |
|---|---|---|---|---|---|---|---|---|
| tt | 1000, 21, 40 | 157.29 | 157.77 | 103.80 | 157.77 | 157.77 | 0 | 53.97 |
| slow | 0100, 17, 40 | 128.86 | 130.01 | 99.18 | 132.48 | 130.01 | −2.47 | 30.83 |
| fast | 1001, 26, 39 | 153.42 | 153.51 | 82.74 | 153.17 | 153.51 | +0.34 | 70.77 |

Against the schematic the model eye at the trained codes lost 16 mV at slow, 8 mV at fast and 1.5 mV at tt. With the summer alone extracted, the model bench at slow gave 131.3 mV (`signoff sim signoff/lane.toml model --corner slow`, 2026-12-21), so most of the loss comes from the summer, whose wiring takes about 5% of its bandwidth (`doc/layout.md`).

## Settled bits

The trim, h1 and dlev DACs settle within 7.3 ns at every corner (`dac_settling`), while the judged bits are sampled from about 4.4 ns on. The lane bench therefore also prints the summer eye and the bit errors over the bits sampled after 8 ns, from bit 90 on at every corner. The project row `prbs7_errors_settled` allows no error. The CI run of 2026-12-21 (schematic, 450 ps cells) gave:

| Corner | `summer_eye_mv` | `summer_eye_settled_mv` | `bit_errors_settled` | `bits_checked_settled` |
|---|---|---|---|---|
| tt | 179.61 | 180.44 | 0 | 106 |
| slow | 168.58 | 169.84 | 0 | 106 |
| fast | 185.04 | 185.24 | 0 | 106 |

The settled eye is 0.2 to 1.3 mV wider than the eye over every judged bit, so the unsettled start costs little. The bench fails if fewer than 64 branch bits fall after 8 ns.
