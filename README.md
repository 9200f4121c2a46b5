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

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| PRBS7 bit errors, 16 GBd, tt | RESULT_ERRORS | 0 | RESULT_RUN | schematic |
| Bits compared at the eight 2 Gb/s branches | RESULT_BITS | at least 127 | RESULT_RUN | schematic |
| Summer eye, smaller of the two split by the previous bit | RESULT_EYE | at least 50 mVppd at slow after extraction | RESULT_RUN | schematic |
| Energy, both supplies, every 1:8 counted | RESULT_ENERGY | at most 16 pJ/bit | RESULT_RUN | schematic |
| Fed-back pulse at the filter after its sampling edge | RESULT_TAP | at most 1 UI | RESULT_RUN | schematic |
| Differential return loss to 8 GHz | RESULT_RL | at least 8 dB | RESULT_PAD | schematic |

Ngspice's devices are silent in transient, so a lane run proves only that the bits it simulated were right; it is no error-rate estimate. The rows not met or not built yet are listed, with their reasons, in [signoff/pending](signoff/pending).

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
