# Igura

Igura is a 16 GBd NRZ receiver slice in IHP SG13G2, from the pad to a 64-bit word at 250 MHz, for the host-side electrical input of an optical module's retimer. The data path is HBT current-mode logic on 2.5 V. Bias, DACs, the CML to CMOS converters and the CMOS 1:8 demultiplexers run on 1.2 V. The equaliser is a CTLE, a half-rate loop-unrolled first tap and an IIR tap whose RC filter cancels the channel's long dielectric tail; the filter's capacitor bank is set by integration-level approximation tuning against the kit's resistor spread.

```
 rxp/rxn ── rx_pad ── ctle ── summer ──┬── even: sampler +h1, -h1 ── sel_mux ──┬── demux12 ── demux12 ──┐
                                 ▲     │   error sampler ── 4 GHz, 2 GHz FF     │   (4 GHz)    (2 GHz)   ├── 8 × cml2cmos ── demux18 ── 64 b @ 250 MHz
                                 │     └── odd:  sampler +h1, -h1 ── sel_mux ──┴── latch ── demux12 ─────┘
                                 └── tap ── tail_filter (rppd, cap_cmim banks) ── dfb_mux (16 Gb/s decided data)
 ck8p/ck8n ── clk_buf ── samplers, sel_mux, dfb_mux (delayed copy) ── cml_div2 (4 GHz) ── cml_div2 (2 GHz) ── cml2cmos ── word_div (shared ÷8)
```

The datasheet, with the pins, ratings, operating conditions, register map and every specification row's figure at each corner, is [doc/datasheet.md](doc/datasheet.md). The blocks, their ports, levels and codes are in [doc/lane.md](doc/lane.md). The summer and the tail filter are drawn in KLayout, and their layouts are described in [doc/layout.md](doc/layout.md). Each block is one SPICE subcircuit in `cells/`, with the reasons for its sizes beside the devices, and each has a plain ngspice testbench in `benches/`. The lane itself is `lane/lane.cir`, every block transistors.

The lane trains itself. A replica integrator in `rc_tune`, built from the tail filter's own rppd, a matched switch and cap_cmim, holds a level against a reference ladder, and the logic's 4-bit search (`rtl/rc_tune_ctrl.sv`) sets the tail capacitor code from its comparator, so the filter's time constant lands on its 450 ps target. That target comes from the tail the CTLE leaves at tt ([doc/equalisation.md](doc/equalisation.md)). The SystemVerilog logic in `rtl/` then trims the five slicers with `cal_zero` and `sel_force`, and trains h1, the tail amplitude and the error levels L11, L10 and L00 by sign-sign LMS ([doc/logic.md](doc/logic.md)). The NumPy model in `igura/model.py` ([doc/model.md](doc/model.md)) takes its pulse responses, tap pulses and threshold gains from transistor runs at each corner, gives the statistical eye, and runs the logic in Icarus through cocotb. The transistor lane at each corner runs on the codes that the logic found on the model.

## Results

The figures below come from the CI run of 2026-12-21 on commit 4c3234e (`make test` on a clean clone), the revision that drew the summer and the tail filter, before the logic's repairs, the flow, the wake bench and the tuning comparator's change of the same day. Their own figures are in [doc/logic.md](doc/logic.md), [doc/flow.md](doc/flow.md), [doc/wake.md](doc/wake.md) and [doc/attempts/rc_tune_comparator](doc/attempts/rc_tune_comparator), each with the run that made it. A whole CI run of this revision did not finish within the session, so the datasheet's generated tables (`make datasheet`) are still empty. The summer and the tail filter are simulated from their extracted layouts, capacitance only, and every other block from its schematic with estimated wire loads; a source of "extracted" below means that netlist. The wire from the summer to the samplers stays an estimate. Each lane run simulated 244 bits of PRBS7 at 16 GBd on transistors and compared 164 of them, one whole PRBS7 period and more, at the eight 2 Gb/s branches, plus two words of the simulated 1:8, with the codes that the logic found on the model at that corner. Model figures are estimates at 1e-12 with 1 mV rms noise and 0.02 UI rms jitter. The tail filter is tuned to 450 ps.

| Figure | tt | slow | fast | Limit | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | extracted, lane |
| Bits compared at the branches | 164 | 164 | 164 | at least 127 | extracted, lane |
| PRBS7 bit errors over the 106 bits sampled after 8 ns, when every DAC has settled | 0 | 0 | 0 | 0 | extracted, lane |
| Summer eye, smaller of the two split by the previous bit (mV) | 180.0 | 154.2 | 177.8 | at least 50 at slow, after extraction | extracted, lane |
| Summer eye over the bits after 8 ns (mV) | 180.5 | 158.0 | 178.7 | project figure | extracted, lane |
| Summer eye, horizontal opening at the slicers' thresholds (UI) | 0.91 | 0.85 | 0.90 | project figure | extracted, lane |
| Model against transistors, summer eye (%) | 3.7 | 4.1 | 3.5 | at most 20 | model and extracted, lane |
| Summer cursors fitted to the bits sent against the model's, worst of cursors 2 to 30 (mV) | 0.55 | 0.74 | 0.75 | at most 3 | extracted and model, lane |
| Model eye at the codes the logic trained (mV) | 157.3 | 128.9 | 153.4 | at least 25 at slow, with the extracted summer | model of the extracted blocks; model bench at slow, lane at tt and fast |
| Model eye at the model's best codes (mV) | 157.8 | 130.0 | 153.5 | project figure | model, lane |
| Model eye, tail tap off / trained at the fixed code 1000 / trained at the tuned code (mV) | 103.8 / 157.8 / 157.8 | 99.2 / 132.5 / 130.0 | 82.7 / 153.2 / 153.5 | project figures | model, lane |
| Worth of the tail tap, tuned code against tap off (mV) | 54.0 | 30.8 | 70.8 | at least 8 | model, lane |
| Worth of the tuning, tuned code against the fixed code 1000 (mV) | 0 | -2.47 | +0.34 | at least 0 (missed at slow, pending) | model, lane |
| Energy, both supplies, every 1:8 counted (pJ/bit) | 14.57 | 12.18 | 16.67 | at most 16 at tt | extracted, lane |
| Fed-back pulse at the filter after its sampling edge (UI) | 0.579 | 0.674 | 0.499 | at most 1 | extracted, lane |
| Error bits that disagree with the summer at their data bit | 0 of 18 | 0 of 19 | 0 of 19 | 0 | extracted, lane |
| Codes found: tail filter (rc), h1, tail, dlev | 1000, 40, 21, 54 | 0100, 40, 17, 53 | 1001, 39, 26, 53 | | extracted and model, lane |
| Tuned tail time constant, worst signed error at 0 and 100 °C (%) | +7.90 / +7.11 | +8.35 / +6.98 | +9.51 / +8.36 | within ±12 (±8 stretch) | extracted filter, tuning |
| Tuned tail time constant with mismatch, 4 seeds at 0 and 100 °C, range (%) | -6.19 to +8.78 | not run | not run | within ±12 | extracted filter, tuning |
| Resistor cases past the code range without their flag, plain and 4 seeds with mismatch | 0, 0 | 0 | 0 | 0 | extracted filter, tuning |
| Slicer offset after trim, worst of five, 20 seeds, as the decisions see it (mV) | 2.53 | not run | not run | at most 8 | extracted summer, offset |
| Slicer offset before trim, worst of five, 20 seeds (mV) | 43.1 | not run | not run | reported | extracted summer, offset |
| Clocked decisions through the muxes that disagree with the input, 4 mV either side of each threshold as the decisions see it, seeds 1 to 4 | 0, 0, 0, 0 | not run | not run | 0 | extracted summer, offset |
| Differential return loss to 8 GHz (dB) | 9.90 | 9.43 | 10.24 | at least 8 | schematic, pad |
| CTLE output with `cal_zero`, full-swing input (mV) | 0.08 | 0.13 | 0.06 | at most 1 | schematic, ctle_tb |
| DAC settling from the lane's start (ns) | 6.54 | 7.32 | 6.36 | at most 3.5 (missed, out of reach after three attempts, pending) | schematic, dac_tb |
| DAC DNL, worst of the x1, x4 and x8 DACs (LSB) | 0.019 | 0.022 | 0.017 | at most 0.5 | schematic, dac_tb |
| 1:8 at 2 Gb/s: bit errors in 16 words, word load edge | 0, 5 | 0, 5 | 0, 5 | 0, exactly 5 | schematic, cmos_tb |
| Summer main-path bandwidth, five sampler inputs and the wire to them (GHz) | 6.86 | 6.19 | 7.63 | at least 6 | extracted, summer_tb (`signoff/summer.toml`) |
| Tail filter time constant at code 1000 against its 450 ps target (%) | -1.41 | not run | not run | within ±3 at tt | extracted, filter_tb (`signoff/tail_filter.toml`) |

| Figure | 0 °C | 100 °C | Limit | Bench |
|---|---|---|---|---|
| Largest npn13G2 Vce at 2.625 V, active and idle (V) | 1.51 | 1.46 | at most 1.6 | stress, extracted |
| Largest lv MOS terminal voltage at 2.625 V and 1.26 V (V) | 1.377 | 1.380 | at most 1.32 (missed after three attempts, pending a redesigned CMOS block) | stress, extracted |

| Logic bench (Icarus, cocotb, no analog corner), `signoff sim signoff/lane.toml logic`, 2026-12-21, this revision's RTL | Figure | Limit |
|---|---|---|
| Cases run | 20 | at least 8 |
| Cases failed | 0 | 0 |
| Output bits unknown after reset | 0 | 0 |

That CI run took 1579 s (26 minutes) on 8 cores. The lane's configuration spent 1256 s on specification rows and 275 s on its faults, and the two drawn blocks' configurations and the 480 Python tests ran beside it. An earlier clean-clone run of the same benches and blocks, before the tap delay measurement took a few missed decisions, gave identical figures in 1763 s and could not judge the model faults (`doc/failures/tap-delay-unsettled-decisions.md`).

Cells marked not run are not run in CI: the offset bench's 20 seeds and the tuning bench's 4 seeds run at tt, as signoff runs a mismatch row. The model bench runs at slow, where its row binds, and the lane prints the same model figures at every corner. The model's eye rows are read at the codes the logic trains on the model, and the model's best codes are printed beside them.

Ngspice's devices are silent in transient, so a lane run proves only that the bits it simulated were right; it is no error-rate estimate. The tuning worth is negative at slow because the CTLE's zero follows the same RC as the filter, and the drawn CTLE's extra boost and longer tail at the slow corner suit the slow HBTs. Three attempts and the remedy are in [doc/attempts/tuning_worth](doc/attempts/tuning_worth) and [doc/equalisation.md](doc/equalisation.md). The crossed corners are in [doc/crossed.md](doc/crossed.md), and the rows not met or not built yet, with their reasons, in [signoff/pending](signoff/pending).

The plots below are drawn by `python -m igura.plots` from the lane bench's run at tt and the model bench's run at slow of that CI run.

![Summer eye at tt, lane bench, extracted summer and filter](doc/summer_eye_tt.png)

![The logic's training on the model at tt](doc/training_tt.png)

![Model eye at slow, 1e-12 estimate](doc/model_eye_slow.png)

## Set-up and use

On a fresh clone:

```
make lane      # the lane at tt: block runs, the model, training on the model, PRBS7 on transistors
make layout    # the summer and the tail filter drawn in KLayout into build/gds (make test does it first)
make flow      # the logic through OpenROAD-flow-scripts, routed and timed at slow and fast
make test      # the Python tests, then signoff run on every configuration in signoff/
make crossed   # every block bench at five crossed corners, results into doc/crossed.md (not in CI)
make studies   # the CTLE against the tail tap, the lane at slow with the tap off, the eye against the tail's
               # time constant, and the lane with the tail tap reversed (not in CI)
```

`make lane CORNER=slow` runs another corner, and `make layout-png` draws the two layouts' figures in doc/. After a whole `make test`, `make datasheet RUN="CI run of DATE on a clean clone of COMMIT"` writes the datasheet's tables of figures from the reports in `build/signoff`, and `.venv/bin/python -m igura.datasheet --logic-only` copies the logic's ports, sequence, idle rules and registers from doc/logic.md alone. Every target builds a Python environment in `.venv` first.

## Sign-off

The project's sign-off is `signoff`, a tool the project needs on the machine; the project writes no runner or judge of its own. `signoff run signoff/lane.toml` runs the block, tuning, offset, model, logic, flow, wake, stress and lane benches at the typical, slow and fast corners, plants the four faults in `tests/faults/` (a DAC bit drawn at the wrong weight, caught by the DNL row; the retimer's word left out of reset, caught by the reset test; the summer's tap ports swapped, caught by the model's eye row at slow; the CTLE's loads drawn a decade short, under which the model bench's tap delay run loses too many decisions to give the row a value, so it stays in as a listed miss on the pending list), and holds every figure to the specification's limits in `signoff/lane.limits.toml`, an exact copy of the locked limits. `signoff/summer.toml` and `signoff/tail_filter.toml` run the kit's DRC, LVS and capacitance extraction on the two drawn blocks and judge their own rows on the extracted netlists; the tail filter's configuration plants the layout fault (a plate's via stack stopped one layer short, caught by LVS). `make test` runs the three configurations side by side. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Packages

- ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, KLayout (`klayout`, which draws from the kit's PCell library), Icarus Verilog (`iverilog`, `vvp`), Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (the logic's flow), and `signoff`, all on the machine. CI installs Debian's `iverilog`, `make` and `python3-venv` at pinned versions where they are missing.
- Python 3 with numpy, scipy, scikit-rf (the channel fit), matplotlib (the plots), pytest and cocotb (the logic's bench and training), installed into `.venv` from `requirements.txt`, which pins every package to the version the project runs with. The channel's netlist is judged by its response in ngspice, not by the last digits of a fit, so a ladder regenerated on another host passes the same test.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | block testbenches, plain ngspice decks, and the Icarus harness of the tuning search |
| `lane/` | the lane netlist |
| `layout/` | one KLayout script for each drawn block, and the renderer of their figures |
| `rtl/` | the SystemVerilog logic, one module a file |
| `flow/` | the logic's design configuration, constraints and hooks for OpenROAD-flow-scripts |
| `channel/` | the channel model's generator, its netlist and notes |
| `igura/` | the command benches (lane, model, tuning, offset, logic, flow, wake, stress), the datasheet's generator, measurements, the model, codes and plots |
| `signoff/` | the sign-off configuration, the locked limits, the pending list, and the crossed and study configurations |
| `tests/` | Python tests; `tests/cases` holds inputs the project wrote, `tests/faults` the planted faults, `tests/logic` the logic's cocotb cases |
| `doc/` | design notes, the review table, failure notes, recorded attempts and plots |
