# Layout of the summer and the tail filter

The summer and the tail filter, with both capacitor banks, are drawn in KLayout from the kit's PCells by one short script each (`layout/summer.py`, `layout/tail_filter.py`). `make layout` runs them in KLayout's batch mode and writes `build/gds/summer.gds` and `build/gds/tail_filter.gds`, which are never committed. Every port is labelled on metal in the top cell. `make layout-png` draws the two figures below with `layout/render.py`.

Each block has its own configuration of kind analog (`signoff/summer.toml`, `signoff/tail_filter.toml`), which runs the kit's DRC, matches the layout against the cell in `cells/` by LVS, extracts capacitance only, and judges one row on the extracted netlist. The lane's configuration lists both blocks with their layouts, so every bench of `signoff/lane.toml` (lane, model, tuning, offset, stress and the block benches) simulates their extracted netlists, and the other blocks stay schematic. The wire from the summer to the five samplers, about 200 um, is not in either layout. It stays a 40 fF estimate a side in the lane deck and in `summer_tb`, which say so.

## Summer

![summer layout](summer_layout.png)

- Every npn13G2 sits on one 6.7 um pitch, where the PCells' pSD frames abut. The main pair is in the middle under its two loads, and the tap slices go out from it in one row, 5, 3 and 1 to the left and 4, 2 and 0 to the right, so the heaviest slices sit nearest the main pair and the output pins.
- outp and outn run on Metal5 over the npn row, 4 um apart, and change places at the pins so that both nets see the same risers and crossings. This spacing left the most bandwidth of the six tried (failure note summer-output-lines).
- Each main tail is split into 8 and 7 fingers set crosswise in two rows, so the two tails share a centroid.
- The lv gate switches stand in a row under the tails, one group for each slice, with the ground bar and substrate ties between them and the tails.

The block measures 96.1 by 91.75 um (8817 um²).

## Tail filter

![tail filter layout](tail_filter_layout.png)

- The fp and fn halves are one cell and its mirror. Each half carries its filter node on a TopMetal1 spine, with the low bank outward of it and the high bank inward, each plate with its switch, leak and gate lines beside it, so both halves are wired alike.
- The spine stops at the lowest plate. The first drawing ran it 25 um further (failure note tail_filter-extracted-wiring).
- The decoder's lv devices stand in one row under a routing channel at the bottom, away from the filter nodes. The buffer pair, its tail and the filter resistors sit at the top, mirrored about the tail.
- Device sizes are read from the cell's own `.param` lines, so the cell stays the one source of every plate, switch and leak.

The block measures 18,779 um².

## Extraction

The extracted filter node carries about 27 fF a side that the schematic did not, mostly the spine to gnd (15.7 fF) and fringe to the bank's bottom plates (10.5 fF). The off plates' bottom nodes gain their own wire too, and together they acted like 47 to 48 fF at the filter resistor. The cell's fixed allowances rose by that amount (`cpar_low` from 116.4 to 163.4 fF, `cpar_high` from 137 to 185 fF), so the main plates shrink and their switches and leaks follow. The schematic of the filter alone now runs 7% short at code 1000. Only the extracted netlist shows the drawn time constant.

The summer's outputs carry 13.0 and 12.9 fF of wire, and all its nets 280.5 fF.

| Figure | tt | slow | fast | Limit | Source |
|---|---|---|---|---|---|
| Summer main-path bandwidth, extracted (GHz) | 6.86 | 6.19 | 7.63 | at least 6 | `summer_tb` under `signoff/summer.toml` |
| Summer main-path bandwidth, schematic (GHz) | 7.21 | 6.52 | 7.98 | | `summer_tb --schematic` under `signoff/lane.toml` |
| Filter time constant at code 1000 against its 450 ps target, extracted (%) | -1.41 | | | within ±3 at tt | `filter_tb` under `signoff/tail_filter.toml` |
| Filter time constant at codes 0000, 1000 and 1111, extracted (ps) | 296.2, 443.7, 801.9 | | | | `filter_tb` |

The extracted figures come from the CI run of 2026-12-21 on this revision, the schematic's from `signoff sim` on the same date. At slow the summer keeps 0.19 GHz over its row. The drawn wiring costs about 5% of the bandwidth at every corner, and the output lines were already moved and spaced for it, so more margin must come from the circuit.

## In the lane

With both blocks extracted, the lane at slow gives a summer eye of 154.2 mV against 168.6 mV on the schematic, and the model eye at the trained codes 128.9 mV against 144.8 mV. Both rows keep a wide margin over their limits of 50 and 25 mV. The tuning row holds on the extracted filter, with its worst error +9.51% at fast and 0 C against +9.62% on the schematic. The replica's gate capacitor `XCf` in `rc_tune` was sized for the schematic's fixed share of the filter node, 116 fF of 703 fF, and the drawn filter carries 163 fF. It was kept, because the tuned time constant did not move by more than half a point at any corner. All figures are from the CI runs of 2026-12-21, before and after the layout.

## Fault

`tests/faults/tail_filter_plate_via.patch` stops the via stack under every bank plate one layer short, at Metal4, so each plate is left open from its switch and leak. DRC passes it, and LVS refuses it, which the `[[fault]]` of `signoff/tail_filter.toml` requires.

## Not done

Wire resistance is not extracted, as the specification asks for capacitance only. Antenna and density rules are not run by the sign-off for these blocks. The other blocks of the lane are not drawn.
