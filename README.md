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

@RESULTS@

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

The project's sign-off is `signoff`, a tool the project needs on the machine; the project writes no runner or judge of its own. `signoff run signoff/lane.toml` runs the block, tuning, offset, model, logic, stress and lane benches at the typical, slow and fast corners, plants the three faults in `tests/faults/`, and holds every figure to the specification's limits in `signoff/lane.limits.toml`, an exact copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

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
