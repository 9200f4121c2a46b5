# Igura

Igura is a 16 GBd NRZ receiver slice in IHP SG13G2, from the pad to a 64-bit word at 250 MHz, for the host-side electrical input of an optical module's retimer. The data path is HBT current-mode logic on 2.5 V. Bias, DACs, the CML to CMOS converters and the CMOS 1:8 demultiplexers run on 1.2 V. The equaliser is a CTLE, a half-rate loop-unrolled first tap and an IIR tap whose RC filter cancels the channel's long dielectric tail; the filter's capacitor bank is set by integration-level approximation tuning against the kit's resistor spread.

```
 rxp/rxn ── rx_pad ── ctle ── summer ──┬── even: sampler +h1, -h1 ── sel_mux ──┬── demux12 ── demux12 ──┐
                                 ▲     │   error sampler ── 4 GHz, 2 GHz FF     │   (4 GHz)    (2 GHz)   ├── 8 × cml2cmos ── demux18 ── 64 b @ 250 MHz
                                 │     └── odd:  sampler +h1, -h1 ── sel_mux ──┴── latch ── demux12 ─────┘
                                 └── tap ── tail_filter (rppd, cap_cmim banks) ── dfb_mux (16 Gb/s decided data)
 ck8p/ck8n ── clk_buf ── samplers, sel_mux, dfb_mux (delayed copy) ── cml_div2 (4 GHz) ── cml_div2 (2 GHz) ── cml2cmos ── word_div (shared ÷8)
```

The blocks, their ports, levels and codes are in [doc/lane.md](doc/lane.md). Each block is one SPICE subcircuit in `cells/`, with the reasons for its sizes beside the devices, and each has a plain ngspice testbench in `benches/`. The lane itself is `lane/lane.cir`, every block transistors.

The lane trains itself. A replica integrator in `rc_tune`, built from the tail filter's own rppd, a matched switch and cap_cmim, holds a level against a reference ladder, and the logic's 4-bit search (`rtl/rc_tune_ctrl.sv`) sets the tail capacitor code from its comparator. The SystemVerilog logic in `rtl/` then trims the five slicers with `cal_zero` and `sel_force`, and trains h1, the tail amplitude and the error levels L11, L10 and L00 by sign-sign LMS ([doc/logic.md](doc/logic.md)). The NumPy model in `igura/model.py` ([doc/model.md](doc/model.md)) takes its pulse responses, tap pulses and threshold gains from transistor runs at each corner, gives the statistical eye, and runs the logic in Icarus through cocotb. The transistor lane at each corner runs on the codes that the logic found on the model.

## Results

All figures below come from one CI run of this revision (`make test` on a clean clone, 2026-12-21), on the schematic with estimated wire loads; nothing is extracted yet. Each lane run simulated 244 bits of PRBS7 at 16 GBd on transistors and compared 164 of them, one whole PRBS7 period and more, at the eight 2 Gb/s branches, plus two words of the simulated 1:8, with the codes that the logic found on the model at that corner. Model figures are estimates at 1e-12 with 1 mV rms noise and 0.02 UI rms jitter.

| Figure | tt | slow | fast | Limit | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared at the branches | 164 | 164 | 164 | at least 127 | schematic, lane |
| Summer eye, smaller of the two split by the previous bit (mV) | 174.9 | 160.0 | 178.9 | at least 50 at slow, after extraction | schematic, lane |
| Summer eye, horizontal opening at the slicers' thresholds (UI) | 0.88 | 0.86 | 0.90 | project figure | schematic, lane |
| Model against transistors, summer eye (%) | 2.4 | 4.6 | 1.8 | at most 20 | model and schematic, lane |
| Model eye at the codes found (mV) | 143.4 | 131.4 | 146.8 | project figure | model, lane |
| Model eye at the model's best codes (mV) | 143.7 | 131.4 | 147.0 | at least 25 at slow, with the extracted summer | model; model bench at slow, lane at tt and fast |
| Model eye, tail tap off / fixed code 1000 / tuned code (mV) | 105.1 / 143.7 / 143.7 | 114.7 / 136.7 / 131.4 | 90.6 / 142.3 / 147.0 | project figures | model, lane |
| Energy, both supplies, every 1:8 counted (pJ/bit) | 14.58 | 12.97 | 16.67 | at most 16 at tt | schematic, lane |
| Fed-back pulse at the filter after its sampling edge (UI) | 0.574 | 0.667 | 0.496 | at most 1 | schematic, lane |
| Error bits that disagree with the summer at their data bit | 0 of 18 | 0 of 18 | 0 of 17 | 0 | schematic, lane |
| Codes found: tail filter (rc), h1, tail, dlev | 1000, 38, 16, 54 | 0100, 38, 13, 53 | 1001, 37, 20, 53 | | schematic and model, lane |
| Tuned tail time constant, worst signed error at 0 and 100 °C (%) | +7.49 / -7.22 | +8.42 / +6.80 | +8.17 / -8.33 | within ±12 (±8 stretch) | schematic, tuning |
| Slicer offset after trim, worst of five, 20 seeds, as the decisions see it (mV) | 3.01 | not run | not run | at most 8 | schematic, offset |
| Slicer offset before trim, worst of five, 20 seeds (mV) | 36.0 | not run | not run | reported | schematic, offset |
| Clocked decisions through the muxes that disagree with the input, 4 mV either side of each threshold as the decisions see it, seeds 1 to 4 | 0, 0, 0, 0 | not run | not run | 0 | schematic, offset |
| Differential return loss to 8 GHz (dB) | 9.90 | 9.43 | 10.24 | at least 8 | schematic, pad |
| CTLE output with `cal_zero`, full-swing input (mV) | 0.08 | 0.13 | 0.06 | at most 1 | schematic, ctle_tb |
| DAC settling from the lane's start (ns) | 6.54 | 7.32 | 6.36 | at most 3.5 (missed, out of reach after three attempts, pending) | schematic, dac_tb |
| DAC DNL, worst of the x1, x4 and x8 DACs (LSB) | 0.019 | 0.022 | 0.017 | at most 0.5 | schematic, dac_tb |
| 1:8 at 2 Gb/s: bit errors in 16 words, word load edge | 0, 5 | 0, 5 | 0, 5 | 0, exactly 5 | schematic, cmos_tb |

| Figure | 0 °C | 100 °C | Limit | Bench |
|---|---|---|---|---|
| Largest npn13G2 Vce at 2.625 V, active and idle (V) | 1.51 | 1.45 | at most 1.6 | stress |
| Largest lv MOS terminal voltage at 2.625 V and 1.26 V (V) | 1.371 | 1.375 | at most 1.32 (missed, out of reach after three attempts, pending) | stress |

| Logic bench (Icarus, cocotb, no analog corner) | Figure | Limit |
|---|---|---|
| Cases run | 13 | at least 8 |
| Cases failed | 0 | 0 |
| Output bits unknown after reset | 0 | 0 |

That CI run took 1332 s (22 minutes) on 8 cores: 1066 s of specification rows and 214 s of faults, with the Python tests run beside them. Two later runs of the same sources, with only documents changed, gave the same figures in 1364 s and 1546 s. The last one is the final run of this revision, and its rows took 1249 s because `cmos_tb` and the stress bench started about two minutes later. The lane, model and stress decks drive the lane from behavioural bench sources, so that ngspice does not shorten its steps at every corner of the 8 GHz clock, and take a 4 ps largest step. That halved their time, and moved the summer eye at tt by -1.8 mV of 175 on the same codes. The model bench at slow takes the lane's block runs at slow, which are the same decks, and the block benches were shortened where their figures did not move (`doc/ci-time.md`).

Cells marked not run are not run in CI: the offset bench's 20 seeds run at tt, as signoff runs a mismatch row. The model bench runs at slow, where its row binds, and the lane prints the same model figures at every corner.

Ngspice's devices are silent in transient, so a lane run proves only that the bits it simulated were right; it is no error-rate estimate. The slow corner's eye is the schematic's, while the specification binds it after extraction. The lane at slow with the tail code set to 0 (`make studies`, 2026-12-20, on the logic and the 334-bit run of that day) also ran without error, with a summer eye of 160.7 mV and a model eye of 115.6 mV. The split between the CTLE and the tail tap is in [doc/equalisation.md](doc/equalisation.md), the crossed corners in [doc/crossed.md](doc/crossed.md), and the rows not met or not built yet, with their reasons, in [signoff/pending](signoff/pending).

The plots below are drawn by `python -m igura.plots` from the lane bench's run at tt and the model bench's run at slow of that CI run.

![Summer eye at tt, lane bench, schematic](doc/summer_eye_tt.png)

![The logic's training on the model at tt](doc/training_tt.png)

![Model eye at slow, 1e-12 estimate](doc/model_eye_slow.png)

## Set-up and use

On a fresh clone:

```
make lane      # the lane at tt: block runs, the model, training on the model, PRBS7 on transistors
make test      # the Python tests, then signoff run on every configuration in signoff/
make crossed   # every block bench at five crossed corners, results into doc/crossed.md (not in CI)
make studies   # the CTLE against the tail tap, and the lane at slow with the tap off (not in CI)
```

`make lane CORNER=slow` runs another corner. Every target builds a Python environment in `.venv` first.

## Sign-off

The project's sign-off is `signoff`, a tool the project needs on the machine; the project writes no runner or judge of its own. `signoff run signoff/lane.toml` runs the block, tuning, offset, model, logic, stress and lane benches at the typical, slow and fast corners, plants the three faults in `tests/faults/` (a DAC bit drawn at the wrong weight, caught by the DNL row; the retimer's word left out of reset, caught by the reset test; the CTLE's loads drawn a decade short, caught by the model's eye row at slow), and holds every figure to the specification's limits in `signoff/lane.limits.toml`, an exact copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Packages

- ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, Icarus Verilog (`iverilog`, `vvp`), and `signoff`, all on the machine. CI installs Debian's `iverilog` where it is missing.
- Python 3 with numpy, scipy, scikit-rf (the channel fit), matplotlib (the plots), pytest and cocotb (the logic's bench and training), installed into `.venv` from `requirements.txt`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | block testbenches, plain ngspice decks, and the Icarus harness of the tuning search |
| `lane/` | the lane netlist |
| `rtl/` | the SystemVerilog logic, one module a file |
| `channel/` | the channel model's generator, its netlist and notes |
| `igura/` | the command benches (lane, model, tuning, offset, logic, stress), measurements, the model, codes and plots |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and the crossed and study configurations |
| `tests/` | Python tests; `tests/cases` holds inputs the project wrote, `tests/faults` the planted faults, `tests/logic` the logic's cocotb cases |
| `doc/` | design notes, the review table, failure notes, recorded attempts and plots |
