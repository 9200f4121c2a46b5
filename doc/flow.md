# Logic flow

The logic (`rtl/`, top `igura_logic`) is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the ihp-sg13g2 platform. The project adds only a design configuration and a few hooks (`flow/`), and `igura/flow.py` runs the stages and reads the flow's own reports. Synthesis reads every file of `rtl/` with the slang front end, because Yosys's own SystemVerilog front end takes no `return` in a function and no `import` inside a module.

`make flow` (or `signoff sim signoff/lane.toml flow --out build/flow`) runs the bench. The flow works in `$SIGNOFF_DIR/orfs`, which is emptied first, and writes nothing into `$FLOW_HOME`.

## Settings

| Variable | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | reads the RTL as written |
| `ABC_AREA` | 1 | the speed script adds a third of the cells as buffers |
| `CORNERS` | slow fast | repair and reports see both corners, as sign-off does |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.05 ns | margin between the flow's estimate and sign-off's timing |
| `REMOVE_ABC_BUFFERS` | 1 | the floorplan's repair stalls on the unbuffered reset tree (`doc/failures/flow-floorplan-reset-stall.md`) |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 50 %, 0.62 | |
| `MAKE_TRACKS` | `flow/tracks.tcl` | pitches of 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5, on the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3, read at the floorplan and used by placement's congestion estimate |
| `PRE_GLOBAL_ROUTE_TCL` | `flow/global_route.tcl` | adjustment 0.6 on Metal2 and Metal3 and 0.3 on Metal4 and Metal5 for global routing, which moves wire off Metal2 |
| `CTS_CLUSTER_SIZE`, `CTS_CLUSTER_DIAMETER`, `CTS_BUF_DISTANCE` | 8, 60 µm, 100 µm | the Liberty fanout limit of 8 binds the tree |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | repair after the tree with the clocks propagated |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | no decap cells |

`flow/post_cts.tcl` sets `::clock_tree_built`, sources the SDC again from `IGURA_SDC` (the flow has unset `SDC_FILE` by then), repairs setup and hold and legalises the placement.

## Constraints

The SDC is `flow/igura_logic.sdc`. Every stage loads the SDC written by the stage before it, and that file carries the derate, so the repairs after placement, after the tree and after global routing and the final timing all see it.

| Ports | Constraint | Reason |
|---|---|---|
| `clk_word` | 4 ns, 0.1 ns setup uncertainty | 250 MHz word clock from the lane's dividers |
| all timing | derate 0.95 early and 1.05 late, cell and net delays | on-chip variation |
| `word`, `err` | input delay 0.50 ns late, 0.20 ns early | the 1:8s launch on the same word clock with 218 to 430 ps from clock to output (cmos_tb, fast to slow), and 70 ps of wire on the late side |
| `rc_cmp`, `idle_request` | false path | asynchronous, each into a two-flop synchronizer |
| `rst` | false path | asynchronous set and clear; its release is synchronized in `reset_sync` and the clears it drives are timed from there |
| `reg_addr`, `reg_wdata`, `reg_write` | input delay 1.5 ns late, 0.6 ns early | the host's flops sit on the word clock behind a tree like the logic's own, which the flow builds 0.5 ns deep at fast and 1.1 ns at slow; an earliest change at the edge itself made the hold repair put a nanosecond of delay gates on every register write, and those then missed setup at slow |
| `reg_rdata`, `status`, `word128`, `word128_valid`, `clk_half` | output delay 1.0 ns, 0 early | `reg_rdata` is registered, and the host samples the outputs on the next edge |
| codes (`rc_*`, `trim_*`, `h1`, `tail`, `dlev`, `sel_force`, `cal_zero`, `bias_en`) | output delay 1.0 ns, 0 early | static DAC and switch inputs whose settling the sequencer counts in word clocks; a code must be whole by the next edge, with 1 ns for the wire across the lane |
| inputs, outputs | `sg13g2_buf_2` driver, 20 fF load | |

`clk_half` is a word-clock flop that only leaves the block. It is timed as data beside `word128`, with no clock of its own, because a generated clock on its port stopped timing-driven placement (`doc/failures/flow-clk-half-generated-clock.md`). The host samples `word128` on the rising edge of `clk_half`, a word clock after both leave their flops, so the shared output delay covers that capture.

## Bench figures

| Figure | Source |
|---|---|
| `cells` | standard cells after synthesis, `synth_stat.txt`, printed before placement starts |
| `drc_violations` | the detailed router's count (`5_2_route.json`, `detailedroute__route__drc_errors`) plus the items of the flow's KLayout deck run on `6_final.gds` with its density rules off (`block_drc.lyrdb`) |
| `density_items` | the items of the flow's own `drc` stage, which runs the same deck with its density rules on (`6_drc_count.rpt`), less those of the block run |
| `setup_slack_ns`, `hold_slack_ns` | worst of slow and fast, from `igura_timing.rpt` |
| `derate_pct` | the smaller of the late excess and the early shortfall of one path timed with and without the derate, from `igura_timing.rpt` |

`flow/report.tcl` writes `igura_timing.rpt` through the flow's `run` target after `finish`. It loads `6_final.odb` with the flow's two corners, the final SDC and the extracted `6_final.spef`, and takes the worst path of each corner and check. For the derate it times the worst register path at slow, removes the derate and times the same path again. Input delays are not derated, so that path starts at a clock pin. OpenSTA keeps delays in single precision, so the ratio of a path's sum of derated delays comes out within about 1e-5 % of the factor set, and the figure is printed to 0.001 %. A stage that fails, and a report that is missing or can't be read, fails the bench with no figures after `cells`.

The density rules of the kit's deck hold the whole chip: a global density of each layer and the coverage of every 800 by 800 um window. The kit's own filler fills only inside a chip's seal ring, so a block cannot meet them alone, and `signoff` likewise runs a block's DRC without them unless it is a finished tile. The bench therefore counts the deck's other rules in `drc_violations` and prints the density items apart, so they stay visible for the chip.

## Results

The bench runs the flow on 4 threads. The runs below used the committed configuration, on 2026-12-21, with the flow's slow and fast corners.

### Pipelined LMS

With the LMS's vote pipelined (`doc/logic.md`, Training), the trim judge's count split by halves and the PRBS checkers' count and recurrence check split over two clocks, the logic maps to 20,911 cells (`synth_stat.txt`, 3.04e5 µm²). The bench on that RTL (`signoff sim signoff/lane.toml flow --out build/flow_lmsp2`, 23:41 to 00:12 UTC) finished every stage and met all four rows:

| Figure | Value |
|---|---|
| `cells` | 20911 |
| `drc_violations` | 0 |
| `density_items` | 18 |
| setup slack, slow / fast (ns) | 0.126 / 1.546 |
| hold slack, slow / fast (ns) | 0.116 / 0.102 |
| `derate_pct` | 5.000 |

Its stage times were 28 s (synth), 25 s (floorplan), 136 s (place), 55 s (cts), 1174 s (route), 104 s (finish), 306 s (drc, with the block DRC's 190 s beside it) and 21 s (timing report), 1848 s in all. The worst setup path at slow runs from the trim judge's count of a word's ones (`odd_vote.word_ones[1]`) to its threshold (`odd_vote.to_half[16]`).

In the CI run of 2026-12-22 on a clean clone of 9e790dc the bench ran beside the lane's simulations. signoff started it 21 minutes into the run, and it took 2395 s, with the figures of the table above.

### Wider trims

After the trims went to four unit DACs (the LMS's scale of the error trim and the common offset, a railed search keeping its end code) and the trim judge's tallies were narrowed to 14 bits (`doc/failures/logic-trim-judge-timing.md`), the logic maps to 20,642 cells. The bench (`signoff sim signoff/lane.toml flow --out build/runs/flow_x4b`, 2026-12-22, beside other simulations) met all four rows with no DRC violation, 18 density items, setup slack of 0.168 ns at slow and 1.555 ns at fast, and hold slack of 0.146 ns at slow and 0.088 ns at fast. The worst setup path at slow runs from the sequencer's state (`control.state[2]`) to the PRBS31 checker's `counted_tail_zero`. Its stages took 1152 s, 740 s of it in the route.

The run before it (`--out build/flow_lmsp`, 23:11 to 23:36 UTC) had every split but the recurrence check's, mapped to 20,787 cells and finished in 1515 s with no violation. It missed setup by 0.133 ns at slow on one endpoint only, `prbs7.counted_clean` (`doc/failures/logic-prbs-checker-timing.md`).

A first start on the pipelined vote alone was stopped in finish, because an RTL edit had made the flow's make run synthesis again (`doc/failures/flow-rtl-edit-during-run.md`). Its route stage had ended with no violation after 1320 s. The flow's estimate after global routing put its worst setup slack at -0.57 ns (`even_vote.word_ones[4]`), while its routed design extracted with OpenRCX in a scratch script (not committed) gave +0.29 ns on the same path. The estimates after global routing are pessimistic here, so the repair after global routing still works on paths that meet after extraction.

### Single-clock LMS

The RTL with the LMS's vote in one clock mapped to 28,912 cells (`synth_stat.txt`, 3.31e5 µm²), and about 10,500 of them were the vote sums. Its worst register path at slow before placement arrived at 20.0 ns against the 4 ns word clock, from a vote weight (`training.weight[121]`) to a level register, and so the repairs after the tree and after global routing ran until the bench's time-out without closing it.

The bench on that RTL (`signoff sim signoff/lane.toml flow --out build/flow_run`, 17:52 to 18:33 UTC, on 3 threads) printed `cells = 28912` and stage times of 57 s (synth), 46 s (floorplan), 322 s (place) and 519 s (cts), and was stopped at its 40-minute time-out during detailed routing, so it gave no figures. The flow's own metrics after global routing (`5_1_grt.json`, both corners, derate in force) were a worst setup slack of -15.70 ns and a worst hold slack of 0.063 ns.

To prove the flow to the end at the merged logic's size, it was also run under `build/`, on 3 threads, on a stand-in RTL in which `lms` and `prbs_checker` were replaced by small modules with the same ports (not committed). Two such runs gave these stage times in seconds:

| Stage | Stand-in, 50 % utilization | Stand-in, 35 % utilization |
|---|---|---|
| synth | 23 | 19 |
| floorplan | 31 | 22 |
| place | 141 | 84 |
| cts, with the repair in `post_cts.tcl` | 193 | 118 |
| route, global with its repair and detailed | 1210 | 1154 |
| finish | 58 (no metal fill) | 68 |
| drc | 122 | 160 |
| timing report | 9 | 8 |

The 35 % run had 6,039 cells after synthesis and gave:

| Figure | Value |
|---|---|
| detailed-route violations | 0 (1896, 660, 525, 2, 0 over the router's iterations) |
| KLayout DRC items | 8, all global density rules (`AFil.g/g1`, `M1.j/k` to `M4.j/k`, `M1Fil.h/k` to `M3Fil.h/k`) |
| setup slack, slow / fast (ns) | -1.512 / 0.874 |
| hold slack, slow / fast (ns) | 0.126 / 0.107 |
| derate, late / early (%) | 5.000 / 5.000 |

Its worst setup path runs from `word_in` through `trim_judge`'s count of ones to `odd_vote.ones`, which sums the ones of 32 bits and adds them to a 16-bit count in one word clock. With only `lms` replaced, the worst path after the tree was `prbs7.errors` at -6.56 ns at slow: the 128-bit expected word is built from 21 chained 6-bit XOR blocks and its mismatches are counted in the same clock.

The detailed router takes about 19 minutes of the 27 at this size, in the same number of iterations at 35 % and 50 % utilization, so routing congestion is not its cause. The repairs after the tree and after global routing take another 3 to 5 minutes while setup is missed. The global density rules are written for a whole chip. The flow's metal fill brought them from 12 items to 7 or 8, and Activ and the lower metals stay outside their range over the block.

## Route times

Global routing with an even adjustment of 0.3 leaves Metal4 and Metal5 nearly empty, because Metal2 and Metal3 never overflow and the layer assignment keeps wire low. Metal2 also carries the via of every pin, so the detailed router starts with hundreds of Metal2 spacing faults and shorts. `flow/global_route.tcl` tightens Metal2 and Metal3 to 0.6 for global routing only, which moves the longer routes up. Placement still sees the even 0.3 of `flow/fastroute.tcl`, so its congestion estimate is unchanged.

We measured the route stage alone (`make do-route` of the stock flow on 3 threads) from a copy of one `4_cts.odb`, on 2026-12-21. The stand-in is the 35 % run above (6,039 cells). The real RTL is today's `rtl/` at 14,544 cells, from the bench's own `4_cts.odb` (`signoff sim signoff/lane.toml flow`). Times are elapsed seconds.

| Step | Stand-in, 0.3 | Stand-in, 0.6 on Metal2 and Metal3 | Real RTL, 0.3 | Real RTL, 0.6 on Metal2 and Metal3 |
|---|---|---|---|---|
| global route with its repairs | 207 | 205 | 478 | 358 |
| pin access | 72 | 68 | 163 | 129 |
| first detailed route, iteration 0 | 186 (1,896 faults) | 96 (1,248 faults) | stopped at 20 % after 159 | 235 (2,886 faults), 20 % after 44 |
| first detailed route, all iterations | 658 (1,896, 660, 525, 18, 0) | not run | not run | 745 (2,886, 640, 625, 3, 0) |
| antenna repair and second detailed route | 180 (1 diode) | not run | not run | about 415 (3 diodes) |
| route stage in all | 1,142 | not run | not run | 1,654 |

On the real RTL, global routing's demand on Metal4 and Metal5 rose from 4,531 and 1,259 to 16,297 and 8,653 in global routing's demand units (from the same `4_cts.odb`), and the detailed route put 177 mm on them against 375 mm on Metal2 and Metal3. The stand-in at 0.3 had 8.7 mm on Metal4 and Metal5 against 220 mm. The real RTL's run at 0.3 was stopped in its first iteration for lack of time, so the whole stage was not compared there. Its iteration 0 reached 20 % in 159 s against 44 s. The real RTL's route at 0.6 ended with no violation (`5_2_route.json`) and no antenna violation, and its worst slacks after global routing were -1.614 ns for setup and 0.057 ns for hold (-1.649 ns and 0.055 ns at 0.3), both corners with the derate. The finish, KLayout DRC and final timing were not run with the new adjustment.
