# Drawn tail filter slow by the wiring on its filter nodes

The first drawing of `tail_filter` kept the schematic's plates. Extracted, `filter_tb` at tt gave 329.3, 475.5 and 829.6 ps at codes 0000, 1000 and 1111, against 296.7, 443.5 and 806.3 ps on the schematic (`signoff sim signoff/tail_filter.toml filter_tb --corner tt`, with and without `--schematic`, 2026-12-21). Code 1000 was 5.7% over its 450 ps target, outside the ±3% of `filter_tau_nominal`.

That drawing's fp node carried 29.1 fF that the schematic does not: 17.9 fF to gnd, mostly from the TopMetal1 spine that joins the plates and ran 25 um past the lowest plate, 10.2 fF of fringe to the bank's own bottom plates, and 1.0 fF to et, cm and the gate lines. The unselected plates' bottom nodes gain their own wire, which adds to what each off plate keeps. Together they moved codes 1000 and 0000 by 32 and 33 ps, 50 and 51 fF at the 640 ohm filter resistor, and code 1111 by 23 ps.

The spine now stops at the lowest plate, and both allowances of the cell rose by what the extraction still adds (`cpar_low` 116.4 to 163.4 fF, `cpar_high` 137 to 185 fF), so the main plates shrink and their switches and leaks follow. The drawing made from the trimmed cell carries 27.2 fF on fp (15.7 fF to gnd, 10.5 fF to the bottom plates) and gives 296.3, 443.7 and 801.9 ps extracted, code 1000 at -1.41%. The ratios of codes 0000 and 1111 to code 1000 (0.668 and 1.807) stay within 1% of the schematic's before the trim (0.669 and 1.818). The schematic alone now runs at 265.4, 413.3 and 779.7 ps, so a deck that simulates the schematic of `tail_filter` no longer shows the drawn time constant.
