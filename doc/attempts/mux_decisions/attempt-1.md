# mux_decisions, attempt 1

## Design

The row missed because the trims came from gain-stage thresholds, and the latches add several millivolts of their own (`doc/failures/offset-latch-path.md`). The `offset` bench now measures each slicer's latch offset through its decisions in the untrimmed run: after the sweeps a servo nulls each gain stage with a bench current into its threshold nodes, and once the clock runs a five-step successive approximation (24 uA down to 1.5 uA) moves that current by the slicer's decisions at its slave. The latch offset is the difference of the two currents times the trim DAC's threshold per ampere. The search, the residuals and the placing of the holds all use the thresholds as the decisions see them. The holds themselves, 4 mV either side for three clock periods through the muxes, are as before, and run after the sweeps of the run at the codes found.

## Result

`signoff sim -j 3 signoff/lane.toml offset --corner tt --samples 20` (schematic, 2026-12-21):

| Seed | `mux_decisions_wrong` | Smallest margin (mV) | `trimmed_mv` |
|---|---|---|---|
| 1 | 0 | 3.12 | 2.17 |
| 2 | 0 | 3.27 | 2.27 |
| 3 | 0 | 3.03 | 1.97 |
| 4 | 0 | 2.87 | 1.98 |

Before the change the same seeds gave 6, 0, 2 and 0 wrong decisions. Over all 20 seeds `trimmed_mv` is at most 3.01 mV and no search railed.

## Outcome

Met. The bench's CPU for the 20 seeds rose from 1164 s to 1670 s (`/usr/bin/time`, user and system, same machine and day), which works against CI's 30-minute aim ([ci-time.md](../../ci-time.md)).
