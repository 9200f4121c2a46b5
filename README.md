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

All figures below come from one CI run of this revision (`signoff run signoff/lane.toml` on a clean clone, 2026-12-20), on the schematic with estimated wire loads; nothing is extracted yet. Each lane run simulated 334 bits of PRBS7 at 16 GBd on transistors and compared 254 of them at the eight 2 Gb/s branches, plus the simulated 1:8's words, with the codes that the logic found on the model at that corner. Model figures are estimates at 1e-12 with 1 mV rms noise and 0.02 UI rms jitter.

| Figure | tt | slow | fast | Limit | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared at the branches | 254 | 254 | 254 | at least 127 | schematic, lane |
| Summer eye, smaller of the two split by the previous bit (mV) | 177.7 | 165.9 | 180.7 | at least 50 at slow, after extraction | schematic, lane |
| Summer eye, horizontal opening at the slicers' thresholds (UI) | 0.88 | 0.87 | 0.90 | project figure | schematic, lane |
| Model against transistors, summer eye (%) | 1.9 | 2.8 | 1.9 | at most 20 | model and schematic, lane |
| Model eye at the codes found (mV) | 140.7 | 127.9 | 145.5 | project figure | model, lane |
| Model eye at the model's best codes (mV) | not run | 132.3 | not run | at least 25 at slow, with the extracted summer | model, model |
| Model eye, tail tap off / fixed code 1000 / tuned code (mV) | not run | 115.6 / 137.6 / 132.3 | not run | project figures | model, model |
| Energy, both supplies, every 1:8 counted (pJ/bit) | 14.59 | 12.93 | 16.62 | at most 16 at tt | schematic, lane |
| Fed-back pulse at the filter after its sampling edge (UI) | 0.574 | 0.667 | 0.495 | at most 1 | schematic, lane |
| Error bits that disagree with the summer at their data bit | 0 of 26 | 0 of 28 | 0 of 23 | 0 | schematic, lane |
| Tail code found by the replica and the logic | 1000 | 0100 | 1001 | | schematic, lane |
| Tuned tail time constant, worst signed error at 0 and 100 °C (%) | +7.47 / -7.19 | +8.38 / +6.72 | +8.20 / -8.31 | within ±12 (±8 stretch) | schematic, tuning |
| Slicer offset after trim, worst of five, 20 seeds (mV) | 2.84 | not run | not run | at most 8 | schematic, offset |
| Slicer offset before trim, worst of five, 20 seeds (mV) | 36.4 | not run | not run | reported | schematic, offset |
| Differential return loss to 8 GHz (dB) | 9.90 | 9.43 | 10.24 | at least 8 | schematic, pad |
| CTLE output with `cal_zero`, full-swing input (mV) | 0.08 | 0.13 | 0.06 | at most 1 | schematic, ctle_tb |
| DAC settling from the lane's start (ns) | 6.54 | 7.32 | 6.36 | at most 3.5 (missed, pending) | schematic, dac_tb |

| Figure | 0 °C | 100 °C | Limit | Bench |
|---|---|---|---|---|
| Largest npn13G2 Vce at 2.625 V, active and idle (V) | 1.51 | 1.45 | at most 1.6 | stress |
| Largest lv MOS terminal voltage at 2.625 V and 1.26 V (V) | 1.40 | 1.38 | at most 1.32 (missed, pending) | stress |

| Logic bench (Icarus, cocotb, no analog corner) | Figure | Limit |
|---|---|---|
| Cases run | 13 | at least 8 |
| Cases failed | 1 (listed miss, pending) | 0 |
| Output bits unknown after reset | 0 | 0 |

That CI run took 59 minutes on 8 cores, 51 of them in the specification rows and 6 in the faults, against the 30 minutes aimed at. The three lane runs (about 25 CPU minutes each, most of it the 334-bit transistor run) and the offset bench's 20 seeds are the longest parts. After that run `sampler_tb` was repaired at the fast corner and rerun alone at tt, slow and fast. The front-end runs now hold the bench clock until the supplies are up, and the model bench then gave the same eye at tt, slow and fast to within 0.01 mV. The summer fault was replaced by a fault in the CTLE's loads. Nothing else that the benches simulate changed.

Cells marked not run are not run in CI: the model bench runs at slow, where its row binds, and the offset bench's 20 seeds at tt, as signoff runs a mismatch row. The lane prints its own model eye at every corner.

Ngspice's devices are silent in transient, so a lane run proves only that the bits it simulated were right; it is no error-rate estimate. The slow corner's eye is the schematic's, while the specification binds it after extraction. The lane at slow with the tail code set to 0 (`make studies`, same day) also ran without error, with a summer eye of 160.7 mV and a model eye of 115.6 mV, so the tail tap is worth about 5 mV of the transistors' eye and 12 mV of the model's at slow. The split between the CTLE and the tail tap is in [doc/equalisation.md](doc/equalisation.md), the crossed corners in [doc/crossed.md](doc/crossed.md), and the rows not met or not built yet, with their reasons, in [signoff/pending](signoff/pending).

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
