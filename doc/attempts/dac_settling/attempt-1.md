# dac_settling, attempt 1

## Design

The trim DAC's reference was the first thing the lane waited for: its nmos gate line held 63 fingers of 2 by 4 um and was charged by one unit tail's 100 uA, so `nr` was still rising 13 ns after a power-up. Commit 2217394 shrank the pmos mirror to 2 x 8 fingers of 5 by 0.3 um and the gate line to 126 fingers of 0.5 by 1 um, and `dac_tb` was changed to start as the lane does, with the rest of the lane's tail units on `vbn` (`doc/failures/trim_dac-slow-reference.md`).

## Result

`dac_tb` on that revision (`signoff sim signoff/lane.toml dac_tb --corner C`, schematic, 2026-12-20):

| Corner | `settle_ns` | `line_settle_ns` | `dnl_lsb` |
|---|---|---|---|
| tt | 6.54 | 5.75 | 0.019 |
| slow | 7.32 | 6.36 | 0.022 |
| fast | 6.36 | 5.65 | 0.017 |

The tt figures were run again before attempt 2 (`signoff sim signoff/lane.toml dac_tb --corner tt --out build/ds_dac_tt0`) and gave 6.537, 5.752 and 0.0194.

## Outcome

Missed by about 3 ns at every corner. Each DAC output followed a unit tail on `vbn` within about 1 ns, so the rest was the bias line itself.
