# stress_lv, attempt 2

## Design

`demux18` and `word_div` became static transmission-gate master-slave flip-flops, so every node is driven in both clock phases, and the unused 1 GHz and 500 MHz flops of `word_div` were removed (`doc/failures/cmos-tspc-overshoot.md`).

## Result

The same stress bench at 2.625 V and 1.26 V, on the schematic on 2026-12-20, gave `lv_max_v` 1.396 V at 0 C and 1.377 V at 100 C, both on `xw0.xd2n` in `demux18`'s data delay chain, and 1.358 V in idle. `vce_max_v` was 1.508 V and 1.454 V, under 1.6 V.

## Outcome

Missed by 57 mV. No node floats any more. The remaining overshoot is Miller coupling on the outputs of ordinary static gates: about 90 to 119 driven nodes pass a rail by up to 140 mV for a few picoseconds, in the data delay chain, the flops' 0.3 um keepers, and the converters' output stage driving a bare 3 fF pin (`doc/failures/cmos-miller-overshoot.md`). The next attempt loads each such output well above its overlap capacitance and puts the branch wires into the lane.
