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

## Results

All figures below come from one `signoff run signoff/lane.toml` on 2026-12-20 (the CI run of this revision), on the schematic with estimated wire loads; nothing is extracted yet. Each lane run simulated 334 bits of PRBS7 at 16 GBd and compared 254 of them at the eight 2 Gb/s branches, plus three 8-bit words of the simulated 1:8. The branch map was the same at all three corners.

| Figure | tt | slow | fast | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors | 0 | 0 | 0 | 0 | lane |
| Bits compared at the branches | 254 | 254 | 254 | at least 127 | lane |
| Summer eye, smaller of the two split by the previous bit (mV) | 172.5 | 159.9 | 176.7 | at least 50 at slow, after extraction | lane |
| Energy, both supplies, every 1:8 counted (pJ/bit) | 14.18 | 12.56 | 16.19 | at most 16 at tt | lane |
| Fed-back pulse at the filter after its sampling edge (UI) | 0.574 | 0.668 | 0.494 | at most 1 | lane |
| Error bits that disagree with the summer at their data bit | 3 | 3 | 3 | 0 (missed, pending) | lane |
| Differential return loss to 8 GHz (dB) | 9.90 | 9.43 | 10.24 | at least 8 | pad |
| CTLE output with `cal_zero`, full-swing input (mV) | 0.08 | 0.13 | 0.06 | at most 1 | ctle_tb |

| Figure | 0 °C | 100 °C | Limit | Bench |
|---|---|---|---|---|
| Largest npn13G2 Vce at 2.625 V, active and idle (V) | 1.51 | 1.45 | at most 1.6 | stress |
| Largest lv MOS terminal voltage at 2.625 V and 1.26 V (V) | 1.57 | 1.50 | at most 1.32 (missed, pending) | stress |

Ngspice's devices are silent in transient, so a lane run proves only that the bits it simulated were right; it is no error-rate estimate. The slow corner's eye is the schematic's, while the specification binds it after extraction. The rows not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending).

![Summer eye at tt](doc/summer_eye_tt.png)

## Set-up and use

On a fresh clone:

```
make lane    # the lane at tt: errors, bits, summer eye and energy
make test    # the Python tests, then signoff run on every configuration in signoff/
```

`make lane CORNER=slow` runs another corner. Both targets build a Python environment in `.venv` first.

## Sign-off

The project's sign-off is `signoff`, a tool the project needs on the machine; the project writes no runner or judge of its own. `signoff run signoff/lane.toml` runs the block and lane benches at the typical, slow and fast corners and holds every figure to the specification's limits in `signoff/lane.limits.toml`, an exact copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Packages

- ngspice with the IHP SG13G2 PDK under `PDK_ROOT`, and `signoff`, both on the machine.
- Python 3 with numpy, scipy, scikit-rf (the channel fit), matplotlib (the plots) and pytest, installed into `.venv` from `requirements.txt`.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `benches/` | block testbenches, plain ngspice decks |
| `lane/` | the lane netlist |
| `channel/` | the channel model's generator, its netlist and notes |
| `igura/` | the lane and stress benches, measurements, codes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | Python tests; `tests/cases` holds inputs the project wrote |
| `doc/` | design notes, the review table, failure notes and plots |
