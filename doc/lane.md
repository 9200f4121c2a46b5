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
| `trim` | 6 | `trim_dac` (x2 scale, about ±48 mV) at each sampler | offset binary: code k gives (2k - 63)/63 of full scale |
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
- The error sampler decides on the rising `ck8p` like the even data samplers, and its output is retimed by a flip-flop on the rising 4 GHz clock and subsampled by one on the rising 2 GHz clock. These are the edges on which branch 0 is taken from the even stream, so the error bit in a word's slot k is the error of branch 0's bit in slot k. An error bit is 1 when the summer output at that bit's sampling instant is above `dlev`. The lane bench checks this pairing with `dlev` at the main cursor.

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

Each trim is found by `rtl/trim_search.sv`, a 6-bit successive approximation that starts from 32. A majority of ones at a trial code means the summer output is above the threshold, so the bit is kept, because a higher code raises the threshold. The search ends on the highest code whose threshold lies below the quiet summer output, so the residual is between one LSB below zero and zero. A search whose six decisions are all the same has run off the end of the range. It returns 32 and sets `railed`.

| Port | Direction | Meaning |
|---|---|---|
| `clk`, `rst_n` | in | logic clock, asynchronous reset of every flop |
| `start` | in | one-cycle pulse, starts a search from 32 |
| `judge` | in | one-cycle strobe, `high` is valid for the code under trial |
| `high` | in | the forced sampler decided 1 on most bits at this code |
| `code[5:0]` | out | trial code during a search, result after it, 32 after reset |
| `trial` | out | one-cycle pulse, a new trial code is applied and the caller waits before it judges |
| `done` | out | one-cycle pulse at the end of a search |
| `railed` | out | the search ended at an end code, held until the next `start` |

### Offset bench

The `offset` bench measures every slicer on transistors with the sample's mismatch: bias, pad, CTLE with `cal_zero` set, summer, the five samplers and their trim, h1 and dlev DACs, wired as in the lane. The summer input is driven through 1 kohm a side from a bench source around the CTLE's own output level. The input is swept slowly (1 us per volt, 20 ns steps) on one transient, so every point is a settled operating point with self-heating included. A threshold is the summer output at which the sampler's gain stage output (`ap`, `an`, ahead of the master latch) crosses zero. It is taken against the summer output with nothing injected, the level the slicers see in calibration.

- Before trim, each slicer's threshold is read with every trim at 32 (`untrimmed_mv`, the worst magnitude of the five). The same run reads codes 16 and 48, which give each DAC's transfer.
- The search runs in Icarus (`igura/offset_search.sv` around `rtl/trim_search.sv`), and each decision is taken from that slicer's measured transfer at the trial code, through a model of the muxes with `sel_force`.
- At the codes found, the thresholds are read again with h1 at 32 and at 46, the code for 45 mV. The ±h1 error of a data sampler is its h1 step's departure from the mean step of the four, added to its residual at zero, because the LMS sets the common step. `trimmed_mv` is the worst magnitude of the five residuals at zero and the four at ±h1.

The first attempt of each run ramps every source up from zero and takes no operating point, because the operating point failed on a quarter of the runs with mismatch. A run that fails is repeated from an operating point, then with shorter steps from another one (a different injection, or the clock held the other way), and a run that fails five times fails the bench.

#### Clocked run through the muxes

At the codes found, a last run holds the calibration path as in the lane, with both `sel_mux` blocks, the retiming latch after the odd mux and `clk_buf` driven by the lane bench's 8 GHz clock (`decks.clock`). The error path's first latch is a 10 fF load on `serp`, `sern`. The run ramps up from zero supplies and settles for 100 ns with the clock held, as the static runs do, and then starts the clock. The summer output is held 4 mV (`DELTA`) below and then above each slicer's trimmed threshold for three clock periods, and the decisions of the last two periods are read:

| Slicer | `sel_force` | Read at |
|---|---|---|
| `ep`, `op` | 01 | `evp`, `odp` |
| `em`, `om` | 10 | `evp`, `odp` |
| `er` | 00 | `serp` |

A decision is read just ahead of the clock edge that opens the next latch, where the mux or the sampler's slave holds it. `mux_decisions_wrong` counts the decisions whose sign differs from the input's, and the project row `mux_decisions` allows none. The bench fails if a hold gives other than two readings, if an output is within 50 mV of zero, or if the summer output at a decision is less than 2 mV past the threshold on its hold's side.

The clocked run costs 70 to 95 s of CPU, against about 36 s for the rest of a sample. It therefore runs on the first four samples of a draw (seeds 1 to 4 in CI) and on any run without mismatch. The rule is `confirmed()` in `igura/offset.py`.

The run also reads each master latch's output just ahead of its decision edge. A line through the two holds' means gives the summer output at which the master's output crosses zero, and its distance from the gain stage's threshold (`latch_mv` in `offset.json`) estimates the latch's own offset. A memory of the last decision steepens that line and hardly moves its crossing. The estimate leaves out any offset that arises during regeneration after the edge. On the clocked deck at tt without mismatch it reads between -0.41 and -0.17 mV, which is the method's floor.

#### What the bench leaves out

- The search decides from the gain stages' static thresholds through a model of the muxes, so the trims do not see the latches' offsets. The logic's search in the lane reads its decisions through the latches and would cancel them with the rest (failure note offset-latch-path).
- The static runs leave `sel_mux` out of the deck. With the clock held, the gain stage's output sits ahead of two latches, so the muxes' load cannot reach it, and the muxes' select loops kept the operating point from converging.
- A bench source through 640 ohm a side stands in for the tail filter, whose tap is off at tail code 0.
- The search decides from a transfer that is linear between codes 16, 32 and 48, so DAC nonlinearity can leave the residual up to a few tenths of a millivolt beyond one LSB.

### Results

| Run | untrimmed_mv | trimmed_mv | Limit on trimmed_mv |
|---|---|---|---|
| tt, no mismatch | 3.14 | 0.52 | 8 |
| slow, no mismatch | 3.21 | 0.49 | 8 |
| fast, no mismatch | 3.18 | 0.56 | 8 |
| tt, 20 seeds, worst, unit trim | 36.4 | 37.1 (missed) | 8 |
| slow, 19 of 20 seeds, worst, unit trim | 38.2 | 39.6 (missed) | 8 |
| fast, 20 seeds, worst, unit trim | 36.1 | 35.9 (missed) | 8 |
| tt, 20 seeds, worst, trims at twice the unit (CI run) | 36.4 | 2.84 (met) | 8 |
| tt, 20 seeds, worst, ramped start | 36.4 | 2.86 (met) | 8 |
| tt, 20 seeds, worst, with the clocked run on seeds 1 to 4 | 36.4 | 2.86 (met) | 8 |
| tt, no mismatch, trims at twice the unit, with the clocked run | 3.51 | 0.89 (met) | 8 |

Without mismatch the untrimmed figure is mostly the error sampler's half step of `dlev` at code 32, about 3 mV. With the unit trim (±24 mV) at least one search railed on 10 of 20 seeds at tt, 12 of 19 at slow and 6 of 20 at fast, because the offsets outran the trim range (failure note trim-range-offsets). The trims are now two unit DACs (about ±48 mV), and on the same 20 seeds at tt no search rails and the worst residual is 2.84 mV. The rows with samples run at tt only in CI, so slow and fast were not run again with the wider trim. With the unit trim at slow, seed 10 failed all four attempts of its run after trim; that seed was not run at slow again.

With the operating point first, a seed took about 41 s of CPU at tt and fast and 75 s at slow, where retries were more frequent (23 over 20 seeds). With the ramped start a seed takes about 36 s at tt and none of the 20 seeds needed a second attempt ([ci-time.md](ci-time.md)). Slow and fast have not been run with it.

The clocked run gave the figures below (`signoff sim signoff/lane.toml offset --corner tt`, 20 seeds, schematic, 2026-12-20). The static figures of all 20 seeds are those of the bench without it. The smallest margin is the least distance of the summer output past a threshold, on its hold's side, at any judged decision of the seed.

| Seed | `mux_decisions_wrong` | Smallest margin (mV) | `latch_mv` ep | em | op | om | er |
|---|---|---|---|---|---|---|---|
| 1 | 6 | 3.19 | +4.10 | -2.31 | +1.56 | +1.19 | -0.47 |
| 2 | 0 | 3.65 | +0.88 | +3.58 | +4.44 | -0.07 | +2.43 |
| 3 | 2 | 3.44 | +0.65 | -0.80 | +1.81 | +7.51 | -0.68 |
| 4 | 0 | 2.92 | +0.98 | -3.19 | +0.58 | -1.23 | +0.56 |

Without mismatch (`--samples 0`, same day) every decision followed the input, with a smallest margin of 3.75 mV, and the run took 159 s of CPU. Its first attempt of the run after trim stopped at 393 ns in the error sampler's slave latch, as it also did in an earlier run with the cells of the clocked run in the netlist, and the second attempt converged. None of the 20 seeds needed a second attempt.

Of the 80 decisions judged on seeds 1 to 4, 8 went against the input, so the row `mux_decisions` is missed and pending. On seed 1 the wrong decisions are those of `op` and `om` at +4 mV and of `em` at -4 mV, and on seed 3 those of `om` at +4 mV (failure note offset-latch-path).

The latches' own offsets are the part of the slicer offset that the static reading leaves out. Over the 20 slicers of seeds 1 to 4 the master latch's estimate has a mean of +1.1 mV and a standard deviation of 2.5 mV at the summer output, with a worst of +7.5 mV (`om` on seed 3). This is a lower bound, because it stops at the decision edge. On seed 1, `op` and `om` decided wrong at 3.2 mV or more past their thresholds while their estimates were +1.6 and +1.2 mV, so at least another 1.6 mV arose in regeneration. The trims found from the static thresholds leave these offsets in. A search that decides through the latches, as the logic's does in the lane, takes them out with the rest.

The bench took 1014 s of CPU for the 20 seeds (`/usr/bin/time`, `-j 2`, user and system), against 727 s without the clocked run ([ci-time.md](ci-time.md)).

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

`rc_tune` measures the RC product of the kit's rppd and cap_cmim with the parts that the tail filter is built from. The replica resistor is sixteen segments identical to the filter's `XRp` (rppd, 2 by 4.71 um) in series with an lv switch that is always on. The switch is 2.53 um wide, which gives about 275 ohm, so its share of the replica resistance equals the share that the main bank switch has of the filter's time constant at code 1000 (0.80 of its Ron over the filter resistor). The integrating capacitor is six cap_cmim plates of the filter's main plate size and an hv nmos gate capacitor of about 535 fF. The gate capacitor gives the integrator the same share of capacitance that does not follow the cmim corner as the filter node has at code 1000 (about 91 fF of 391 fF), so the level follows the filter at the cap corners.

A two-stage amplifier holds the top of the replica string at `vref` through an nmos follower, so the string carries vref/(R + Ron). The follower's drain current is steered into the integrating node `p` while `rc_integrate` is high and into `vdd` otherwise, so the amplifier never leaves its loop. `rc_reset` precharges `p` to `vdd`. After T = 4 word clocks (16 ns) `p` holds vdd - vref T/(RC).

One rppd ladder from `vdd` to ground gives `vref` and the 17 comparison taps. A tap's threshold depends only on the resistance above the tap over the resistance of the `vref` section, so `vdd` and `vref` cancel. Every ladder piece has the same length, and a piece of k bases is (wb + xw)/k - xw wide, which scales its body and its heads together, so the ratios hold at both rppd corners. The `vref` section (`kref`) is set so that the held level is 0.5000 of full scale at typical passives and 25 C, where the tail filter gives 250.0 ps at code 1000 against its 250 ps target.

| Tap (`rc_tap`) | Level (fraction of full scale) |
|---|---|
| 0 | 0.315, low flag |
| k = 1 to 15 | threshold between codes k-1 and k (`igura.codes.thresholds()[k-1]`) |
| 16 | 0.95, high flag |

A binary tree of pmos switches routes the selected tap to the comparator, since every tap sits between 0.7 and 1.1 V. The comparator is two nmos pairs loaded by 60 k of rppd ahead of a mirror-loaded pair and two inverters. `rc_cmp` is high when the held level is above the selected tap's level.

| Quantity | Value at tt, 1.2 V |
|---|---|
| `vref` | 0.33 V |
| full scale | 0.42 V |
| replica current | 31 uA |
| comparator offset, systematic | under 0.4 mV at every corner and temperature, except 0.95 mV at fast and 100 C |
| supply current | 0.145 mA (0.129 at slow, 0.156 at fast) |

| Port | Direction | Use |
|---|---|---|
| `rc_reset` | in | precharge of `p`, active high |
| `rc_integrate` | in | integration window, active high |
| `rc_tap0` .. `rc_tap4` | in | tap select, `rc_tap0` the LSB |
| `rc_cmp` | out | comparator decision |
| `vbn` | in | data-path bias line, one narrow unit gives the cell's 5 uA reference |
| `vdd`, `gnd` | supply | 1.2 V CMOS supply and ground |

Note that the comparator's input pair changes the held node's charge as it swings. A full swing moves `p` by about 0.8 mV, and near a threshold about half of that, which is within the calibration at typical.

The block testbench `rctune_tb` runs one integration at the corner and compares it with taps 16, 8, 9 and 0 on the logic's timing. It prints the held `level`, each comparator output as a fraction of the supply (`cmp_tap16` and so on) and `supply_ua`. It gave levels of 0.5000 at tt, 0.4231 at slow and 0.5914 at fast, with decisions that agree with the level table at every corner.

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
| `flag_high` | out | level above 0.95, code 1111 applied |
| `flag_low` | out | level below 0.315, code 0000 applied |

The flags are cleared by the next `start`.

### Tuning bench

The `tuning` bench runs at every corner and at 0 and 100 C. At the corner and the run's temperature, one transient of the bias cell and `rc_tune` precharges, integrates and then sweeps all 17 taps with the logic's timing, and the comparator's output at the end of each window is taken as that tap's decision. The RTL `rc_tune_ctrl` then runs in Icarus, answered at each tap it selects by the transistor decision for that tap. The code it finds is frozen, and the tail filter's step response is measured on transistors at that code at 0 and at 100 C, loaded by the summer's tap pairs. The time constant is taken from the 20% and 80% crossings, as in `filter_tb`, and the error is measured against `tau_tail` of `tail_filter.spice`.

The same is done for resistor cases that scale the sheet resistance of every rppd in the deck (`.param rsh_rppd` after the corner's models), so the tail, the replica and the ladder move together with no switch in the cells. The scale for each case is placed from two replica runs, since the rppd heads and the replica switch do not follow the sheet. The cases are:

- the corner itself;
- levels 0.3% below and above the thresholds between 1000 and 1001 and between 1001 and 1010, the two largest code steps (about 11.8% and 10.5% of tau). At 0.3% a case lies about 0.7 mV from its threshold, so the comparator's offset may put it on the other code, which is then the one judged;
- levels of 0.97 and 0.30, past each end of the code range, where the flag must be raised and the end code applied.

The bench prints `tau_error_pct`, the error of largest magnitude with its sign over the in-range cases at both temperatures, and `flag_cases_failed`. The two cases past the code range are judged by their flag and end code alone, since a resistor outside the range cannot be tuned into it, and their filter is not simulated. The corner's `code` and held `level` are printed too, and `igura.tuning.tuned_code(setup)` gives the lane the code, the flags and the level found at its corner.

### Results

Each figure below is from the tuning bench in the CI run of 2026-12-21 (`signoff run signoff/lane.toml`, the same runs as `signoff sim signoff/lane.toml tuning --corner CORNER --at temp=T`), on the schematic, with T of 0 and 100 C (the temperature at which the code is found). The worst cases were read from the runs of 2026-12-20 at the finer time step, which gave the same codes and levels. The corner's code and level are those found at that temperature.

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

The records of the changes that brought the row within its limit are in `doc/attempts/tail_tau_error/`.

The bench does not simulate mismatch. The comparator's input pair (2 by 0.5 um) and the amplifier's pair are sized for speed and headroom, and their random offset is not yet shown against the 3 mV allowed at the held level. The case past the low end of the code range reads 0.300 and the one past the high end 0.96 to 0.97, and both raise their flag and apply their end code at every corner and temperature.
