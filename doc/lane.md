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

The `offset` bench measures every slicer on transistors with the sample's mismatch: bias, pad, CTLE with `cal_zero` set, summer, the five samplers and their trim, h1 and dlev DACs, wired as in the lane. The summer input is driven through 1 kohm a side from a bench source around the CTLE's own output level. The input is swept slowly (1 us per volt, 20 ns steps) on one transient, so every point is a settled operating point with self-heating included. A gain-stage threshold is the summer output at which the sampler's gain stage output (`ap`, `an`, ahead of the master latch) crosses zero. It is taken against the summer output with nothing injected, the level the slicers see in calibration. Each trim DAC's output current is read through a zero-volt source in series with it.

A slicer's threshold as its decisions see it is its gain-stage threshold plus the offset that its latches add (`latch_mv`), which the untrimmed run measures through the decisions after its sweeps.

- Before trim, each slicer's gain-stage threshold is read with every trim at 32, and at 16 and 48 for each DAC's transfer. `untrimmed_mv` is the worst magnitude of the five thresholds at 32 as the decisions see them.
- The search runs in Icarus (`igura/offset_search.sv` around `rtl/trim_search.sv`), and each decision is taken at the trial code from that slicer's transfer plus its latch offset, through a model of the muxes with `sel_force`.
- At the codes found, the gain-stage thresholds are read again with h1 at 32 and at 46, the code for 45 mV, and the latch offset is added to both. The ±h1 error of a data sampler is its h1 step's departure from the mean step of the four, added to its residual at zero, because the LMS sets the common step. `trimmed_mv` is the worst magnitude of the five residuals at zero and the four at ±h1.

A run whose sweeps end in a clocked part (the untrimmed run, and the run after trim on the seeds with holds) holds both `sel_mux` blocks, the retiming latch after the odd mux and `clk_buf`, driven by the lane bench's 8 GHz clock (`decks.clock`), which is held until the clocked part starts. The error path's first latch is a 10 fF load on `serp`, `sern`. A run without a clocked part leaves the muxes out. Its gain stages sit ahead of two latches with the clock held, so the muxes cannot load them. The thresholds of the untrimmed run, which now has the muxes, agree to 0.2 uV with those of the deck without them on 19 of the 20 seeds (Results).

The first attempt of each run ramps every source up from zero and takes no operating point, because the operating point failed on a quarter of the runs with mismatch. A static run that fails is repeated from an operating point, then with shorter steps from another one (a different injection, or the clock held the other way). A run with a clocked part is repeated only from a ramped start, with the clock held the other way or a shorter step, because its operating point failed with the muxes in. A run that fails every attempt fails the bench.

#### Latch offsets through the decisions

After the last sweep of the untrimmed run the injection returns to zero and the trims stay at 48. Each slicer then gets a bench current into its own threshold nodes, where the trim DAC's current goes, so it moves the threshold as the trim does:

1. With the clock still held, a servo integrates the current from the gain stage's output for 200 ns, with a loop time constant of about 15 ns. The gain stage ends at its null, thermally settled.
2. The clock starts. After each decision at the slicer's own slave output (`sep`, `sen` and so on) the current moves by 24, 12, 6, 3 and 1.5 uA, up for a 1, between 45 and 85 ps after the clock edge. This is a successive approximation that ends where the slicer's decisions turn, within about 0.35 mV.
3. The latch offset is the servo's current less the last current of the search, times the trim DAC's threshold per ampere. That gain (about 0.235 mV/uA) is fitted for each slicer from its thresholds and DAC currents at codes 16, 32 and 48.

All five slicers run their own loops at once, in about 0.7 ns of clocked time. The decisions are read at the slaves, whose loads are the muxes as in the lane, because the two slicers that share a mux could not run at once through it. The holds below read through the muxes. The bench fails if a decision is within 50 mV of zero where its step is taken, if a step moves its loop by more than 10% off its size, if every decision of a search is the same (a latch offset beyond about ±11 mV), or if the servo's null lies more than 0.5 mV from the threshold swept at code 48.

Two things limit the measurement:

- The latches remember their last decision. In trials a decision after a step of 1.5 uA still turned on 18 of 80 slicers, but one after 0.75 uA (0.18 mV) on only 1 of 60. The search's result can therefore lie anywhere in the band that the memory spreads the threshold over, and the search stops at five decisions to save clocked time.
- The clock is held through the static part, so the odd samplers' masters hold one state for microseconds while the even ones are open. Seed 1's untrimmed deck, built by the bench with the clock held the other way (`deck(..., flipped=True, ramp=True, tail=LatchTail(48))`, tt, schematic, 2026-12-21) and read with the bench's own functions, gave latch offsets that differ by 1.43 mV for `op`, 0.73 mV for `om` and 0.70 mV for `ep`, and not at all for `em` and `er`. This is probably the thermal trace of the held latches, as the HBTs' thermal time constant of about 5 ns is long against 0.7 ns of clock.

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

Each figure below is from `signoff sim signoff/lane.toml tuning --corner CORNER --at temp=T -j 1` on 2026-12-21, on the schematic, with the 450 ps target and T of 0 and 100 C (the temperature at which the code is found). The corner's code and level are those found at that temperature.

| Corner | Found at | Code | Level | `tau_error_pct` | Worst case | `flag_cases_failed` |
|---|---|---|---|---|---|---|
| tt | 0 C | 1000 | 0.5011 | +7.42 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| tt | 100 C | 1000 | 0.4946 | -6.75 | 0.3% below the 1000/1001 step, measured at 0 C | 0 |
| slow | 0 C | 0100 | 0.4260 | +7.63 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| slow | 100 C | 0100 | 0.4202 | +6.27 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| fast | 0 C | 1010 | 0.5975 | +10.29 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |
| fast | 100 C | 1001 | 0.5899 | +8.85 | 0.3% above the 1000/1001 step, measured at 100 C | 0 |

The row of ±12% holds at every corner and temperature, with the worst figure +10.29% at fast. The stretch of ±8% holds at tt and slow and is missed at fast by up to 2.29%. The worst cases add three terms:

- quantization, about 5% above and 5.6% below the 1000/1001 step for a resistor 0.3% inside it;
- the drift of the frozen code between 0 and 100 C, 1.6% at slow, 2.7% at tt and 5.5% at fast;
- the difference between replica and filter at the tuning temperature, taken against the code ratios of filter runs at tt, from -0.1% to +2.0% at 0 C and from +1.3% to +4.9% at 100 C, the largest at fast. The replica's RC moves about 1.3% from 0 to 100 C at every corner, and the replica does not copy the filter's plate leaks.

At fast most of the drift comes from the plate leaks, which take up to 12% of the filter conductance at the 450 ps plate sizes (7% at 250 ps). The tuning bench's deck of the case 0.3% above the 1000/1001 step at fast drifts by 5.45% from 0 to 100 C as drawn, by 3.25% with the rhigh leaks replaced by ideal resistors of the same values, and by 1.26% with no leaks (diagnostic runs of that deck, 2026-12-21). The leak time constant cannot be lengthened with the plates, because the plates must be under the lv limit 8 ns after power-up.

The same bench, run at the five crossings of `signoff/crossed/crossed.toml` from a copy of that configuration with the tuning bench added, gave +7.63% at `ss_cold`, +8.79% at `ff_hot_low`, +8.85% at `ff_hot_high`, -6.84% at `ff_wcs_rc` and +10.05% at `ss_bcs_rc`, with no flag case failed.

With the 250 ps target the same bench gave +7.49/-7.22% at tt, +8.42/+6.80% at slow and +8.17/-8.33% at fast (CI run of 2026-12-21). The records of the changes that brought the row within its limit are in `doc/attempts/tail_tau_error/`.

The bench does not simulate mismatch. The comparator's input pair (2 by 0.5 um) and the amplifier's pair are sized for speed and headroom, and their random offset is not yet shown against the 3 mV allowed at the held level. The case past the low end of the code range reads 0.300 and the one past the high end 0.96 to 0.97, and both raise their flag and apply their end code at every corner and temperature.
