# Lane design notes

These notes fix what the blocks of the lane agree on: supplies, CML levels, bias, clock phases and the ports of each subcircuit. A block may change its insides freely. A change to anything below is made here first.

## Supplies and devices

| Net | Level | Carries |
|---|---|---|
| `vcc` | 2.5 V ±5% (`{vdd}` in decks) | HBT CML, loads, followers, tail drains |
| `vdd` | 1.2 V ±5% (`{vdd_cmos}` in decks) | bias, DAC switches, CML to CMOS converters, CMOS 1:8 |
| `gnd` | 0 | common ground and substrate |

- Every tail current source is an `sg13_hv_nmos`, so that an idle tail can float up to `vcc` without an npn13G2 seeing more than its 1.6 V Vce. The HBTs only switch and follow.
- A MOS device that touches a 2.5 V node is `sg13_hv_*`. `sg13_lv_*` devices stay between `vdd` and `gnd`.
- Every MOS device carries `as ad ps pd` (0.29 um diffusion each side of a finger, `as = w*0.29u`, `ps = 2*(w+0.29u)`).
- Resistors are `rppd` (260 ohm/sq at typ, +-10% over corners, 170 ppm/K), capacitors `cap_cmim` (about 1.5 fF/um2). Estimated wire loads are capacitors named `Cw...` with the estimate in the comment.

## Bias

The `bias` cell turns the bench's reference current into two gate lines for the tails.

| Line | Gated by `bias_en` | Feeds |
|---|---|---|
| `vbn` | yes, clamped to `gnd` when `bias_en` is low | every data-path tail and DAC |
| `vbnc` | never | `clk_buf`, `cml_div2`, the clock path's `cml2cmos`, `word_div` |

A unit tail is `sg13_hv_nmos w=5u l=0.5u` at the line's voltage. It carries 100 uA with 0.5 V or more across it. A tail of N units is `m=N` of the unit, so block currents are set by integer multiples and track the reference. Lines are driven from a low impedance, so a block may hang any number of units on them.

## CML levels

| Level | High | Low | Used for |
|---|---|---|---|
| L1 | `vcc` | `vcc` - 0.3 V | data between latches, muxes and 1:2 stages (600 mVppd) |
| L2 | L1 less one Vbe (about 0.9 V) | | clock and select inputs of series-gated stages, through emitter followers |

- Series-gated stages take data at L1 on the upper pair and clock or select at L2 on the lower pair.
- An output that clocks another stage is given at L2 by followers inside the driving block.
- Summer and CTLE are linear and keep their outputs within `vcc` - 0.6 V of the rail.

## Clock phases

The bench drives `ck8p/ck8n` at 8 GHz. A rising `ck8p` samples the even bits, a falling one the odd bits. The odd stream is retimed by one latch so both 8 Gb/s streams change after the rising edge. Each `cml_div2` and 1:2 stage takes its clock with the polarity that puts its sampling edge in the middle of the data bit, which the lane deck sets by the order of the clock wires.

## Codes

Codes are static CMOS levels from the logic, one wire a bit (`name0` is the LSB).

| Code | Bits | Block | Meaning |
|---|---|---|---|
| `trim` | 6 | `trim_dac` (x4 scale, about ±94 mV) at each sampler | offset binary: code k gives (2k - 63)/63 of full scale |
| `h1` | 6 | `trim_dac` (x4 scale) at the four data samplers | offset binary, outputs crossed at the -h1 samplers |
| `dlev` | 6 | `trim_dac` (x8 scale) at the error sampler | offset binary, so signed |
| `tail` | 6 | `summer` | IIR tap current, binary, 0 is off |
| `rc_code` | 4 | `tail_filter` | MSB selects the bank, 1000 is nominal |
| `rc_reset` | 1 | `rc_tune` | 1 precharges the integrating capacitor to `vdd` |
| `rc_integrate` | 1 | `rc_tune` | 1 steers the replica current into the integrating capacitor |
| `rc_tap` | 5 | `rc_tune` | ladder tap at the comparator, see Tail time-constant tuning |
| `sel_force` | 2 | `sel_mux` | 00 data, 01 forces the +h1 sampler, 10 the -h1 sampler |
| `cal_zero` | 1 | `ctle` | 1 steers equal currents into both CTLE loads |
| `bias_en` | 1 | `bias` | 0 clamps `vbn` |

## Word and error stream

- `rst` releases the dividers at a fixed time, so the place of each 2 Gb/s branch in the serial stream is fixed: counted from branch 0, branches 0 to 7 carry bits 0, -4, -2, -6, -1, -5, -3 and -7. The lane bench fails on any other map.
- One `word_div` clocks all nine 1:8s, so every branch's word starts on the same 2 GHz edge.
- The error sampler decides on the rising `ck8p` like the even data samplers, and its output is retimed by a flip-flop on the rising 4 GHz clock and subsampled by one on the rising 2 GHz clock. These are the edges on which branch 0 is taken from the even stream, so the error bit in a word's slot k is the error of branch 0's bit in slot k. An error bit is 1 when the summer output at that bit's sampling instant is above `dlev`. The lane bench checks this pairing with `dlev` at the main cursor, on the bits sampled after every DAC has settled (8 ns), since before that the error threshold is still rising toward the level it is compared with.
- The error sampler (`error_sampler`) is the data sampler with 100 ohm preamp loads under a shared 50 ohm. The x8 dlev DAC and the x4 trim put twelve cascode drains on each load against a data sampler's eight, and at 200 ohm a decision still carried the bit before. The lower loads halve that time constant at the same common mode. They also halve the preamp's gain, and the gain stage's tail and pair are doubled to restore it at the same current density, so the latch's offset and memory referred to the input stay a data sampler's (doc/failures/lane-error-pairing-slow.md).

## Thresholds and signs

A data bit is 1 when the summer output is above its sampler's threshold, and an error bit is 1 when the summer output is above `dlev`.

| Code | Effect of a higher code |
|---|---|
| `trim` | raises that sampler's threshold |
| `h1` | raises the threshold of the +h1 samplers (`ep`, `op`) and lowers that of the -h1 samplers (`em`, `om`) |
| `dlev` | raises the error sampler's threshold |
| `tail` | subtracts more of the filtered decided data from the summer; code k gives k/63 of the full-code tap pulse |

Offset binary codes have no zero: code 31 and 32 sit half an LSB either side of it. The logic holds `h1` and `dlev` at 32 during offset calibration, and the trims absorb that half step.

## Word format

The 64-bit word carries the eight 1:8s side by side. `word[8*b + k]` is slot k of branch b, slot 0 the earliest. With the branch map above, that bit is bit `8*k + 7 + map[b]` of the word in time order, where `map` is (0, -4, -2, -6, -1, -5, -3, -7). Branch 0 (even, latest of each group of eight) takes the error sampler's partner bit: `err[k]` is the error of `word[k]`, whose previous bit d[n-1] is `word[8*4 + k]` and d[n-2] is `word[8*2 + k]`. The retimer puts two words in time order into 128 bits, bit 0 the earliest.

## Offset calibration

Offset calibration runs after RC tuning. The logic sets `cal_zero`, holds `h1`, `tail` and `dlev` at 32 (tail at 0), and trims one slicer at a time. A data sampler is seen through its phase's `sel_mux` with `sel_force` picking it (01 for `ep` and `op`, 10 for `em` and `om`), and the error sampler on its own path. The trims therefore cancel the CTLE's offset in calibration and the summer's offset as well as each sampler's own.

Each trim is found by `rtl/trim_search.sv`, a 6-bit successive approximation that starts from 32. A majority of ones at a trial code means the summer output is above the threshold, so the bit is kept, because a higher code raises the threshold. The search ends on the highest code whose threshold lies below the quiet summer output, so the residual is between one LSB below zero and zero. A search that ends on code 0 tries code 0 as well. An end code whose own trial still leans outward on three quarters of its bits or more means the offset lies beyond the range, and the search then keeps that end code and sets `railed`. The `lopsided` input carries that vote, and the offset bench ties it high because its decisions come from a table.

| Port | Direction | Meaning |
|---|---|---|
| `clk`, `rst_n` | in | logic clock, asynchronous reset of every flop |
| `start` | in | one-cycle pulse, starts a search from 32 |
| `judge` | in | one-cycle strobe, `high` is valid for the code under trial |
| `high` | in | the forced sampler decided 1 on most bits at this code |
| `lopsided` | in | and on three quarters of them or more, on the side of `high` |
| `code[5:0]` | out | trial code during a search, result after it, 32 after reset |
| `trial` | out | one-cycle pulse, a new trial code is applied and the caller waits before it judges |
| `done` | out | one-cycle pulse at the end of a search |
| `railed` | out | the offset lies beyond an end code, held until the next `start` |

### Offset bench

The `offset` bench measures every slicer on transistors with the sample's mismatch: bias, pad, CTLE with `cal_zero` set, summer, the five samplers and their trim, h1 and dlev DACs, wired as in the lane. The summer input is driven through 1 kohm a side from a bench source around the CTLE's own output level. The input is swept slowly (1 us per volt, 20 ns steps) on one transient, so every point is a settled operating point with self-heating included. A gain-stage threshold is the summer output at which the sampler's gain stage output (`ap`, `an`, ahead of the master latch) crosses zero. It is taken against the summer output with nothing injected, the level the slicers see in calibration. Each trim DAC's output current is read through a zero-volt source in series with it.

A slicer's threshold as its decisions see it is its gain-stage threshold plus the offset that its latches add (`latch_mv`), which the untrimmed run measures through the decisions after its sweeps.

- Before trim, each slicer's gain-stage threshold is read with every trim at 32, and at 16 and 48 for each DAC's transfer. `untrimmed_mv` is the worst magnitude of the five thresholds at 32 as the decisions see them.
- The search runs in Icarus (`igura/offset_search.sv` around `rtl/trim_search.sv`), and each decision is taken at the trial code from that slicer's transfer plus its latch offset, through a model of the muxes with `sel_force`.
- At the codes found, the gain-stage thresholds are read again with h1 at 32 and at 46, the code for 45 mV, and the latch offset is added to both. The ±h1 error of a data sampler is its h1 step's departure from the mean step of the four, added to its residual at zero, because the LMS sets the common step. `trimmed_mv` is the worst magnitude of the five residuals at zero and the four at ±h1.

A run whose sweeps end in a clocked part (the untrimmed run, and the run after trim on the seeds with holds) holds both `sel_mux` blocks, the retiming latch after the odd mux and `clk_buf`, driven by the lane bench's 8 GHz clock (`decks.clock`), which is held until the clocked part starts. The error path's first latch is a 10 fF load on `serp`, `sern`. A run without a clocked part leaves the muxes out. Its gain stages sit ahead of two latches with the clock held, so the muxes cannot load them. The gain-stage thresholds of the untrimmed run agreed to 0.2 uV with those of a deck without the muxes on 19 of 20 seeds at tt (2026-12-21).

The first attempt of each run ramps every source up from zero and takes no operating point, because the operating point failed on a quarter of the runs with mismatch. A static run that fails is repeated from an operating point, then with shorter steps from another one (a different injection, or the clock held the other way). A run with a clocked part is repeated only from a ramped start, with the clock held the other way or a shorter step, because its operating point failed with the muxes in, and last under the trapezoidal rule, which carried one seed at slow through a start where an HBT's self-heating went NaN under gear. A run that fails every attempt fails the bench.

#### Latch offsets through the decisions

After the last sweep of the untrimmed run the injection returns to zero and the trims stay at 48. Each slicer then gets a bench current into its own threshold nodes, where the trim DAC's current goes, so it moves the threshold as the trim does:

1. With the clock still held, a servo integrates the current from the gain stage's output for 200 ns, with a loop time constant of about 15 ns. The gain stage ends at its null, thermally settled.
2. The clock starts. The search uses every second decision of the slicer's phase. Its slave output (`sep`, `sen` and so on) is held by a track window 80 to 100 ps after the clock edge, once the decision has settled at every corner, and between 115 and 195 ps the current moves by the step, up for a 1. The steps are 48, 24, 12, 6, 3 and 1.5 uA, so this successive approximation ends where the slicer's decisions turn, within about 0.35 mV. The gain stage has 50 ps to settle before the next decision the search uses.
3. The latch offset is the servo's current less the last current of the search, times the trim DAC's threshold per ampere. That gain (about 0.235 mV/uA) is fitted for each slicer from its thresholds and DAC currents at codes 16, 32 and 48.

All five slicers run their own loops at once, in about 1.6 ns of clocked time. The decisions are read at the slaves, whose loads are the muxes as in the lane, because the two slicers that share a mux could not run at once through it. The holds below read through the muxes. The bench fails if a held decision is within 50 mV of zero where its step is taken, if a step moves its loop by more than 10% off its size, if every decision of a search is the same (a latch offset beyond about ±22 mV), or if the servo's null lies more than 0.5 mV from the threshold swept at code 48.

Two things limit the measurement:

- The latches remember their last decision. In trials a decision after a step of 1.5 uA still turned on 18 of 80 slicers, but one after 0.75 uA (0.18 mV) on only 1 of 60. The search's result can therefore lie anywhere in the band that the memory spreads the threshold over, and the search stops at six decisions to save clocked time. The band is wider at slow, where `sampler_tb` gives the memory as 2.19 mV against 1.25 mV at tt (`hyst_mv`).
- The clock is held through the static part, so the odd samplers' masters hold one state for microseconds while the even ones are open. Seed 1's untrimmed deck, built by the bench with the clock held the other way (`deck(..., flipped=True, ramp=True, tail=LatchTail(48))`, tt, schematic, 2026-12-21) and read with the bench's own functions, gave latch offsets that differ by 1.43 mV for `op`, 0.73 mV for `om` and 0.70 mV for `ep`, and not at all for `em` and `er`. This is probably the thermal trace of the held latches, as the HBTs' thermal time constant of about 5 ns is long against the search's clocked time.

Over the 100 slicers of the 20 seeds the servo's null lies 0.144 to 0.169 mV from the threshold swept at code 48. A trial with the servo at code 32, whose sweep runs the other way, gave the same distance with the other sign, so the sweeps read about 0.15 mV behind a settled threshold.

#### Clocked holds through the muxes

On the first four samples of a draw (seeds 1 to 4 in CI) and on a run without mismatch, the run at the codes found goes on after its sweeps: h1 returns to 32, the injection to zero, and after 150 ns the clock starts. The summer output is then held 4 mV (`DELTA`) below and then above each slicer's threshold as its decisions see it, predicted before the run from its transfer and its latch offset, for three clock periods. The decisions of the last two periods are read:

| Slicer | `sel_force` | Read at |
|---|---|---|
| `ep`, `op` | 01 | `evp`, `odp` |
| `em`, `om` | 10 | `evp`, `odp` |
| `er` | 00 | `serp` |

A decision is read just ahead of the clock edge that opens the next latch, where the mux or the sampler's slave holds it. `mux_decisions_wrong` counts the decisions whose sign differs from the input's, and the project row `mux_decisions` allows none. The bench fails if a hold gives other than two readings, if an output is within 50 mV of zero, or if the summer output at a decision is less than 2 mV past the measured threshold on its hold's side.

#### What the bench leaves out

- The search decides in Icarus from each slicer's table, not from decisions at each trial code. The table holds the thresholds as the decisions see them, with the latch offset measured at code 48 and taken as the same at every code. At the gain stage's null the threshold nodes carry the same voltages whatever share of the current comes from the DAC, so the latches see the same input.
- The latch offset carries the limits above, the latches' memory and the state the clock was held in before the search. The latter moved it by up to 1.43 mV on seed 1.
- A bench source through 640 ohm a side stands in for the tail filter, whose tap is off at tail code 0.
- The search decides from a transfer that is linear between codes 16, 32 and 48, so DAC nonlinearity can leave the residual up to a few tenths of a millivolt beyond one LSB.

### Results

The trims reach about ±93 mV at tt (2.96 mV a code), ±94 mV at slow and ±95 mV at fast. The figures below come from `make offset-draws` at tt and slow (100 draws each, seeds 1 to 100, page [offset_draws.md](offset_draws.md)) and from `signoff sim -j 2 signoff/lane.toml offset --corner fast --samples 20`, all on 2026-12-22 with the extracted summer. Seeds 1 to 20 are the draws that CI runs, and seeds 1 to 4 carry the clocked holds.

| Corner | Draws | Sigma before trim | Largest before trim | Rails | Worst after trim | Least margin to an end code | `mux_decisions_wrong`, seeds 1 to 4 |
|---|---|---|---|---|---|---|---|
| tt | 100 | 16.0 mV | 45.5 mV | none | 5.00 mV | 16 codes | 0, 0, 0, 0 |
| slow | 100 | 19.1 mV | 58.6 mV | none | 4.79 mV | 12 codes | 1, 2, 3, 1 |
| fast | 20 | 13.7 mV | 38.1 mV | none | 5.70 mV | 19 codes | 0, 0, 0, 0 |

Offsets are taken against the summer's quiet level with `cal_zero` set, so they hold the CTLE's and the summer's offset in calibration, which the five slicers of a draw share, as well as each slicer's own. The residual after trim is up to one step below zero at the trimmed code, plus the ±h1 step's departure from the mean, which the search does not trim.

The latch offsets lie between -8.9 and +8.8 mV at tt (standard deviation 2.1 mV over 500 slicers), -13.6 and +13.6 mV at slow (3.7 mV) and -5.4 and +4.7 mV at fast (1.6 mV, 100 slicers). The servo's null lies 0.04 to 0.21 mV from the threshold swept at code 48.

At slow the holds found wrong decisions on each of seeds 1 to 4, with the summer output 2.6 to 3.5 mV past the threshold as the decisions see it. The latches' memory is 2.19 mV at slow against 1.25 mV at tt (`sampler_tb`, `hyst_mv`), so a threshold measured through the search is good only to within that band. The row `mux_decisions` binds at tt, where it is met, and the slow case is on the pending list (`mux-decisions-slow`).

At fast the bench took 1083 s of CPU for its 20 seeds (`/usr/bin/time`, `-j 2`). CI runs 20 seeds at each corner.

## Rules for the logic

- Idle requested during a calibration step defers until the step ends; a direct return to data from idle is allowed only once training has completed, and otherwise the interrupted step restarts after wake.
- LMS pairs each error bit with branch 0's data bit of the same slot, as above.

## Blocks

| Cell | Ports | Notes |
|---|---|---|
| `rx_pad` | `rxp rxn padp padn vcc gnd` | 200 fF pad, ESD, 2 x 50 ohm to a decoupled common mode |
| `ctle` | `inp inn outp outn cal_zero vbn vcc vdd gnd` | emitter-degenerated pair, RE with CE |
| `summer` | `inp inn fp fn outp outn tail0 .. tail5 vbn vcc vdd gnd` | main pair plus IIR tap pair on `fp/fn` |
| `tail_filter` | `dp dn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd gnd` | CML driver into rppd R and two cap_cmim banks |
| `dfb_mux` | `ep en op on ckp ckn outp outn vbn vcc gnd` | 2:1 of even and odd decisions at 16 Gb/s |
| `sampler` | `inp inn thp thn ckp ckn outp outn vbn vcc gnd` | degenerated preamp, `thp/thn` are its load nodes, master-slave latch |
| `trim_dac` | `b0 .. b5 outp outn vbn vdd gnd` | sinks (k/63) and ((63-k)/63) of one unit tail's current (about 100 uA, 87 to 114 uA over the corners) from `outp`, `outn`; `m` scales it |
| `sel_mux` | `ap an bp bn sp sn ckp ckn outp outn f0 f1 vbn vcc vdd gnd` | `s` high picks `a` (+h1), then a latch open while `ck` is high |
| `cml_latch` | `dp dn ckp ckn qp qn vbn vcc gnd` | transparent while `ckp` is high; `units` sets the tail in 100 uA units (default 10) |
| `clk_buf` | `inp inn ckp ckn ckdp ckdn vbnc vcc gnd` | 50 ohm input termination to 0.76 vcc, L2 outputs, a copy delayed by about 30 ps for `dfb_mux` |
| `cml_div2` | `ckp ckn qp qn lp ln rst vbnc vcc vdd gnd` | L2 clock in, L2 out at `q`, L1 at `l` for a converter, `rst` high holds `qp` low |
| `demux12` | `dp dn ckp ckn ap an bp bn vbn vcc gnd` | 1:2, both outputs change after the rising `ckp`, `b` holds the earlier bit; `units` as `cml_latch` |
| `cml2cmos` | `inp inn out vbn vcc vdd gnd` | L1 in, 1.2 V CMOS out |
| `word_div` | `ck ckw rst vdd gnd` | CMOS divide-by-8 of static flops, shared by every 1:8; `ckw` rises on the first rising `ck` after `rst` and falls on the fifth |
| `demux18` | `d ck ckw q0 .. q7 vdd gnd` | static master-slave shift register on the falling `ck`, word loaded on the falling `ckw`, `q0` the earliest bit; each pin is one small inverter (about 3 fF) |
| `bias` | `iref bias_en vbn vbnc vcc vdd gnd` | |
| `rc_tune` | `rc_reset rc_integrate rc_tap0 .. rc_tap4 rc_cmp vbn vdd gnd` | replica integrator, reference ladder and comparator, all on `vdd` |

## Tail time-constant tuning

### Replica and comparator

`rc_tune` measures the RC product of the kit's rppd and cap_cmim with the parts that the tail filter is built from. The replica resistor is sixteen segments identical to the filter's `XRp` (rppd, 2 by 4.71 um) in series with an lv switch that is always on. The switch is 5.2 um wide, about 119 ohm, and makes 1.14% of the replica resistance. That is the share that the main bank switch has of the filter's time constant at code 1000, measured by halving the switch's Ron in filter runs at tt. It is about Ron/R times the square of the main plate's share of C, 0.7 of Ron/R, because the switch carries only the main plate's current. The integrating capacitor is three cap_cmim plates of the filter's main plate size (19.58 um, about 586 fF) and an hv nmos gate capacitor of about 470 fF. Three plates keep the integrator within 10% of its size for the earlier 250 ps target, so `vref`, the held range and the replica current stay near the values the amplifier and the comparator were sized for. The gate capacitor gives the integrator the share of capacitance that does not follow the cmim corner that the filter node has at code 1000, so the level follows the filter at the cap corners. It was sized from runs at tt and 25 C with cap wcs and bcs, in which the held level moves by 1/1.0770 and 1/0.9230 and the filter's time constant at code 1000 by 1.0765 and 0.9229. With the comparator's pair on `p`, that share is larger than the filter's fixed allowance (116 fF of 703 fF) suggests.

A two-stage amplifier holds the top of the replica string at `vref` through an nmos follower, so the string carries vref/(R + Ron). Its input pair is 16 by 1 um and its mirror 1 by 3 um. A longer mirror would divide the mirror's offset further, but its pole then fell inside the loop's crossover and the loop rang after power-up (see the failure note on the amplifier's long mirror). A 20 k resistor in series with the 200 fF Miller capacitor damps the loop, which settles within 0.4 mV before the integration at every corner and at 0 and 100 C. The follower's drain current is steered into the integrating node `p` while `rc_integrate` is high and into `vdd` otherwise, so the amplifier never leaves its loop. `rc_reset` precharges `p` to `vdd`. After T = 4 word clocks (16 ns) `p` holds vdd - vref T/(RC).

One rppd ladder from `vdd` to ground gives `vref` and the 17 comparison taps. A tap's threshold depends only on the resistance above the tap over the resistance of the `vref` section, so `vdd` and `vref` cancel. Every ladder piece has the same length, and a piece of k bases is (wb + xw)/k - xw wide, which scales its body and its heads together, so the ratios hold at both rppd corners. The `vref` section (`kref`) is set so that the held level is 0.5000 of full scale at typical passives and 25 C, where the tail filter gives 450.0 ps at code 1000 against its 450 ps target (`filter_tb` at tt). The target is set from the summer's cursors after the CTLE at tt, and the reason is given beside `tau_tail` in `tail_filter.spice`.

| Tap (`rc_tap`) | Level (fraction of full scale) |
|---|---|
| 0 | 0.315, low flag |
| k = 1 to 15 | threshold between codes k-1 and k (`igura.codes.thresholds()[k-1]`) |
| 16 | 0.95, high flag |

A binary tree of pmos switches routes the selected tap to the comparator, since every tap sits between 0.7 and 1.1 V. The comparator is two resistor-loaded nmos pairs ahead of a mirror-loaded pair and two inverters. `rc_cmp` is high when the held level is above the selected tap's level. The first pair is 16 by 0.75 um (12 um2 a device) for matching, and its 12 k loads drop only 0.20 to 0.24 V with the pair fully switched, over the three corners at 0 and 100 C. The device on `p` then stays saturated while `p` integrates down from `vdd`, so its gate adds a small and nearly constant share to the integrator (see the failure note on the comparator pair loading the held node). The second pair is 6 by 1 um on 60 k loads, and its tail is 1.75 times the `nr` line below. The first stage's loads drop only about 0.1 V at balance, so the second pair's gates sit near `vdd` at every input level, and its headroom is its gate-source voltage less the difference between the two stages' drops. That is least at fast and 100 C, where at twice the line the pair went into triode and its gain fell to 1.2 (see the failure note on the second pair in triode). At 1.75 times the line it keeps 0.11 V across it there at balance, and 0.06 V with the sheet 1.96 times the corner's.

The tails of the two resistor-loaded pairs are mirrored from their own line `nr`, an nmos diode fed from `vdd` through an rppd resistor of 0.5 by 400 um (about 4 uA at tt). Their current is (vdd - Vgs)/R, so a load drop is set by a ratio of rppd values and follows the sheet resistance only through Vgs and the mirrors' drain voltages. At fast and 100 C a sheet 1.96 times the corner's raises the drops of the two stages by 17% and 14%, where the 5 uA line raised them 1.95 and 1.8 times. The tuning bench's flag cases scale every rppd by 0.39 to 2.06, and on the 5 uA line of `vbn` the drops scaled with them, which cost the low flag at fast (see the failure note on the missed low flag). The resistor is long enough that the first loads drop no more at fast and 100 C than they did on the 5 uA line, because a deeper drop there puts the device on `p` into triode and moves the held level. With a 320 um resistor the level at fast and 100 C fell by 0.003. The mirror-loaded pair stays on `nb`, so the output node keeps its 20 uA at every sheet. The two devices of `nr` are the last in the cell, so every other device keeps its mismatch draw and a sample can be compared with the same sample before the change.

The random offsets below come from the kit's mismatch sections, in DC sweeps of copies of the comparator section (and operating points of 80 copies of the amplifier section) in one ngspice deck each. The comparator section is the cell's bias, comparator and `nr` devices as a subcircuit, with `vbn` from one `bias` cell. Its `p` input is held at a fixed level and its tap input is swept from 30 mV below to 30 mV above it in 0.2 mV steps. A copy's offset is the tap voltage less `p` where its `rc_cmp` crosses half the supply. Each copy draws its own mismatch, and a first run without mismatch gives the stage gains and node voltages. The rows below are from 2026-12-21 scratch decks with 160 copies (seed 1) and the corner's transistor and resistor models. These decks are not kept in the project. A comparator offset moves the decided level, and so tau, by the offset over the held level in volts (0.21 V at tt, 0.17 V at slow and 100 C, 0.26 V at fast and 100 C, `rctune_tb`). An amplifier offset moves the replica current by the offset over `vref`.

| Block and condition | Random offset (sigma), mean | Share of tau (sigma) | Before, commit 383e618 (same decks) |
|---|---|---|---|
| comparator, tt, 27 C, inputs at 1.0 V | 2.17 mV, -0.03 mV | 1.01% | 2.16 mV, -0.02 mV, 1.01% |
| comparator, slow, 100 C, inputs at 1.0 V | 2.52 mV, +0.23 mV | 1.47% | 2.51 mV, +0.20 mV, 1.46% |
| comparator, fast, 100 C, inputs at 1.13 V | 2.68 mV, -2.03 mV | 1.02% | 3.53 mV, -3.46 mV, 1.35% |
| replica amplifier (80 copies at tt) | 1.6 mV | 0.48% | |
| both, 3 sigma | | 3.4% at tt, 4.6% at slow, 3.4% at fast and 100 C | 3.4%, 4.6% and 4.3% |

The fast and 100 C inputs are near the low flag's tap, where the second pair has least headroom. The earlier sizing runs of this table (320 copies at tt, 160 at slow, with typical resistors) gave 1.9 mV at tt and 2.1 mV at slow for the comparator of commit 383e618.

The comparator's first pair adds about 19 fF to `p`, 0.75 to 0.87% of the integrator's capacitance at a level of 0.5 at tt, slow and fast (0 C), and 1.1 to 1.2% at levels of 0.4 and 0.8 at tt. None of it follows the cmim corner, so the gate capacitor `XCf` has to give up the same amount to keep the integrator's share of such capacitance equal to the filter's. These figures compare the replica transient with and without the sizing of the comparator section, with the sized amplifier in both.

The larger first pair loads the selected tap, which settles through the pmos tree. In a scratch transient of the comparator section with its tap input stepped by 70 mV through 15 k, the output reached a decision of 1.5 mV overdrive within 11.9 ns at slow and 100 C and within 10.5 ns at tt and 0 C, against 9.5 and 8.2 ns with the comparator before the change. A like transient (70 mV through 15 k and 5 fF, both directions) on the `nr` line gave 11.9 ns at slow and 100 C and 10.0 ns at tt and 0 C, against 11.6 and 9.8 ns on the 5 uA line. With the second tail at 1.75 times the line it gives 11.5 and 12.0 ns at slow and 100 C (inputs at 0.9 V) and 9.8 and 10.3 ns at tt and 0 C (inputs at 1.0 V), up and down. The logic samples `rc_cmp` 12 ns after it moves the tap, so a decision after a large tap step is resolved to about 1.5 mV, where the first cut resolved about 1 mV.

| Quantity | Value at tt, 1.2 V |
|---|---|
| `vref` | 0.31 V |
| full scale | 0.43 V |
| replica current | 30 uA |
| comparator offset, systematic | the means in the offset table above |
| supply current | 0.155 mA at 0 C and 0.149 mA at 100 C (0.140 and 0.133 at slow, 0.168 and 0.162 at fast) |

| Port | Direction | Use |
|---|---|---|
| `rc_reset` | in | precharge of `p`, active high |
| `rc_integrate` | in | integration window, active high |
| `rc_tap0` .. `rc_tap4` | in | tap select, `rc_tap0` the LSB |
| `rc_cmp` | out | comparator decision |
| `vbn` | in | data-path bias line, one narrow unit gives the cell's 5 uA reference |
| `vdd`, `gnd` | supply | 1.2 V CMOS supply and ground |

Note that the comparator's input pair changes the held node's charge as it swings. The first switch from `p` to a tap, at the low flag's tap, moves `p` up by about 2.2 mV at tt (0.6 mV with the first cut's pair), which the calibration at typical takes in.

The block testbench `rctune_tb` runs one integration at the corner and compares it with taps 16, 8, 9 and 0 on the logic's timing. It prints the held `level`, each comparator output as a fraction of the supply (`cmp_tap16` and so on) and `supply_ua`. On the sized comparator (`signoff sim signoff/lane.toml rctune_tb --corner tt,slow,fast --at temp=0,100`, schematic, 2026-12-21, with the ladder and `XCf` of commit 78e2eaf) it gave levels of 0.4984 and 0.4901 at tt (0 and 100 C), 0.4275 and 0.4204 at slow and 0.5873 and 0.5775 at fast. Before the sizing the levels were 0.5000 at tt (25 C), 0.4231 at slow (100 C) and 0.5914 at fast (0 C), so the first pair's 19 fF took 0.003 to 0.004 off each level, a fifth of a step or less. Every decision agrees with the level table except tap 8 at tt. There the level is 3.7 mV above the threshold, and tap 8 follows tap 16 directly, a step of 190 mV on the tap. The comparator had not left its previous decision by the end of the 12 ns window, with the tap 2.0 mV from `p` after the first switch's kick. The logic never makes that step, since it always tries the low flag's tap after the high flag's, and after tap 0 (a step of 75 mV) it resolves tap 8 at this level. With the ladder, `XCf` and `kref` for the 450 ps target (the same command at the three corners, commit `103bd52`) it gives levels of 0.5000 at tt, 0.4224 at slow and 0.5933 at fast, and the decisions are those above, with tap 8 at tt read low while the held level puts `p` 4.4 mV under that tap. On the `nr` line (`signoff sim -j 3 signoff/lane.toml rctune_tb --corner tt,slow,fast --at temp=0,100`, commit `8b0676e`, schematic, 2026-12-21) the levels are 0.5015 and 0.4944 at tt (0 and 100 C), 0.4289 and 0.4230 at slow and 0.5933 and 0.5839 at fast, within 0.0006 of the same command on the 5 uA line. Every decision agrees with the level table except tap 8 at tt after the step from tap 16, as before. It is read high at 0 C, as the level puts it, and low at 100 C. At tt and 25 C (`--corner tt`) the level is 0.5003 and the output is still moving at the end of the tap 8 window (0.38 of the supply), where the 5 uA line gave 0.5000 and read it low. The supply current is 153 uA there.

### Search

`rc_tune_ctrl` runs the search on `clk_word` after a one-cycle `start`. It asserts `rc_reset` for 8 cycles, which settles `p` from 0 V after power-up, waits one cycle, asserts `rc_integrate` for exactly 4 cycles, and then compares. Each comparison sets `rc_tap` and samples `rc_cmp` three cycles later. The high flag is tried first (tap 16), then the low flag (tap 0), and then four successive-approximation steps with the trial code as the tap. This gives the highest code whose lower threshold the level exceeds, as `igura.codes.search` does. A flag ends the search with its end code. `rc_code` changes only when `done` is pulsed, so the filter never sees a trial code, and a search takes 31 cycles (124 ns).

| Port | Direction | Use |
|---|---|---|
| `clk`, `rst_n` | in | word clock, asynchronous reset |
| `start` | in | one-cycle pulse that starts a search |
| `rc_cmp` | in | from `rc_tune` |
| `rc_reset`, `rc_integrate`, `rc_tap[4:0]` | out | to `rc_tune` |
| `rc_code[3:0]` | out | to `tail_filter`, 1000 after reset, holds the last result |
| `busy` | out | high from `start` to `done` |
| `done` | out | one-cycle pulse at the end |
| `flag_high` | out | level above 0.95, an RC below 0.53 times nominal: code 1111 applied |
| `flag_low` | out | level below 0.315, an RC above 1.59 times nominal: code 0000 applied |

The flags are cleared by the next `start`.

### Tuning bench

The `tuning` bench runs at every corner and at 0 and 100 C. At the corner and the run's temperature, one transient of the bias cell and `rc_tune` precharges, integrates and then sweeps all 17 taps with the logic's timing, and the comparator's output at the end of each window is taken as that tap's decision. The RTL `rc_tune_ctrl` then runs in Icarus, answered at each tap it selects by the transistor decision for that tap. The code it finds is frozen, and the tail filter's step response is measured on transistors at that code at 0 and at 100 C, loaded by the summer's tap pairs. The time constant is taken from the 20% and 80% crossings, as in `filter_tb`, and the error is measured against `tau_tail` of `tail_filter.spice`.

The same is done for resistor cases that scale the sheet resistance of every rppd in the deck (`.param rsh_rppd` after the corner's models), so the tail, the replica and the ladder move together with no switch in the cells. The scale for each case is placed from two replica runs, since the rppd heads and the replica switch do not follow the sheet. The cases are:

- the corner itself;
- levels 0.3% below and above the thresholds between 1000 and 1001 and between 1001 and 1010, the two largest code steps (about 11.8% and 10.5% of tau). At 0.3% a case lies about 0.7 mV from its threshold, so the comparator's offset may put it on the other code, which is then the one judged;
- levels of 0.97 and 0.30, past each end of the code range, where the flag must be raised and the end code applied. A flag case that the fit places more than 0.005 short of its level is moved by secant steps (at most three), because the comparator's pair bends the held level near the high flag, and a case that cannot be placed fails the run.

The bench prints `tau_error_pct`, the error of largest magnitude with its sign over the in-range cases at both temperatures, and `flag_cases_failed`. The two cases past the code range are judged by their flag and end code alone, since a resistor outside the range cannot be tuned into it, and their filter is not simulated. The corner's `code` and held `level` are printed too, and `igura.tuning.tuned_code(setup)` gives the lane the code, the flags and the level found at its corner.

The same bench serves the mismatch rows `tuning_tau_error_samples` and `tuning_flag_cases_samples` (4 samples at tt, at 0 and 100 C). signoff keys each run by its corner, conditions and seed, so the plain rows and the sample rows never share a run, and it sets `SIGNOFF_SEED` empty for a plain run and to the sample's number for a sample, whose header then loads the kit's `_mismatch` sections. The bench reads the seed first and stops if it is missing or not a positive integer, or if the header's mismatch sections do not agree with it. A sample runs `sample_cases`: the corner, both sides of the two largest code steps and the two flag cases, with the filter at 0 and 100 C. This is the whole plain set, since the plain set has no other cases, so a sample costs what a plain run costs (67 to 70 s of one core at tt in the run below). Four samples at two temperatures add about 560 s to CI. Every replica deck of a sample draws the same mismatch, since the decks differ only in the sheet-resistance line, and the filter decks draw their own. The held level differs from sample to sample, so a sample that repeated another would be seen.

Note that the step cases sit 0.3% of level from the nominal threshold. A sample's comparator offset shows in them only as a code on the other side of the step, which changes the error by little, while the offset's full effect on the worst resistor is its size over the held level (see the offset table above). The flag cases, 0.02 and 0.015 of full scale past the flags, and the corner's own code show larger offsets.

### Results

Each figure below is from `signoff sim -j 2 signoff/lane.toml tuning --corner tt --at temp=0,100` and `signoff sim -j 3 signoff/lane.toml tuning --corner slow,fast --at temp=0,100` on 2026-12-21 (commit `8b0676e`, the comparator on the `nr` line), on the schematic, with the 450 ps target and T of 0 and 100 C (the temperature at which the code is found). The corner's code and level are those found at that temperature. The worst cases are those of the runs on the 5 uA line (commit `103bd52`, `-j 1` at one temperature a run), whose codes the new runs repeat.

| Corner | Found at | Code | Level | `tau_error_pct` | Worst case | `flag_cases_failed` |
|---|---|---|---|---|---|---|
| tt | 0 C | 1000 | 0.5014 | +7.45 | 0.3% above the 1000/1001 step (code 1001), measured at 100 C | 0 |
| tt | 100 C | 1000 | 0.4944 | +6.66 | 0.3% below the 1000/1001 step, decided as code 1001, measured at 100 C | 0 |
| slow | 0 C | 0101 | 0.4289 | +8.24 | 0.3% above the 1000/1001 step (code 1001), measured at 100 C | 0 |
| slow | 100 C | 0100 | 0.4230 | +6.85 | 0.3% above the 1000/1001 step (code 1001), measured at 100 C | 0 |
| fast | 0 C | 1001 | 0.5933 | +9.62 | 0.3% above the 1000/1001 step (code 1001), measured at 100 C | 0 |
| fast | 100 C | 1001 | 0.5839 | +8.43 | 0.3% below the 1000/1001 step, decided as code 1001, measured at 100 C | 0 |

On the 5 uA line the levels were 0.5012, 0.4939, 0.4287, 0.4224, 0.5933 and 0.5845 in the same order, and the errors +7.41, +6.59, +8.22, +6.85, +9.58 and +8.48%. The row of ±12% holds at every corner and temperature, with the worst figure +9.62% at fast. The stretch of ±8% holds at tt and is missed at slow (+8.24%) and fast (+9.62%). At 100 C the comparator put the cases 0.3% below the step on the code above it at tt and fast, which the bench allows for. The worst cases add three terms:

- quantization, about 4.8% above the 1000/1001 step and 5.6% below it for a resistor 0.3% inside it;
- the drift of the frozen code between 0 and 100 C, 1.4 to 1.7% at slow, 2.1 to 2.7% at tt and 4.2 to 6.1% at fast;
- the difference between replica and filter at the tuning temperature, taken against the code ratios of filter runs at tt, from -0.9% to +2.4% at 0 C and from +1.2% to +2.7% at 100 C. The replica's RC moves about 1.4% from 0 to 100 C at every corner, and the replica does not copy the filter's plate leaks.

At fast most of the drift comes from the plate leaks, which take up to 12% of the filter conductance at the 450 ps plate sizes (7% at 250 ps). The tuning bench's deck for the case 0.3% above the 1000/1001 step at fast drifts by 5.45% from 0 to 100 C as drawn, by 3.25% with the rhigh leaks replaced by ideal resistors of the same values, and by 1.26% with no leaks (runs of that deck with the leaks edited, 2026-12-21). The leak time constant cannot grow with the plates, because the plates must be under the lv limit 8 ns after power-up.

On the earlier comparator and amplifier (commit `aa99bf8`, with `kref` 33.705 and a 350 fF gate capacitor) the same command gave +7.42/-6.75% at tt, +7.63/+6.27% at slow and +10.29/+8.85% at fast, found at 0/100 C, with every flag case right. The records of the changes that brought the row within its limit are in `doc/attempts/tail_tau_error/`.

The mismatch rows ran in the same two sims, which run the sample rows at every corner they are given (4 samples at 0 and 100 C). On the 5 uA line (`signoff sim -j 2 signoff/lane.toml tuning --corner tt --samples 4`, commit `02e7990`) sample 3 at 100 C missed the low flag, reading its case (held level 0.2930, scale 1.64) as above taps 0 and 1 and applying code 0001. The `nr` line keeps every other device's draw, so the samples below are the same draws.

| Corner | Found at | Held level over the samples (plain run) | Corner codes | `tau_error_pct` over the samples | Flag cases failed |
|---|---|---|---|---|---|
| tt | 0 C | 0.4893 to 0.5048 (0.5014) | 1000, 1000, 1000, 1000 | -5.54 to +8.18 | none |
| tt | 100 C | 0.4826 to 0.4976 (0.4944) | 0111, 1000, 1000, 0111 | -7.04 to +7.41 | none |
| slow | 0 C | 0.4183 to 0.4315 (0.4289) | 0100, 0101, 0100, 0100 | -4.28 to +9.02 | none |
| slow | 100 C | 0.4126 to 0.4254 (0.4230) | 0100, 0100, 0100, 0100 | -5.51 to +8.25 | sample 4 (high flag) |
| fast | 0 C | 0.5792 to 0.5976 (0.5933) | 1001, 1010, 1001, 1001 | -6.38 to +10.35 | none |
| fast | 100 C | 0.5702 to 0.5880 (0.5839) | 1001, 1010, 1001, 1001 | -7.52 to +9.22 | sample 3 (low flag) |

Both sample rows are met at tt, the CI case, and `tuning_tau_error_samples` holds at slow and fast too. Samples 1 and 2 at fast, which missed the low flag on the 5 uA line, now raise it at both temperatures. Two cases of the 32 at slow and fast are missed, and each is missed as well by the 5 uA line on the same deck (a scratch rerun of the bench's deck with the old cell, same draw and scale):

- fast, 100 C, sample 3, low flag case (level 0.2961, scale 1.96). `p` sits 8 mV above tap 0 and the comparator reads it below (12 mV on the 5 uA line). With the inputs 0.14 V under vdd the second pair is close to triode even at the corner's sheet, its drains 0.08 V above its sources at balance (0.09 V on the 5 uA line, DC operating points of the comparator section without mismatch, inputs at 1.12 V). At 1.96 times the sheet the `nr` line lets its drops grow by 14%, which leaves 0.04 V and a gain under one, where the 5 uA line let them grow 1.8 times and left 0.02 V.
- slow, 100 C, sample 4, high flag case (level 0.9742, scale 0.40). `p` sits 9.8 mV under tap 16 and the comparator reads it above, also with tap 16 held for 136 ns. With the inputs at 0.75 V and the tails at 2.5 times their current, the two resistor-loaded stages have gains of 0.9 and 1.3 (0.8 and 0.7 on the 5 uA line, whose loads are 0.4 times theirs instead), and the last stage's offset is not divided down.

With the second pair's tail cut from twice the `nr` line to 1.75 times it (doc/attempts/rc_tune_comparator, attempt 3), `signoff sim -j 1 signoff/lane.toml tuning --corner C --at temp=0,100 --samples 4` at tt, slow and fast (2026-12-21, with the summer and the tail filter drawn) met every tuning row except one flag case of sample 4 at slow and 100 C, the second case above, which the pending row `rc_tune-high-flag-slow` holds. Sample 3's low flag at fast and 100 C is raised. The plain runs gave the codes and levels of the first table, with `tau_error_pct` of +7.90 and +6.50% at tt, +8.35 and +6.98% at slow and +9.51 and +8.36% at fast (found at 0 and 100 C), and the samples gave -6.19 to +8.78% at tt, -4.92 to +9.31% at slow and -6.51 to +10.38% at fast. The whole record is in doc/attempts/rc_tune_comparator/attempt-3.md. Before this change the slow and fast samples were run only at the 250 ps target (below).

#### At the 250 ps target

The first table is the cell before the comparator and amplifier were sized (commit 78e2eaf). Each of its figures is from the tuning bench in the CI run of 2026-12-21 (`signoff run signoff/lane.toml`, the same runs as `signoff sim signoff/lane.toml tuning --corner CORNER --at temp=T`), on the schematic, with T of 0 and 100 C (the temperature at which the code is found). The worst cases were read from the runs of 2026-12-20 at the finer time step, which gave the same codes and levels. The corner's code and level are those found at that temperature.

| Corner | Found at | Code | Level | `tau_error_pct` | Worst case | `flag_cases_failed` |
|---|---|---|---|---|---|---|
| tt | 0 C | 1000 | 0.5013 | +7.49 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| tt | 100 C | 1000 | 0.4940 | -7.22 | 0.3% below the 1000/1001 step, measured at 0 C | 0 |
| slow | 0 C | 0101 | 0.4296 | +8.42 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| slow | 100 C | 0100 | 0.4231 | +6.80 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| fast | 0 C | 1001 | 0.5914 | +8.17 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| fast | 100 C | 1001 | 0.5829 | -8.33 | 0.3% below the 1001/1010 step, measured at 0 C | 0 |

The row of ±12% holds at every corner and temperature, with the worst figure +8.42% at slow. The stretch of ±8% holds at tt and is missed at slow and fast by up to 0.42%. The worst cases add three terms:

- quantization, about 5.5% for a resistor 0.3% inside the largest code step;
- the drift of the frozen code between 0 and 100 C, 2.7% at slow, 3.2% at tt and 4.3 to 4.8% at fast, of which rppd gives 1.7% and the bank switches about 0.75% (see the failure notes on the frozen-code drift and on replica tracking);
- the difference between replica and filter at the tuning temperature, from -2.1% to +1.1% of the level's prediction. The replica's RC moves 1.5% from 0 to 100 C, about half the filter's drift, so this term is negative for a code found at 0 C and positive for one found at 100 C, and takes about 1% off each worst case.

The sized cell (commit f33f3cc, with the ladder, `XCf` and `kref` of commit 78e2eaf) gave the figures below in `signoff sim -j 2 signoff/lane.toml tuning --corner tt,slow,fast --samples 4` (bench of commit c6d6af5, schematic, 2026-12-21).

| Corner | Found at | Code | Level | `tau_error_pct` | `flag_cases_failed` |
|---|---|---|---|---|---|
| tt | 0 C | 1000 | 0.4984 | +6.86 | 0 |
| tt | 100 C | 1000 | 0.4902 | +5.79 | 0 |
| slow | 0 C | 0100 | 0.4275 | +7.86 | 0 |
| slow | 100 C | 0100 | 0.4204 | -6.70 | 0 |
| fast | 0 C | 1001 | 0.5873 | -7.67 | 0 |
| fast | 100 C | 1001 | 0.5775 | -6.94 | 0 |

Every level fell by 0.002 to 0.004 of full scale, a fifth of a step or less, from the first pair's 19 fF on `p`. The only code that moved is slow at 0 C, from 0101 to 0100. Its level of 0.4275 is 0.0004 above the threshold of 0101, closer than the first switch's kick of about 0.005, so the comparator reads it below. The high flag case took one secant step in 19 of the 30 runs of that sim (at slow and 100 C from 0.951 to 0.973), and none took more.

##### Mismatch samples at 250 ps

The sized rows below are from the run above. The rows before the sizing are from `signoff sim -j 2 signoff/lane.toml tuning --corner tt --samples 4` on the cell of commit 78e2eaf (schematic, 2026-12-21), which shows the finding. That run had the bench's seed path but not yet the secant step for flag cases, which its flag cases (0.966 to 0.970 and 0.300) would not have taken. Each sample is the same draw at 0 and 100 C. In CI the sample rows run at tt only, and the sim above ran them at slow and fast as well.

| Cell | Found at | Held level over the samples (plain run) | Corner codes | Worst `tau_error_pct` | Flag cases failed |
|---|---|---|---|---|---|
| before | 0 C | 0.4832 to 0.5056, sigma 0.0104 (0.5013) | 1000, 1000, 0111, 0111 | +9.37 (sample 2) | samples 2 (low flag) and 4 (high flag) |
| before | 100 C | 0.4768 to 0.4982, sigma 0.0100 (0.4940) | 1000, 1000, 0111, 0111 | -10.53 (sample 3) | samples 2 (low flag) and 4 (high flag) |
| sized | 0 C | 0.4865 to 0.5010, sigma 0.0065 (0.4984) | 1000, 1000, 0111, 1000 | +8.00 (sample 4) | none |
| sized | 100 C | 0.4787 to 0.4924, sigma 0.0063 (0.4902) | 1000, 1000, 0111, 1000 | +6.60 (sample 2) | none |
| sized, slow | 0 C | 0.4171 to 0.4294, sigma 0.0056 (0.4275) | 0100, 0100, 0100, 0101 | +8.96 (sample 4) | none |
| sized, slow | 100 C | 0.4103 to 0.4220, sigma 0.0054 (0.4204) | 0100, 0100, 0100, 0101 | +7.25 (sample 4) | none |
| sized, fast | 0 C | 0.5736 to 0.5909, sigma 0.0078 (0.5873) | 1001, 1001, 1001, 1010 | +8.87 (sample 4) | samples 1 and 2 (low flag) |
| sized, fast | 100 C | 0.5643 to 0.5805, sigma 0.0074 (0.5775) | 1001, 1001, 1001, 1010 | +7.19 (sample 4) | samples 1 and 2 (low flag) |

Before the sizing, sample 4 decided code 0111 at a held level of 0.5056, 0.016 of full scale (6.7 mV) above the threshold of 1000, and failed the high flag at 0.968. Sample 2 failed the low flag at 0.300. Both rows of samples are met at tt on the sized cell, with the worst error 4.0 points inside the ±12% row, and the error row holds at slow and fast too (worst +8.96%). At fast, samples 1 and 2 decided at tap 0 that the held level was above the low flag in the low flag case, at both temperatures, with held levels of 0.288 to 0.291, about 11 mV under the flag, so the low flag was not raised. At 100 C, sample 1 decided with `p` 17 mV above the ladder's tap 0, after the first switch's kick. The low flag case at fast scales every rppd by about 2.0, the comparator's 12 k and 60 k loads with it, which leaves the second pair with little headroom. With the comparator's four loads shortened by the same factor, the deck of sample 1 at 100 C decided every tap low and raised the flag (a scratch rerun of that deck). A DC sweep of the comparator at fast and 100 C with its inputs at 1.13 V and its own loads gave 3.5 mV of random and -2.9 mV of systematic offset. A sheet resistance twice the typical is far outside the kit's corners, but the first cut's comparator passed this case, so the item is on the pending list (`rc_tune-low-flag-fast`). Sample 3 reads a level 2.4% under the plain run's on the sized cell (3.6% before), so most of its shift comes from blocks other than the amplifier and comparator. That was not taken further here. Four samples at each temperature show the offsets only to about 1.3 sigma, so the offset table above, not the samples, bounds the offset at 3 sigma.
