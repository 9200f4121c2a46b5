# Idle and wake

In idle the logic holds `bias_en` low and keeps every code. The bias cell clamps `vbn` to ground, so every tail of the data path and every DAC reference is off. `vbnc` is never gated, so the clock buffer and the two CML dividers keep running, and the lane keeps its word phase through idle. On wake the lane returns to data with the codes it had, without retraining.

## Idle state

| Part | In idle |
|---|---|
| `vbn` | clamped to ground by the bias cell, with its start-up follower held off |
| CTLE, summer and its tail tap, tail filter, feedback mux, samplers, selection muxes, retiming latch, 1:2 stages, error latches, data CML to CMOS converters | no tail current, outputs pulled to `vcc` by their loads |
| trim, h1 and dlev DACs | no current, codes held at their inputs |
| `vbnc`, clock buffer, dividers, word clock converter, word divider | running |
| codes | held by the logic's flops |

## Wake sequence

`idle_request` passes the logic's two-flop synchroniser. The sequencer leaves IDLE on the next word clock edge, and `bias_en`, a flop on the state, rises one edge later. The logic then counts `BIAS_SETTLE` word clocks (reset value 75) and enters DATA. The first word that the logic takes in DATA is registered on the edge after that. With `idle_request` falling just after a word clock edge, the worst phase, the instants are as follows.

| Instant | Word clocks | Time (ns) |
|---|---|---|
| `idle_request` falls at the logic's input | 0 | 0 |
| `bias_en` rises | 4 | 16 |
| DATA | 79 | 316 |
| end of the first word in DATA | 80 | 320 |

The bench reads the synchroniser's depth and `BIAS_SETTLE`'s reset value from `rtl/bit_sync.sv` and `rtl/igura_logic.sv` and fails unless each is found exactly once. The checkers retime two words into 128 bits after that, which the figure does not count.

## Wake bench

`python -m igura.wake` (bench `wake` in `signoff/lane.toml`) runs at every corner in three steps.

1. It measures the model's front end at the corner and trains the logic on the model, with the functions of the model bench (`igura.lane.front_end` and `trained_codes`). The wake run holds those codes.
2. It simulates the lane deck on transistors from power-up with `bias_en` low, starting with `vbn` and its reference at ground. At 40 ns, after the DACs' own power-up settling and the HBTs' thermal time constant, `bias_en` rises in 50 ps, and the run goes on for 40 ns. The run integrates with gear, takes 4 ps steps for 12 ns from the edge and up to 0.2 ns elsewhere. A start that stops in ngspice is tried again, first under gear with 4 ps steps through its first nanosecond, then under the trapezoidal rule up to 5 ns and gear from there, and last under gear with a tenth of the first step and half the largest step. The trapezoidal rule carries only the power-up, because at 0.2 ns steps it rings in the supply currents and the idle check refuses the trace (`doc/failures/wake-start-after-repairs.md`). If every idle try stops, the run is made again from the lane bench's own start, active with 4 ps steps through the power-up and idle from 5 ns, under gear, the trapezoidal rule with gear from 5 ns, and gear with the shorter steps (`doc/failures/wake-idle-power-up.md`). The log of every start that stopped is kept in the run folder. Every block of `lane/lane.cir` gets its own zero-volt sources in its supplies, and every DAC in each output, so the trace holds each block's current and each DAC's two output currents.
3. It judges the words on the model along the trace.

The deck differs from the lane bench's in three ways. The 8 GHz clock is held in one phase, because a running clock costs a lane run about a CPU second a bit. The line idles at the pad's common mode without the channel, since a still line passes only its DC level. The word clock's converter, the word divider and the simulated 1:8 are left out, because they hang on `vbnc` and `vdd` alone and stand still with the clock held, and the held converter stopped the run (`doc/failures/wake-idle-power-up.md`). The bench fails unless every block's current is flat to 0.2% of its active current over the last 5 ns of idle and over the last 10 ns of the run. The tail filter is traced but left out of both checks, because its supply current also charges its unselected plates through their switches' leakage, which takes tens of nanoseconds.

### Judging on the model

At each instant the model is built from the corner's front end and the trace.

- The pulse scales with the CTLE's and the summer's current, each against its final value. Both stages are degenerated, so their gain moves less than their current and this scaling errs toward a later settling.
- The tap's records scale with the feedback mux's and the summer's current. The filter's tail sits on `vbn` beside the feedback mux's.
- Each DAC moves its sampler's threshold by its share at the held code plus gain × 31.5 × (ΔI(t) − ΔI_final) / I_fullscale, where ΔI is the difference of its two output currents. The sampler's input pair is degenerated, so its threshold follows the DAC's current and not its own tail.
- The samplers and every CML stage after them must be within 5% of their final current. The model takes their decisions as ideal, so a starved latch is not taken as right.

The model (`igura.model.Lane`, PRBS7, seed 1, 1 mV rms noise) then decides two words to fill its history and a third that is judged. A word is right when every bit the model decides matches the bits sent. The model takes static scalings, so each instant is judged with the state at that instant.

`bias_settle_ns` is the first instant, on a 0.5 ns grid from the `bias_en` edge, from which every judged word is right. A word in DATA is judged at the sampling instants of its earliest and latest bits, 11 ns and 2 ns before the edge that registers it. That span holds the 1:8's latency from `cmos_tb` (q0 9.3 to 10.3 cycles of 2 GHz after its bit reaches the converter, at fast and slow), under 1.5 ns for the samplers, muxes and 1:2 stages, and the up to one word clock the logic waits for the word. `wake_ns` is the end of the first word in DATA that is right at both instants, counted from the fall of `idle_request`. Past the end of the trace the currents are taken at their final values.

The other figures are settling times against fixed bands: `vbn_settle_ns` within 1% of its final voltage, `tail_settle_ns` the last block on `vbn` within 1% of its final current, and `dac_settle_ns` the last DAC output current within half an h1 LSB, as the `dac_settling` row judges from power-up. `idle_mw` is the power from both supplies over the last 5 ns of idle, and `active_mw` over the last 10 ns of the run.

## Results

`signoff sim signoff/lane.toml wake --corner CORNER --out build/wake_CORNER`, 2026-12-21, the bench of commit 7268b21, with the extracted summer and tail filter, on the codes that the logic trains with the host sending PRBS31. At tt the idle start ran under the trapezoidal rule with gear from 5 ns, after both gear tries had stopped in the power-up. At slow it ran under gear, and at fast under gear with 4 ps steps through its first nanosecond.

| Figure | tt | slow | fast |
|---|---|---|---|
| `wake_ns`, idle request to the end of the first error-free word | 320 | 320 | 320 |
| `bias_settle_ns`, `bias_en` to every model word right | 6.0 | 7.0 | 5.5 |
| `vbn_settle_ns` (1%) | 5.50 | 6.69 | 5.01 |
| `tail_settle_ns` (1%), slowest block, the CTLE at every corner | 7.62 | 8.95 | 7.00 |
| `dac_settle_ns` (half an h1 LSB), slowest output, dlev at every corner | 8.61 | 10.23 | 7.84 |
| `vbnc` dip after the edge (mV) | 50.5 | 49.0 | 52.8 |
| clock buffer's and dividers' current dip (%) | 23.3 to 24.4 | 19.8 to 20.6 | 25.3 to 26.5 |
| clock buffer and dividers back within 1% (ns) | 3.47 | 4.18 | 3.25 |
| `idle_mw` | 51.1 | 45.5 | 58.2 |
| `active_mw`, the same deck | 227.7 | 201.4 | 257.8 |
| codes held: rc, h1, tail, dlev | 1000, 38, 23, 53 | 0100, 38, 21, 52 | 1001, 37, 30, 52 |
| bench wall time, front end taken from `build/runs`, two benches side by side (s) | 343 | 234 | 383 |

The trims were 32, 34, 32, 34 and 28 (ep, em, op, om, er) at every corner. On the codes that the logic trained before its repairs the bench read the same 320 ns at every corner, with 6.0, 7.0 and 5.5 ns of `bias_settle_ns` at tt, slow and fast (runs of the same day with the earlier tries). At each corner only one of the idle tries that were checked runs through, so a new set of codes can stop the bench again. The starts that stopped, and why the trapezoidal rule now carries only the power-up, are in `doc/failures/wake-start-after-repairs.md`.

The analog settles in 5.5 to 7 ns as the model needs it, 40 or more times faster than the 300 ns the logic counts. The first word in DATA is right at every corner, so `wake_ns` is set by the count alone, against the 500 ns of the lane row `wake_time`. Idle saves 78% of the deck's power at tt. The rest is the clock path on `vbnc` (41 mW at tt), the bias cell and the data converters' followers.

Other runs cross-check the starts. Active-start decks written by the bench's own deck function at tt and run by hand under gear with a tenth of the first step gave settling times within 0.03 ns and power within 0.06 mW of the idle start in the table. At fast the bench's own active start (the bench of commit 81fc3e6, the same day) gave 4.97, 6.96 and 7.79 ns for the three settling times, within 0.05 ns of the table, and the same `bias_settle_ns`. A run at tt on the earlier codes whose steps after the edge were left to ngspice (up to 0.2 ns, commit 02e9fc0, the same day) gave its three settling times within 0.1 ns of the 4 ps run.

The edge on `bias_en` switches the gate of the data line's reference device beside `iref`, and `vbnc`, which shares `iref`, dips by about 50 mV. The clock buffer's and the dividers' currents fall by a fifth to a quarter for 3 to 4 ns. With the clock held the bench cannot see whether a divider loses a cycle in that dip. A lost cycle would move the word boundary, and the lane would need its word phase found again, which the logic does not do after wake. A bias cell that takes the gated line's reference from `vbnc` cut the dip to 9.9 mV, but it stopped the model bench's tap delay run at slow and was taken out again (`doc/failures/bias-wake-clock-dip.md`). The question stays open until a wake run with the clock running is made.

![Wake from idle at tt](wake_tt.png)

The plot is drawn by `python -m igura.plots wake build/wake_tt/spec/wake/tt` from the saved trace (`wake_trace.npz`) of the tt run in the table.

## What the figures leave out

- `idle_mw` and `active_mw` count the blocks of the wake deck from `vcc` and `vdd`. They leave out the word clock's converter, the word divider and the nine 1:8s, which run in idle as in data (`cmos_tb` at tt: 1.49 mW, 0.23 mW and 0.68 mW each), `rc_tune`, the logic and the 100 uA reference. With the clock held the CML blocks draw their static tail currents, as they do when clocked, but the CMOS converters' switching power is not counted.
- The wake is simulated with the clock held, so the dividers' response to the `vbnc` dip is not simulated.
- Self-heating is in the HBT models, but the die's thermal settling beyond the 40 ns of the run is not.
