# Training length compared through an adder

The sequencer ended training when `dwells + 1 >= TRAIN_DWELLS`, so a 16-bit increment and a 16-bit compare sat in front of the dwell counter's enable. Before placement at slow it had -0.79 ns of setup slack at `control.dwells[11]` (OpenSTA on the flow's synthesis, 2026-12-21).

## Fix

The counter now counts the dwell in progress from 1, so it is compared with `TRAIN_DWELLS` directly. The count of dwells that ends training is unchanged, including the wrap of the 16-bit counter.
