# Lane energy at the limit

The first lane run at tt without errors in the analogue path gave 15.86 pJ/bit against 16: 236 mW from vcc, 11 mW from vdd and 6.4 mW for the nine 1:8s.

Cause: every CML latch ran at 1 mA, including the twenty in the second 1:2 stage and the two of the error path's 2 GHz flip-flop, which take 4 Gb/s and 2 Gb/s data.

Fix: `cml_latch` takes a `units` parameter (tail units of 100 uA, with the load resistor scaled to keep 0.3 V of swing), and `demux12` passes it on. The second stage and the 2 GHz flip-flop run at 0.4 mA.
