# rc_tune constant-gm line for the comparator

We tried a beta multiplier (`ng`) for the tail of the comparator's second pair, so that its gain would be a ratio of rppd values at every corner. Two failures came out of it, and the line was not kept.

## Held by its start-up

The line has a second state with no current, and needs a start-up. The first start-up sensed `ng` with a 2 by 1 um nmos against a 0.5 by 4 um pmos on `pb`. In a DC operating point of the comparator section at tt and 27 C, `ng` sat at 0.23 V, the sense device could not pull the start-up's gate below 0.34 V, and the start-up device kept pulling current out of the pmos diode. The line then ran at a current set by the start-up, not by its resistor.

Cause: the core runs in weak inversion with `ng` at 0.11 to 0.28 V over the corners, so a small sense device on that gate carries less than the pull-up.

Fix: a sense device of the core diode's size (8 by 1 um) and a 0.5 by 10 um pull-up. The start-up's gate then sat at 2 to 5 mV at tt, slow and fast, 0 and 100 C, and the resistor's drop was 58 mV at tt and 27 C and 78 mV at fast and 100 C, as kT/q ln 4 in weak inversion predicts.

## Too slow after power-up

With the line in the cell, `signoff sim -j 1 signoff/lane.toml tuning --corner slow --at temp=0,100 --samples 4` (2026-12-21) read the high flag case at 0 C (level 0.975, scale 0.40) below tap 16, the first decision after the integration. The bench's replica deck, rerun with the comparator's nodes saved, showed `ng` still rising 76 ns after power-up (0.200 V at 40 ns, 0.276 V at 76 ns), so the second stage ran on part of its current.

Cause: the core carries 2 to 5 uA into about 0.5 pF of gate on `ng`, and near its operating point its two branches differ little in current, so it closes the last part of its swing slowly. The search starts 12 ns after the bias lines come up.

Fix: the line was taken out. The second pair's tail went back to `nr` with a mirror ratio of 1.75 instead of 2 (doc/attempts/rc_tune_comparator/attempt-3.md), which keeps the pair out of triode at fast and 100 C.
