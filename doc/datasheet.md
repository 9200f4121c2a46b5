# Igura datasheet

Igura is a 16 GBd NRZ receiver slice in IHP SG13G2. It takes the host-side electrical input of an optical module's retimer at the pad and delivers a 64-bit word at 250 MHz, which its logic retimes to 128 bits at 125 MHz. The data path is HBT current-mode logic on a 2.5 V supply. Bias, DACs, the CML to CMOS converters, the CMOS 1:8 demultiplexers and the logic run on 1.2 V.

The equaliser is a CTLE, a half-rate loop-unrolled first tap and an IIR tap. The IIR tap's RC filter cancels the channel's long dielectric tail. Its capacitor bank is set by integration-level approximation tuning, in which a replica integrator built from the filter's own rppd and cap_cmim is compared against a reference ladder, so the filter's time constant lands on its 450 ps target over the kit's resistor and capacitor spread.

## Features

- 16 GBd NRZ, 100 Ω differential input with a 200 fF pad and ESD
- emitter-degenerated CTLE with an input zero (`cal_zero`) for offset calibration
- half-rate loop-unrolled first tap, two HBT CML samplers a phase and one error sampler on the even phase
- IIR tail tap through an rppd and cap_cmim filter, 4-bit capacitor code set by the on-chip tuning search
- 6-bit offset trim on each of the five slicers, 6-bit h1, tail amplitude and error level DACs
- self-training logic: RC tuning, offset calibration, then sign-sign LMS on h1, the tail amplitude and three pattern-filtered error levels
- PRBS7 and PRBS31 checkers, a 16-bit register port and a status word
- idle state that gates the data-path bias, holds every code and wakes without retraining
- summer and tail filter drawn in KLayout (8817 µm² and 18,779 µm², [layout.md](layout.md)), every other block schematic

## Block diagram

```
 rxp/rxn ── rx_pad ── ctle ── summer ──┬── even: sampler +h1, -h1 ── sel_mux ──┬── demux12 ── demux12 ──┐
                                 ▲     │   error sampler ── 4 GHz, 2 GHz FF     │   (4 GHz)    (2 GHz)   ├── 8 × cml2cmos ── demux18 ── 64 b @ 250 MHz
                                 │     └── odd:  sampler +h1, -h1 ── sel_mux ──┴── latch ── demux12 ─────┘
                                 └── tap ── tail_filter (rppd, cap_cmim banks) ── dfb_mux (16 Gb/s decided data)
 ck8p/ck8n ── clk_buf ── samplers, sel_mux, dfb_mux (delayed copy) ── cml_div2 (4 GHz) ── cml_div2 (2 GHz) ── cml2cmos ── word_div (shared ÷8)

 iref, bias_en ── bias ── vbn (data path, gated), vbnc (clock path)
 rc_tune (replica integrator, ladder, comparator) ── rc_cmp ──▶ igura_logic ──▶ codes, sel_force, cal_zero, bias_en
```

The blocks, their levels and codes are described in [lane.md](lane.md), the model in [model.md](model.md) and the logic in [logic.md](logic.md).

## Pin description

### Lane

The lane's pins are the nets of `lane/lane.cir` that the testbench drives or reads, and the pins of `rc_tune`. The code pins are static 1.2 V CMOS levels from the logic, one wire a bit with bit 0 the LSB.

| Pin | Direction | Level | Description |
|---|---|---|---|
| `rxp`, `rxn` | in | analog | data input, 2 × 50 Ω to a decoupled common mode, 200 fF pad with ESD |
| `ck8p`, `ck8n` | in | CML | 8 GHz half-rate clock, 50 Ω termination a side to 0.76 `vcc` in `clk_buf`. A rising `ck8p` samples the even bits |
| `iref` | in | analog | reference current into the pin, sets every tail through `bias` |
| `rst` | in | CMOS | asynchronous reset, high. Holds the CML dividers and `word_div` |
| `bias_en` | in | CMOS | 0 clamps the data-path bias line `vbn` |
| `cal_zero` | in | CMOS | 1 steers equal currents into both CTLE loads |
| `sf0`, `sf1` | in | CMOS | `sel_force`: 00 data, 01 the +h1 samplers, 10 the -h1 samplers |
| `trep0` to `trep5`, `trem*`, `trop*`, `trom*`, `trer*` | in | CMOS | offset trims of the `ep`, `em`, `op`, `om` and `er` slicers, offset binary |
| `h10` to `h15` | in | CMOS | first tap, offset binary, crossed at the -h1 samplers |
| `dlev0` to `dlev5` | in | CMOS | error level, offset binary |
| `tail0` to `tail5` | in | CMOS | IIR tap amplitude, binary, 0 is off |
| `rc0` to `rc3` | in | CMOS | tail filter capacitor code, `rc3` selects the bank, 1000 is nominal |
| `rc_reset`, `rc_integrate` | in | CMOS | replica precharge and integration window, high |
| `rc_tap0` to `rc_tap4` | in | CMOS | reference ladder tap at the tuning comparator |
| `rc_cmp` | out | CMOS | tuning comparator, high when the held level is above the selected tap |
| `word[63:0]` | out | CMOS | outputs of the eight data 1:8s, `word[8*b + k]` is slot k of branch b |
| `err[7:0]` | out | CMOS | output of the error path's 1:8, `err[k]` is the error of `word[k]` |
| `ckw` | out | CMOS | 250 MHz word clock from `word_div`, the logic's `clk_word` |
| `vcc` | supply | 2.5 V | HBT CML, loads, followers and tail drains |
| `vdd` | supply | 1.2 V | bias, DAC switches, CML to CMOS converters, 1:8s, `rc_tune` |
| `gnd` | supply | 0 | common ground and substrate |

### Logic

The logic's ports are copied from [logic.md](logic.md) by the generator.

<!-- generated: igura.datasheet logic Ports -->
| Port | Direction | Width | Use |
|---|---|---|---|
| `clk_word` | in | 1 | 250 MHz word clock |
| `rst` | in | 1 | asynchronous reset, high |
| `word` | in | 64 | data word, `word[8*b + k]` is slot k of branch b |
| `err` | in | 8 | error bits, `err[k]` is the error of `word[k]` |
| `rc_cmp` | in | 1 | tuning comparator |
| `rc_code` | out | 4 | tail filter bank |
| `rc_reset`, `rc_integrate`, `rc_tap` | out | 1, 1, 5 | replica integrator and reference ladder, from `rc_tune_ctrl` |
| `trim_ep`, `trim_em`, `trim_op`, `trim_om`, `trim_er` | out | 6 each | slicer offset trims |
| `h1`, `tail`, `dlev` | out | 6 each | first tap, IIR tap amplitude, error level |
| `sel_force` | out | 2 | 00 data, 01 the +h1 samplers, 10 the -h1 samplers |
| `cal_zero`, `bias_en` | out | 1 each | CTLE input zero, data-path bias |
| `word128`, `word128_valid`, `clk_half` | out | 128, 1, 1 | two words in time order (bit 0 earliest), its strobe and a 125 MHz clock that rises mid-word |
| `reg_addr`, `reg_wdata`, `reg_write`, `reg_rdata` | in, in, in, out | 8, 16, 1, 16 | register port, written on the clock, read data registered on the clock |
| `idle_request` | in | 1 | idle while high |
| `status` | out | 16 | the STATUS register |

Every code output is a flop, so the analog blocks see static levels that change only on a clock edge.
<!-- end generated -->

## Absolute maximum ratings

The limits below are the device limits that the stress rows hold at the high supply and at both ends of the junction range. The stress bench (`igura/stress.py`) reads every npn13G2 and every sg13_lv device of the lane from 9 ns after power-up, with the summer and tail filter extracted and every other block schematic. The figures it gives, and whether each limit is met, are the rows `stress_vce` and `stress_lv` in the specification table below.

| Device limit | Max | Conditions of the stress rows |
|---|---|---|
| npn13G2 collector-emitter voltage | 1.6 V | tt, `vcc` 2.625 V, `vdd` 1.26 V, 0 and 100 °C, active (PRBS7 at 16 GBd, mid-scale codes) and idle (`bias_en` low) |
| voltage between any two terminals of an sg13_lv device | 1.32 V | as above |

Every tail current source is an `sg13_hv_nmos`, so an idle tail can float up to `vcc` with no HBT past its Vce limit. Supplies above their recommended maximum, ESD and latch-up were not characterised.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| `vcc` | 2.375 | 2.5 | 2.625 | V | ±5%, moves with `vdd` |
| `vdd` | 1.14 | 1.2 | 1.26 | V | ±5% |
| Junction temperature | 0 | | 100 | °C | |
| `iref` | | 100 | | µA | into the pin, as every testbench drives it |
| `ck8p`, `ck8n` frequency | | 8 | | GHz | half the bit rate |
| `ck8p`, `ck8n` swing | | 600 | | mVppd | at the pins, from 50 Ω a side with 20 ps edges |
| Bit rate | | 16 | | GBd | NRZ |
| Transmitter swing | | 800 | | mVppd | 50 Ω, 25 ps edges, 150 fF pad, into the channel below |
| Data during training | | | | | PRBS31 or scrambled traffic. On PRBS7 the tail trains below its widest eye at slow ([logic.md](logic.md), Training) |

The channel is the project's own model of a differential stripline and an edge connector, with 16 dB of insertion loss at 8 GHz and a long dielectric tail ([channel/README.md](../channel/README.md)). No compliance with a standard is claimed.

![Channel insertion loss, channel/fit_channel.py --plot, 2026-12-21](channel_loss.png)

### Corners

The figures below are taken at the three corners of the specification, except where a row names fewer. Both supplies move together.

| Corner | Process | `vcc` | `vdd` | Temperature | Resistors, capacitors, HBTs |
|---|---|---|---|---|---|
| tt | tt | 2.5 V | 1.2 V | 25 °C | typ |
| slow | ss | 2.375 V | 1.14 V | 100 °C | wcs |
| fast | ff | 2.625 V | 1.26 V | 0 °C | bcs |

## Electrical characteristics

Min and max are taken over the three corners and any temperatures and mismatch seeds the row names, and typ is the tt corner. A row that binds at one corner gives that corner only, as the bound that it holds. The summer and the tail filter are simulated from their extracted layouts (capacitance only) in every bench that holds them, and every other block from its schematic with estimated wire loads. Each lane run simulates 244 bits of PRBS7 at 16 GBd on transistors and compares 164 of them at the eight 2 Gb/s branches, which shows that those bits were right and is no error-rate estimate. Model figures are estimates at 1e-12 with 1 mV rms noise and 0.02 UI rms jitter.

<!-- generated: igura.datasheet characteristics -->
Generated by `python -m igura.datasheet` from the reports of the CI run of 2026-12-23 on a clean clone of 5aa5b19.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Row |
|---|---|---|---|---|---|---|---|
| Differential return loss, 50 MHz to 8 GHz | tt, slow, fast | 9.434 | 9.897 | 10.24 | dB | at least 8 | `return_loss` |
| Summer main-path bandwidth | tt, slow, fast | 6.19 | 6.86 | 7.63 | GHz | at least 6 | `summer_bandwidth` |
| CTLE output with cal_zero, full-swing input | tt, slow, fast | 0.06231 | 0.08221 | 0.1315 | mV | at most 1 | `calzero_residual` |
| Tail filter time constant at code 1000, error against target | tt only |  | -1.405 |  | % | -3 to 3 | `filter_tau_nominal` |
| Tuned tail time constant, error against target | tt, slow, fast, 0 and 100 °C | 6.502 | 6.502 to 7.902 | 9.506 | % | -12 to 12 | `tail_tau_error` |
| Tuned tail time constant with mismatch, error against target | tt only, 0 and 100 °C, 4 mismatch seeds | -6.187 |  | 8.784 | % | -12 to 12 | `tuning_tau_error_samples` |
| Slicer offset before trim, worst of five | tt, slow, fast, 20 mismatch seeds | 7.429 | 7.429 to 44.7 | 58.61 | mV | reported | `slicer_offset_untrimmed` |
| Slicer offset after trim, worst of five | tt, slow, fast, 20 mismatch seeds | 1.644 | 1.644 to 4.642 | 5.704 | mV | at most 8 | `slicer_offset_trimmed` |
| DAC DNL, worst of the x1, x4 and x8 DACs | tt, slow, fast | 0.01665 | 0.01937 | 0.02177 | LSB | at most 0.5 | `dac_dnl` |
| DAC settling from power-up | tt, slow, fast | 6.477 | 6.597 | 7.337 | ns | at most 3.5 | `dac_settling` |
| Summer eye height | slow only | 150.8 |  |  | mV | at least 50 | `summer_eye_slow` |
| Model eye height at 1e-12 (estimate) | slow only | 129.8 |  |  | mV | at least 25 | `model_eye_slow` |
| Model against transistors, summer eye | tt, slow, fast | 4.326 | 4.326 | 6.327 | % | at most 20 | `model_agreement` |
| Summer cursors against the model, worst of 2 to 30 | tt, slow, fast | 0.5772 | 0.5772 | 0.8535 | mV | at most 3 | `cursor_fit` |
| Worth of the tail tap (model eye) | tt, slow, fast | 30.97 | 54.26 | 70.24 | mV | at least 8 | `tail_tap_worth` |
| Worth of the tuning (model eye) | tt, slow, fast | -2.474 | 0 | 0.2673 | mV | at least 0 | `tuning_worth` |
| Fed-back pulse after its sampling edge | tt, slow, fast | 0.4999 | 0.5793 | 0.6737 | UI | at most 1 | `tap_delay` |
| PRBS7 bit errors | tt, slow, fast | 0 | 0 | 0 | bits | at most 0 | `prbs7_errors` |
| Bits compared | tt, slow, fast | 164 | 164 | 164 | bits | at least 127 | `prbs7_bits_checked` |
| 1:8 bit errors at 2 Gb/s, 16 words | tt, slow, fast | 0 | 0 | 0 | bits | at most 0 | `word_bit_errors` |
| Energy per bit, both supplies | tt only |  | 15.01 |  | pJ | at most 16 | `energy_per_bit` |
| Idle to first error-free word | tt, slow, fast | 320 | 320 | 320 | ns | at most 500 | `wake_time` |
<!-- end generated -->

![Summer eye at tt, lane bench, extracted summer and filter (python -m igura.plots, CI run of 2026-12-22 on a clean clone of 9e790dc)](summer_eye_tt.png)

![Model eye at slow, 1e-12 estimate (python -m igura.plots, model bench, CI run of 2026-12-22 on a clean clone of 9e790dc)](model_eye_slow.png)

## Training sequence

After `rst` falls the logic runs each step once, with its own time-out counted in word clocks (4 ns each). RC tuning sets the tail filter's code from the replica. The five slicers are then trimmed with `cal_zero` set, the data samplers through their muxes with `sel_force`, and the error sampler on its own path. Training then runs sign-sign LMS on the three error levels L11, L10 and L00, from which h1 and the common offset follow, and trains the tail amplitude against the filtered decided data. A failed step never stops the sequence. It leaves its defined code, sets a status bit, and the next step starts.

<!-- generated: igura.datasheet logic-table Sequence -->
| Step | State | Outputs | Ends when | Time-out (default) | On failure |
|---|---|---|---|---|---|
| RC tuning | 1 | `rc_tune_ctrl` drives the replica | `done` | `RC_TIMEOUT` (2048 words) | a flag: end code (0000 or 1111) and a status bit. A time-out: code 1000 and a status bit |
| +h1 samplers | 2 | `cal_zero` 1, `sel_force` 01, `h1` and `dlev` 32, `tail` 0 | both searches done | `CAL_TIMEOUT` (1024 words) | a railed search: its end code and a status bit. A time-out: code 32 and a status bit |
| -h1 samplers | 3 | as above, `sel_force` 10 | both searches done | `CAL_TIMEOUT` | as above |
| Error sampler | 4 | as above, `sel_force` 00 | search done | `CAL_TIMEOUT` | as above |
| Training | 5 | `cal_zero` 0, `sel_force` 00 | `TRAIN_DWELLS` dwells (600, 13,200 words or 53 µs) | its own length | a level at an end code sets a status bit |
| Data | 6 | every code held | | | |
<!-- end generated -->

![The logic's training on the model at tt (python -m igura.plots, lane bench, CI run of 2026-12-22 on a clean clone of 9e790dc)](training_tt.png)

## Idle and wake

The idle state gates the data-path bias line `vbn` and leaves the clock path, the dividers and the logic running, so the word clock never stops. The logic's rules are copied from [logic.md](logic.md). The specification's row `wake_time` bounds the time from idle to the first error-free word at 500 ns, with the bias settling from transistors and the data from the model.

<!-- generated: igura.datasheet logic Idle -->
While `idle_request` is high in data, `bias_en` is low and every code is held. When it falls, the logic waits `BIAS_SETTLE` word clocks (75, 300 ns) with the bias on and returns to data without retraining.

A request during RC tuning or offset calibration waits for the running step to end, so no search is left half done. The sequence then goes idle, and after wake it runs the next step. A request during training is taken at the end of the current dwell, with every code held, and training starts its count of dwells again after wake, from the levels and codes it had reached. Only a trained lane goes from idle straight to data.
<!-- end generated -->

The wake bench also prints the bias settling time and the lane's power in idle and in data at each corner.

<!-- generated: igura.datasheet figures wake bias_settle_ns idle_mw active_mw -->
Generated by `python -m igura.datasheet` from the reports of the CI run of 2026-12-23 on a clean clone of 5aa5b19.

| Figure (wake bench) | tt | slow | fast |
|---|---|---|---|
| `bias_settle_ns` | 6 | 7 | 5.5 |
| `idle_mw` | 51.13 | 45.51 | 58.2 |
| `active_mw` | 235 | 207.8 | 266.3 |
<!-- end generated -->

![Wake from idle at tt, wake bench (python -m igura.plots wake, CI run of 2026-12-22 on a clean clone of 9e790dc)](wake_tt.png)

## Register map

The register port (`reg_addr`, `reg_wdata`, `reg_write`, `reg_rdata`) is written on `clk_word`, and `reg_rdata` is registered on it. The tables are copied from [logic.md](logic.md) by the generator.

<!-- generated: igura.datasheet logic Registers -->
| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | STATUS | R | 0 | status bits, below |
| 0x01 | STATE | R | 0 | sequencer state, as in the sequence table (0 start, 7 idle, 8 wake) |
| 0x02 | TRIM_SETTLE | RW | 6 | words skipped after each trial code, at least the lane's latency of 5 (Training) |
| 0x03 | TRIM_WORDS | RW | 4 | words counted for each trial |
| 0x04 | DWELL_SETTLE | RW | 6 | word clocks from a change of `dlev` to the first counted word at the word register, at least the lane's latency of 5 (Training) |
| 0x05 | DWELL_WORDS | RW | 8 | words counted in each dwell |
| 0x06 | TRAIN_DWELLS | RW | 600 | length of training |
| 0x07 | TAIL_DECAY | RW | 205 | decay per UI of the filtered decided data, in 1/256 |
| 0x08 | BIAS_SETTLE | RW | 75 | word clocks from wake to data |
| 0x09 | RC_TIMEOUT | RW | 2048 | word clocks allowed for RC tuning |
| 0x0A | CAL_TIMEOUT | RW | 1024 | word clocks allowed for each calibration step |
| 0x0B | RESTART | W, reads 0 | 0 | bit 0: a soft restart |
| 0x10 | RC_CODE | R | 8 | `rc_code` |
| 0x11 to 0x15 | TRIM_EP to TRIM_ER | R | 32 | the five trims as applied |
| 0x16 | H1 | R | 32 | `h1` |
| 0x17 | TAIL | R | 0 | `tail` |
| 0x18 | DLEV | R | 32 | `dlev` |
| 0x19 to 0x1B | L11, L10, L00 | R | 260 | the three error levels, in eighths of a dlev code |
| 0x1C | DWELL_CLASS | R | 0 | class of the current dwell (0 L11, 1 L10, 2 L00) |
| 0x1D | SEL_FORCE | R | 0 | `sel_force` |
| 0x1E | CAL_ZERO | R | 0 | `cal_zero` |
| 0x1F | BIAS_EN | R | 1 | `bias_en` |
| 0x20 | PRBS7_ERRORS | R, write clears | 0 | PRBS7 bit errors |
| 0x21 | PRBS31_ERRORS | R, write clears | 0 | PRBS31 bit errors |
| 0x30 | OVERRIDE | RW | 0 | one enable a code: bit 0 `rc_code`, bits 1 to 5 the trims `ep` to `er`, 6 `h1`, 7 `tail`, 8 `dlev` |
| 0x31 | RC_CODE_SET | RW | 8 | `rc_code` while its override is enabled |
| 0x32 to 0x36 | TRIM_EP_SET to TRIM_ER_SET | RW | 32 | the five trims while overridden |
| 0x37 | H1_SET | RW | 32 | `h1` while overridden |
| 0x38 | TAIL_SET | RW | 0 | `tail` while overridden |
| 0x39 | DLEV_SET | RW | 32 | `dlev` while overridden |

Registers take their values from the reset of the logic, and a write to them during the sequence applies from the next word clock. A soft restart leaves them as written. Other addresses read 0.

`reg_rdata` is a register. At each edge of `clk_word` it takes the register addressed by `reg_addr` before that edge, as it was before the edge, so a read puts the address on `reg_addr` and samples `reg_rdata` one word clock later. A read mux straight to the pins could not meet the host's 1 ns on each side at slow once the clock tree was built.

An enabled override drives its code output from its `_SET` register from the next word clock, whatever the sequence is doing, and the sequence goes on underneath. Releasing it returns the output to the sequence's code on the next clock. The code registers at 0x10 to 0x18 read the outputs, so they give each code as applied, overridden or not.

| Bit | Status |
|---|---|
| 0 | RC tuning done |
| 1 | resistor below the code range (high flag, code 1111) |
| 2 | resistor above the code range (low flag, code 0000) |
| 3 | RC tuning timed out (code 1000) |
| 4 to 8 | trim search railed, `ep`, `em`, `op`, `om`, `er` (end code kept) |
| 9 | a calibration step timed out |
| 10 | an error level reached the end of its range |
| 11 | trained |
| 12 | idle |
| 13 | PRBS7 locked |
| 14 | PRBS31 locked |
| 15 | RC tuning busy |
<!-- end generated -->

## Specification

Every row of `signoff/lane.limits.toml`, `signoff/summer.limits.toml` and `signoff/tail_filter.limits.toml` and every project row of `signoff/lane.toml` is listed below with its figure at each corner. Rows with temperatures, supplies or mismatch seeds give the range at the corner. The source is the netlist the run simulated: "extracted" in a bench of `signoff/lane.toml` means the summer and the tail filter extracted and every other block schematic, "model" means the NumPy model fed by that corner's block runs, "RTL" the logic in Icarus and "routed logic" the logic after the OpenROAD flow. A row that is not met gives the short form of its reason in [signoff/pending](../signoff/pending). A stretch row gates nothing.

The specification's numbered rows are judged by these rows:

| Specification | Rows |
|---|---|
| 1. PRBS7 error-free at 16 GBd at every corner | `prbs7_errors_tt`, `prbs7_errors`, `prbs7_bits_checked` |
| 2. Summer eye at least 50 mVppd at slow after extraction | `summer_eye_slow` |
| 3. Tuned tail time constant within ±12% | `tail_tau_error`, `tail_tau_error_stretch` (±8%) |
| 4. Slicer offset at most 8 mV after trim | `slicer_offset_trimmed`, `slicer_offset_untrimmed` (reported) |
| 5. Return loss at most -8 dB to 8 GHz | `return_loss` |
| 6. Model eye at least 25 mVppd at slow | `model_eye_slow`, `model_eye_slow_stretch` (40 mVppd) |
| 7. Idle to first error-free word within 500 ns | `wake_time` |
| 8. At most 16 pJ/bit at tt | `energy_per_bit` |
| Model against transistors within 20% | `model_agreement` |
| Logic bench, reset test and flow | `logic_failures`, `logic_cases`, `reset_unknowns`, `flow_drc`, `flow_setup_slack`, `flow_hold_slack`, `flow_derate` |

<!-- generated: igura.datasheet rows -->
Generated by `python -m igura.datasheet` from the reports of the CI run of 2026-12-23 on a clean clone of 5aa5b19.

| Row | Limit | Unit | tt | slow | fast | Source | Bench | Status |
|---|---|---|---|---|---|---|---|---|
| `prbs7_errors_tt` | at most 0 | bits | 0 |  |  | extracted | lane (`signoff/lane.toml`) | met |
| `prbs7_errors` | at most 0 | bits | 0 | 0 | 0 | extracted | lane (`signoff/lane.toml`) | met |
| `prbs7_bits_checked` | at least 127 | bits | 164 | 164 | 164 | extracted | lane (`signoff/lane.toml`) | met |
| `summer_eye_slow` | at least 50 | mV |  | 150.8 |  | extracted | lane (`signoff/lane.toml`) | met |
| `model_agreement` | at most 20 | % | 4.326 | 6.327 | 6.224 | model and extracted | lane (`signoff/lane.toml`) | met |
| `energy_per_bit` | at most 16 | pJ | 15.01 |  |  | extracted | lane (`signoff/lane.toml`) | met |
| `tail_tau_error` | -12 to 12 | % | 6.502 to 7.902 | 6.98 to 8.354 | 8.359 to 9.506 | extracted | tuning (`signoff/lane.toml`) | met |
| `tail_tau_error_stretch` | -8 to 8 | % | 6.502 to 7.902 | 6.98 to 8.354 | 8.359 to 9.506 | extracted | tuning (`signoff/lane.toml`) | stretch, missed |
| `slicer_offset_trimmed` | at most 8 | mV | 1.644 to 4.642 | 1.888 to 4.118 | 1.773 to 5.704 | extracted | offset (`signoff/lane.toml`) | met |
| `slicer_offset_untrimmed` | reported | mV | 7.429 to 44.7 | 9.039 to 58.61 | 8.007 to 38.12 | extracted | offset (`signoff/lane.toml`) | reported |
| `return_loss` | at least 8 | dB | 9.897 | 9.434 | 10.24 | schematic | pad (`signoff/lane.toml`) | met |
| `wake_time` | at most 500 | ns | 320 | 320 | 320 | extracted | wake (`signoff/lane.toml`) | met |
| `model_eye_slow` | at least 25 | mV |  | 129.8 |  | model | model (`signoff/lane.toml`) | met |
| `model_eye_slow_stretch` | at least 40 | mV |  | 129.8 |  | model | model (`signoff/lane.toml`) | stretch, met |
| `logic_failures` | at most 0 | cases | 0 |  |  | RTL | logic (`signoff/lane.toml`) | met |
| `logic_cases` | at least 8 | cases | 20 |  |  | RTL | logic (`signoff/lane.toml`) | met |
| `reset_unknowns` | at most 0 | bits | 0 |  |  | RTL | logic (`signoff/lane.toml`) | met |
| `flow_drc` | at most 0 | violations | 0 |  |  | routed logic | flow (`signoff/lane.toml`) | met |
| `flow_setup_slack` | at least 0 | ns | 0.1678 |  |  | routed logic | flow (`signoff/lane.toml`) | met |
| `flow_hold_slack` | at least 0 | ns | 0.0884 |  |  | routed logic | flow (`signoff/lane.toml`) | met |
| `flow_derate` | at least 5 | % | 5 |  |  | routed logic | flow (`signoff/lane.toml`) | met |
| `tap_delay` | at most 1 | UI | 0.5793 | 0.6737 | 0.4999 | extracted | lane (`signoff/lane.toml`) | met |
| `error_pairing` | at most 0 | bits | 0 | 0 | 0 | extracted | lane (`signoff/lane.toml`) | met |
| `prbs7_errors_settled` | at most 0 | bits | 0 | 0 | 0 | extracted | lane (`signoff/lane.toml`) | met |
| `cursor_fit` | at most 3 | mV | 0.5772 | 0.8535 | 0.8177 | model and extracted | lane (`signoff/lane.toml`) | met |
| `tail_tap_worth` | at least 8 | mV | 54.26 | 30.97 | 70.24 | model | lane (`signoff/lane.toml`) | met |
| `tuning_worth` | at least 0 | mV | 0 | -2.474 | 0.2673 | model | lane (`signoff/lane.toml`) | open: -2.47 mV at slow against 0, lane bench on the 450 ps target, extracted summer and filter, CI run of 2026-12-22 on 01e4ce8 |
| `word_bit_errors` | at most 0 | bits | 0 | 0 | 0 | schematic | cmos_tb (`signoff/lane.toml`) | met |
| `word_phase` | exactly 5 | edges | 5 | 5 | 5 | schematic | cmos_tb (`signoff/lane.toml`) | met |
| `stress_vce` | at most 1.6 | V | 1.455 to 1.508 |  |  | extracted | stress (`signoff/lane.toml`) | met |
| `stress_lv` | at most 1.32 | V | 1.38 to 1.38 |  |  | extracted | stress (`signoff/lane.toml`) | open: 1.380 V at 2.625 V, 1.26 V, 0 and 100 C against 1.32, missed after three attempts and pending, not out of reach, because the analysis names a remedy |
| `tuning_flag_cases` | at most 0 | cases | 0 | 0 | 0 | extracted | tuning (`signoff/lane.toml`) | met |
| `tuning_tau_error_samples` | -12 to 12 | % | -6.187 to 8.784 |  |  | extracted | tuning (`signoff/lane.toml`) | met |
| `tuning_flag_cases_samples` | at most 0 | cases | 0 |  |  | extracted | tuning (`signoff/lane.toml`) | met |
| `mux_decisions` | at most 0 | decisions | 0 |  |  | extracted | offset (`signoff/lane.toml`) | met |
| `calzero_residual` | at most 1 | mV | 0.08221 | 0.1315 | 0.06231 | schematic | ctle_tb (`signoff/lane.toml`) | met |
| `sampler_short_runs` | at most 0 | runs | 0 | 0 | 0 | schematic | sampler_tb (`signoff/lane.toml`) | met |
| `dac_settling` | at most 3.5 | ns | 6.597 | 7.337 | 6.477 | schematic | dac_tb (`signoff/lane.toml`) | open: 6.60 ns at tt, 7.34 at slow, 6.48 at fast against 3.5, missed after three attempts and pending, not out of reach |
| `dac_dnl` | at most 0.5 | LSB | 0.01937 | 0.02177 | 0.01665 | schematic | dac_tb (`signoff/lane.toml`) | met |
| `summer_bandwidth` | at least 6 | GHz | 6.86 | 6.19 | 7.63 | extracted | summer_tb (`signoff/summer.toml`) | met |
| `filter_tau_nominal` | -3 to 3 | % | -1.405 |  |  | extracted | filter_tb (`signoff/tail_filter.toml`) | met |
<!-- end generated -->

## Layout

![Summer layout (make layout-png)](summer_layout.png)

![Tail filter layout (make layout-png)](tail_filter_layout.png)

## Regenerating

The tables between the `generated` markers are written by `python -m igura.datasheet --run "CI run of DATE on a clean clone of COMMIT"` (`make datasheet RUN="..."`) from `build/signoff/{lane,summer,tail_filter}` of one whole `signoff run` of each configuration. The generator reads each report's spec check and its `spec/values.csv`, and the configurations for the limits, the conditions and each command bench's cells, which give its source. The wake bench's own figures are read from what it printed at each corner's run (`spec/wake/CORNER/command.log`). The logic's ports, sequence table, idle rules and registers are copied from the sections of [logic.md](logic.md) that their markers name, and `--logic-only` copies them alone, with no reports. A figure that the run did not give is printed as missing. The generator stops with an error, and leaves the page as it was, when a report, its spec check, a row or its values file is missing or cannot be read, or when the run was partial.
