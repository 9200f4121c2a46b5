# Summer output lines and the extracted bandwidth

The first drawn summer ran its output lines on Metal3 above the npn row, 106 um long and 4 um apart, with Metal2 risers from the collectors. `summer_bandwidth` held with almost nothing to spare: 6.05 GHz at slow against 6, where the schematic gives 6.52 GHz (`signoff sim signoff/summer.toml summer_tb --corner slow`, extracted, and `signoff sim signoff/lane.toml summer_tb --corner slow --schematic`, 2026-12-21). The extracted outp and outn carried 18.3 and 16.0 fF, of which 3.2 fF lay between them and so counts twice for the differential signal. outp was the larger because all of its risers went past outn to the far line.

We then tried the following, each on the extracted netlist at slow with the same command:

| Try | outp, outn (fF) | outp to outn (fF) | bw_ghz |
|---|---|---|---|
| Metal3 lines above the row, first layout | 18.3, 16.0 | 3.2 | 6.05 |
| one 6.7 um npn pitch, 88 um lines that change places at the pins | 14.6, 14.5 | 3.0 | 6.09 |
| the same lines moved to Metal5 | 14.3, 14.2 | 2.8 | 6.11 |
| Metal5 lines over the row, 2.5 um apart, Metal3 stubs | 13.3, 13.1 | 3.5 | 6.12 |
| Metal5 lines over the row, 4 um apart | 13.1, 13.0 | 2.6 | 6.16 |
| Metal5 lines 6.5 um apart, 0.5 um stubs | 13.8, 13.7 | 2.2 | 6.15 |
| Metal5 lines 4 um apart, 0.5 um stubs (kept) | 13.0, 12.9 | 2.5 | 6.17 |

Moving the same lines from Metal3 to Metal5 lowered each net by only 0.3 fF. Placing them over the row, with short Metal3 stubs in place of the long Metal2 risers, did more. Wider spacing cuts the coupling, but at 6.5 um the longer stubs added more to ground than the coupling gave back, so 4 um was kept. With the main tails then set crosswise the same run gives 6.19 GHz, a margin of 0.19 GHz at slow. A larger margin would have to come from the circuit rather than the wiring.
