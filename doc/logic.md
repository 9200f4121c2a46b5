# Lane logic

The logic (`rtl/`, top module `igura_logic`) runs on the 250 MHz word clock `clk_word` from the lane's own dividers. It tunes the tail filter's RC, calibrates the five slicer offsets, trains the first tap, the tail amplitude and the error levels, then holds every code while data flows. It also retimes the 64-bit word to 128 bits at 125 MHz, checks PRBS7 and PRBS31, and gates the bias in idle.

The external reset `rst` is asynchronous and active high. It holds the CML dividers too, and they leave reset first. The logic leaves it through a two-flop synchronizer (`reset_sync`), so its first clocked state comes two word clocks after `rst` falls. Every flop is reset by that synchronized reset, and with `rst` high the outputs take their reset values with no clock edge at all. The logic never drives a reset of its own clock.

A write of 1 to bit 0 of RESTART is a soft restart. For one word clock it resets every flop except the register block, the input registers and the retimer, so the whole sequence runs again from RC tuning with the register settings kept. The restart comes from a flop and asserts and releases on a clock edge, as the synchronized reset does.

`rc_cmp` and `idle_request` come from outside the word-clock domain and each pass a two-flop synchronizer. `word` and `err` are registered on entry.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| `clk_word` | in | 1 | 250 MHz word clock |
| `rst` | in | 1 | asynchronous reset, high |
| `word` | in | 64 | data word, `word[8*b + k]` is slot k of branch b |
| `err` | in | 8 | error bits, `err[k]` is the error of `word[k]` |
| `rc_cmp` | in | 1 | tuning comparator |
| `rc_code` | out | 4 | tail filter bank |
| `rc_reset`, `rc_integrate`, `rc_tap` | out | 1, 1, 5 | replica integrator and reference ladder, from `rc_tune_ctrl` |
| `trim_ep`, `trim_em`, `trim_op`, `trim_om`, `trim_er` | out | 6 each | slicer offset trims |
| `h1`, `tail`, `dlev` | out | 6 each | first tap, IIR tap amplitude, error level |
| `sel_force` | out | 2 | 00 data, 01 the +h1 samplers, 10 the -h1 samplers |
| `cal_zero`, `bias_en` | out | 1 each | CTLE input zero, data-path bias |
| `word128`, `word128_valid`, `clk_half` | out | 128, 1, 1 | two words in time order (bit 0 earliest), its strobe and a 125 MHz clock that rises mid-word |
| `reg_addr`, `reg_wdata`, `reg_write`, `reg_rdata` | in, in, in, out | 8, 16, 1, 16 | register port, written on the clock, read data registered on the clock |
| `idle_request` | in | 1 | idle while high |
| `status` | out | 16 | the STATUS register |

Every code output is a flop, so the analog blocks see static levels that change only on a clock edge.

## Sequence

The sequencer (`sequencer`) runs each step once after reset, with its own time-out counted in word clocks.

| Step | State | Outputs | Ends when | Time-out (default) | On failure |
|---|---|---|---|---|---|
| RC tuning | 1 | `rc_tune_ctrl` drives the replica | `done` | `RC_TIMEOUT` (2048 words) | a flag: end code (0000 or 1111) and a status bit. A time-out: code 1000 and a status bit |
| +h1 samplers | 2 | `cal_zero` 1, `sel_force` 01, `h1` and `dlev` 32, `tail` 0 | both searches done | `CAL_TIMEOUT` (1024 words) | a railed search: its end code and a status bit. A time-out: code 32 and a status bit |
| -h1 samplers | 3 | as above, `sel_force` 10 | both searches done | `CAL_TIMEOUT` | as above |
| Error sampler | 4 | as above, `sel_force` 00 | search done | `CAL_TIMEOUT` | as above |
| Training | 5 | `cal_zero` 0, `sel_force` 00 | `TRAIN_DWELLS` dwells (600, 13,200 words or 53 µs) | its own length | a level at an end code sets a status bit |
| Data | 6 | every code held | | | |

A failed step never stops the sequence. It leaves its defined code and the next step starts. The nominal code is taken on an RC time-out because no end of the range is known to be nearer. A step times out when its count reaches or passes the time-out register, so a time-out written below the running count ends the step on the next clock.

### RC tuning

`rc_tune_ctrl` precharges and runs the replica integrator, checks the high and low flags on the reference ladder and then searches the four code bits. Each tap is held five word clocks before it is judged, three for the comparator to settle and two for the logic's synchronizer on `rc_cmp`. The code applied is latched when the search reports `done`.

### Offset calibration

Each sampler is trimmed by its own `trim_search`, a 6-bit successive approximation from mid-scale. The CTLE outputs are shorted by `cal_zero`, so each sampler decides on its own offset. `h1` and `dlev` sit at code 32 (half a step above zero), and the trims absorb that half step, so after calibration code 32 is zero on both DACs.

With `sel_force` at 01 both muxes pass their +h1 sampler, so `ep` is seen on branches 0 to 3 (`word[31:0]`) and `op` on branches 4 to 7 (`word[63:32]`), and both are searched together. The -h1 samplers follow with `sel_force` at 10. The error sampler is searched last, on `err`.

Each calibration step starts its searches `TRIM_SETTLE` + 3 word clocks after it begins, the 3 being the sequencer's flop, the output flop and the word register between the step and the word, and `TRIM_SETTLE` the lane's own latency as for every trial. The judges are held cleared until then. A judgement left running by a step that timed out is therefore dropped, and the next step's first trial counts only bits decided under its own `sel_force`.

For every trial code, `trim_judge` waits `TRIM_SETTLE` words, counts the ones over `TRIM_WORDS` words (32 bits a word on a data phase, 8 on the error path) and reports `high` when more than half were ones. A higher trim raises the threshold, so a majority of ones keeps the trial bit. It also reports whether three quarters of the bits or more fell on that side. The ones of each half word are counted in one word clock and added in the next, and the trial and the hold are delayed with them, so the judgement covers the same words and is reported two word clocks after the last of them. `TRIM_SETTLE` and `TRIM_WORDS` are read when the trial starts.

The search ends on the highest code whose threshold lies below the sampler's offset. Codes 0 and 63 are judged once more, because the search alone cannot tell an offset cancelled at an end code from one beyond it:

- a search that ends on 0 tries code 0 (the six bits never try it);
- code 63 was the last trial of a search that ends there.

The end code is railed only when that trial still leans outward on three quarters of its bits or more (mostly zeros at 0, mostly ones at 63). An offset cancelled at the end code leaves the decisions split by the noise, and the search keeps the end code. At 1 mV rms noise an offset cancelled 0.3 mV short of an end code gives 62% or 38% ones there and is kept, and one cancelled 1.83 mV beyond it gives 97% or 3% and is railed. A railed search keeps its end code too, so the slicer keeps only the offset beyond the range, and its status bit is set.

### Training

Sign-sign LMS runs on pattern-filtered error levels, because with h1 unrolled a single level would sit between the two h1 clusters and see no error. The error bit `err[k]` belongs to `word[k]` (d[n]), whose previous bit d[n-1] is `word[32 + k]`. Three levels are kept, each in its own register:

- L11, for bits with (d[n], d[n-1]) = (1, 1);
- L10, for (1, 0);
- L00, for (0, 0).

`dlev` takes each level in turn for one dwell. A dwell skips its settling words and then counts `DWELL_WORDS` words. The error bits of all eight slots vote, and only those whose pattern matches the dwell's class. At the end of the dwell the class's level moves one step toward the side with more votes (up on more ones) and the next class follows.

The first counted word of a dwell is the one that the word register takes `DWELL_SETTLE` word clocks after `dlev` changes. That must cover the lane's latency from a code output to the first word decided wholly on the new code, 5 word clocks at slow:

| Part of the path | Time at slow | Source |
|---|---|---|
| DAC within half an h1 LSB | 7.3 ns | `dac_tb.settle_ns`, a run from power-up, which bounds a code step because a step moves no bias line |
| sampling instant of a word's earliest bit to the 1:2 tree's outputs | 0.88 ns (14 UI) | 7 UI for the last bit of its group of eight, `lane.tap_delay_ui` (0.67 UI) through the sampler and mux, one input bit in each 1:2 stage (2 and 4 UI) |
| 1:2 tree's output to the 1:8's output | 5.17 ns | `cmos_tb.latency_q0_cycles`, 10.34 cycles of the 2 GHz clock |
| less the 1:8's output delay after its load edge | -0.43 ns | `cmos_tb.ckw_to_q_ps` |

The word is loaded 12.9 ns after the code changes, so on the fourth word clock edge (16 ns), and the word register takes it on the fifth. The same sum is 11.9 ns at tt, where the word can be loaded an edge earlier, so the slow corner sets the latency. `DWELL_SETTLE` is 6, one word above it. The dwell's counter adds the clocks of the `dlev` output flop, the word register and the vote pipeline (below) to `DWELL_SETTLE`. At the start of training the codes leave their calibration values one clock after the sequencer enters the step, and the first dwell waits that clock too.

`h1` and the data trims follow a dwell's end three or four clocks after `dlev`, because the class's level steps a clock after the dwell's last vote and the averages take registered targets. The first words counted in the next dwell can therefore still be decided with the previous `h1`, at most one code away.

A level is kept in eighths of a dlev code (9 bits). Its top six bits drive `dlev`, and its fine part, less 4 and divided by 4 to the nearest step, is added to the error sampler's calibrated trim, whose step is half of dlev's. The error threshold therefore resolves 3 mV where the dlev DAC alone would resolve 6 mV. For the first 144 dwells after reset a level steps a whole dlev code, to reach its range quickly, and an eighth after that. Every level starts at 260 (dlev 32 and the error trim as calibrated), which is zero volts after calibration.

The first tap and the common offset follow from the levels. One eighth of a dlev code is a quarter of a trim LSB and a quarter of an h1 LSB, so:

- `h1` = 32 + (L11 - L10)/8, which is h1 = (L11 - L10)/2 in volts;
- the common offset, (L11 + L00)/2 in volts, is (L11 + L00 - 520)/8 trim codes and is added to the four data samplers' trims. It is the CTLE's own offset, which `cal_zero` hides from the calibration. The error sampler's levels already contain it.

Sign-sign steps leave each level dithering, so both results pass a first-order average with a time constant of 16 dwells before they reach the outputs.

The tail amplitude is trained within the same pattern classes against the sign of the filtered decided data. The filter is a digital IIR of d[n-3], d[n-4], ... with weights `TAIL_DECAY`^j (per UI, in 1/256), truncated at 16 bits, formed for all eight slots of every word. It leaves d[n-2] out because the channel's h2 still lies on the main lobe, well above the RC pulse's exponential. A vote that weighs d[n-2] settles near the least-squares code of the tail cursors, while the widest eye at 1e-12 cancels h3 onwards and leaves the rest of h2. An error bit of a matched class votes up when its sign agrees with the filter's sign, and down otherwise, because `tail` subtracts more of the filtered data as it rises. The votes of one round of the three classes move the tail by one code only when they lean one way by 6 or more. In data the tail is set to its average over the last rounds (time constant 16 rounds), so the code held in data is not the last point of its dither. An idle taken during training holds the tail where it is, with every other code.

The tail's vote needs a long pattern. Each PRBS7 bit is the XOR of the bits 6 and 7 before it, which ties the bits that set a vote's class and its precursor to bits inside the filter, and the vote settles off the widest eye. On the slow front of the CI run of 2026-12-21 (scratch trainings, seeds 1 to 3) PRBS7 trained the tail to 12 to 15 against a widest eye at 20, and PRBS31 trained 19 to 21. At tt both trained 22 or 23 (widest eye 22), and at fast PRBS7 trained 25 and PRBS31 29 or 30 (widest eye 26 to 27, 1.7 to 3.4 mV more than PRBS31's codes give). The host must therefore send PRBS31 or scrambled traffic while the lane trains, and the lane and model benches train on PRBS31 (`TRAINING_PATTERN` in `igura/train.py`). The logic bench's training cases keep PRBS7 on the example front and pass within their tolerances. `make studies` trains on PRBS7 at slow (bench `model_prbs7`).

Only the sign of each slot's filter and whether it is zero are voted on, so the vote (`rtl/lms_vote.sv`) forms them without signed sums. The filter is 2S - W, where S is the sum of the weights of the taps whose bit is one and W the sum of all sixteen weights. Taps are taken in pairs, and a pair's part of S is nothing, either weight or the pair's sum, chosen by its two bits. The stages, one a word clock, are:

- the eight pair parts of each slot added in four sums;
- those added in two;
- those added into S;
- 2S compared with W, and the slot's level and tail vote bits registered with its pattern match and error bit;
- the votes of each half word counted;
- the two halves added into the word's level and tail votes.

The votes therefore reach the dwell logic six word clocks (`igura_pkg::VOTE_DEPTH`) after the word register, and the dwell waits that much longer before it counts. It counts the same words, relative to the class change, as a vote formed in the word's own clock, so TR-4 holds as before. The pipeline is needed because the whole vote in one clock took about 20 ns at slow against the 4 ns word clock, and each stage here is one adder or one count (`doc/failures/lms-vote-pipeline-timing.md`).

The weights are formed one multiplier bit a clock by shift and add, exactly (w * TAIL_DECAY + 128) >> 8, and are in place 136 clocks after reset or a change of `TAIL_DECAY`. The pair sums and W follow within three clocks. A vote taken in that time uses partial weights.

`tests/test_lms_vote.py` drives random words, error bits and classes into the vote and into a copy of the single-clock vote kept in its testbench (`tests/rtl/lms_vote_tb.sv`), at `TAIL_DECAY` 205, 255, 128, 1, 0 and 230. Every word from 160 clocks after each change must give the same level vote, tail vote and error bits six clocks later. One word in four is a period-4 pattern (in two phases), so at `TAIL_DECAY` 255, where the weights fall by one a tap, some matched slots filter to exactly zero and must give no tail vote (66 in the last run, of 35,035 words compared).

The single-clock vote was most of the logic's area (the LMS was about 10,500 of 16,300 cells of Yosys's generic library). A serial vote on one slot a word, with four times the words a dwell, brought the LMS to 2,316 cells, but on the lane's fronts it trained the tail far below the widest eye (14 against a best of 23 at tt, 4 against 20 at slow, model bench runs of 2026-12-21), while the parallel vote trained 22 on the same tt front. A tail margin of 3, a decision every round or every fourth, a vote slot that moved through all eight and fixed weights all left it at 12 to 16. With the host on PRBS31 the serial vote still trained the tail to 19, 12 and 20 at tt, slow and fast, and the parallel vote with only one slot voting on the tail (slot 0, 1, 4 or 7) trained 0 to 5 at slow (scratch trainings of 2026-12-21), so a vote on a subset of the slots trains low. The parallel vote was therefore kept and pipelined as above. Pipelined, the LMS is 9,088 cells of Yosys's generic library against 10,604 before, and the whole logic 17,309 (`synth -flatten` after `read_slang`, 2026-12-21).

## Idle

While `idle_request` is high in data, `bias_en` is low and every code is held. When it falls, the logic waits `BIAS_SETTLE` word clocks (75, 300 ns) with the bias on and returns to data without retraining.

A request during RC tuning or offset calibration waits for the running step to end, so no search is left half done. The sequence then goes idle, and after wake it runs the next step. A request during training is taken at the end of the current dwell, with every code held, and training starts its count of dwells again after wake, from the levels and codes it had reached. Only a trained lane goes from idle straight to data.

## PRBS checkers

Two checkers (x^7 + x^6 + 1 and x^31 + x^28 + 1) run on the 128-bit time-ordered word, in data only. Each predicts the word from the last bits of the one before. After two error-free words it locks and runs the sequence on its own, so every wrong bit counts once. Four words in a row with more than 32 wrong bits drop the lock. The counters saturate at 65535 and are cleared by a write to their address. A checker locks only on bits in the right time order, so its lock also checks the retimer's word order.

The lock changes three word clocks after a word is taken, and the count four. The mismatches are counted in 8-bit groups in the clock the word is taken and summed over the next two. The lock is updated in the third, with `unlock` delayed by the same three clocks, and the count is summed and saturated over the third and fourth. The checker therefore takes a word at most every second word clock, which is the rate of `word128_valid`. The prediction of each word is loaded as the word before it is taken, from the own sequence if the lock is held or was won on that word, and from the received bits otherwise. An unlocked word is error-free when every bit follows the recurrence from the received bits before it, which needs no prediction. That check is made in 8-bit groups in the clock the word is taken and combined in the next, in time for the word after. A lock dropped on the word before is not yet known when the prediction is loaded, and it does not matter, because the next word is judged unlocked. A clear also drops the words still on their way, so nothing taken before the write is counted after it. Each bit of the prediction is the XOR of a fixed set of the last 7 or 31 bits, found at elaboration by `seed_mask`, and every sum of counts is a balanced tree (`tree_sum`).

Outside data the lock and the good-word count are cleared, because the data moves on while the checker waits and a lock kept through idle would count every bit of the next words. After a wake from data each checker acquires again from the received bits and counts nothing until it has locked. In the bench PRBS7 relocked 89 word clocks after `idle_request` fell (case `checker_relocks_after_wake_from_data`, CI run of 2026-12-23 on 5aa5b19), of which 75 are `BIAS_SETTLE` and 3 the checker's own delay to lock.

## Registers

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | STATUS | R | 0 | status bits, below |
| 0x01 | STATE | R | 0 | sequencer state, as in the sequence table (0 start, 7 idle, 8 wake) |
| 0x02 | TRIM_SETTLE | RW | 6 | words skipped after each trial code, at least the lane's latency of 5 (Training) |
| 0x03 | TRIM_WORDS | RW | 4 | words counted for each trial |
| 0x04 | DWELL_SETTLE | RW | 6 | word clocks from a change of `dlev` to the first counted word at the word register, at least the lane's latency of 5 (Training) |
| 0x05 | DWELL_WORDS | RW | 8 | words counted in each dwell |
| 0x06 | TRAIN_DWELLS | RW | 600 | length of training |
| 0x07 | TAIL_DECAY | RW | 205 | decay per UI of the filtered decided data, in 1/256 |
| 0x08 | BIAS_SETTLE | RW | 75 | word clocks from wake to data |
| 0x09 | RC_TIMEOUT | RW | 2048 | word clocks allowed for RC tuning |
| 0x0A | CAL_TIMEOUT | RW | 1024 | word clocks allowed for each calibration step |
| 0x0B | RESTART | W, reads 0 | 0 | bit 0: a soft restart |
| 0x10 | RC_CODE | R | 8 | `rc_code` |
| 0x11 to 0x15 | TRIM_EP to TRIM_ER | R | 32 | the five trims as applied |
| 0x16 | H1 | R | 32 | `h1` |
| 0x17 | TAIL | R | 0 | `tail` |
| 0x18 | DLEV | R | 32 | `dlev` |
| 0x19 to 0x1B | L11, L10, L00 | R | 260 | the three error levels, in eighths of a dlev code |
| 0x1C | DWELL_CLASS | R | 0 | class of the current dwell (0 L11, 1 L10, 2 L00) |
| 0x1D | SEL_FORCE | R | 0 | `sel_force` |
| 0x1E | CAL_ZERO | R | 0 | `cal_zero` |
| 0x1F | BIAS_EN | R | 1 | `bias_en` |
| 0x20 | PRBS7_ERRORS | R, write clears | 0 | PRBS7 bit errors |
| 0x21 | PRBS31_ERRORS | R, write clears | 0 | PRBS31 bit errors |
| 0x30 | OVERRIDE | RW | 0 | one enable a code: bit 0 `rc_code`, bits 1 to 5 the trims `ep` to `er`, 6 `h1`, 7 `tail`, 8 `dlev` |
| 0x31 | RC_CODE_SET | RW | 8 | `rc_code` while its override is enabled |
| 0x32 to 0x36 | TRIM_EP_SET to TRIM_ER_SET | RW | 32 | the five trims while overridden |
| 0x37 | H1_SET | RW | 32 | `h1` while overridden |
| 0x38 | TAIL_SET | RW | 0 | `tail` while overridden |
| 0x39 | DLEV_SET | RW | 32 | `dlev` while overridden |

Registers take their values from the reset of the logic, and a write to them during the sequence applies from the next word clock. A soft restart leaves them as written. Other addresses read 0.

`reg_rdata` is a register. At each edge of `clk_word` it takes the register addressed by `reg_addr` before that edge, as it was before the edge, so a read puts the address on `reg_addr` and samples `reg_rdata` one word clock later. A read mux straight to the pins could not meet the host's 1 ns on each side at slow once the clock tree was built.

An enabled override drives its code output from its `_SET` register from the next word clock, whatever the sequence is doing, and the sequence goes on underneath. Releasing it returns the output to the sequence's code on the next clock. The code registers at 0x10 to 0x18 read the outputs, so they give each code as applied, overridden or not.

| Bit | Status |
|---|---|
| 0 | RC tuning done |
| 1 | resistor below the code range (high flag, code 1111) |
| 2 | resistor above the code range (low flag, code 0000) |
| 3 | RC tuning timed out (code 1000) |
| 4 to 8 | trim search railed, `ep`, `em`, `op`, `om`, `er` (end code kept) |
| 9 | a calibration step timed out |
| 10 | an error level reached the end of its range |
| 11 | trained |
| 12 | idle |
| 13 | PRBS7 locked |
| 14 | PRBS31 locked |
| 15 | RC tuning busy |

## Synthesis

The kit's flow reads the RTL with Yosys's own SystemVerilog front end, which takes no `return` in a function and no `import` inside a module. Functions therefore assign their result to their own name, and package items are named in full (`igura_pkg::MID_SCALE`). A file-scope `import igura_pkg::*;`, tried on a scratch copy of `lms.sv`, stopped Yosys 0.69 on an internal assertion while it elaborated the module, so it is not used either. The RTL must also read with `read_slang`.

### Timing

The logic runs on the 4 ns word clock with no multicycle path. Four parts outside the LMS needed more than one clock and were split: the PRBS checkers (a word over four word clocks, the count over five, the recurrence check over two), the trim judges (the ones of each word counted by halves over two clocks), the sequencer's dwell count and the register read (`reg_rdata` registered). Their causes and fixes are in doc/failures/logic-prbs-checker-timing.md, logic-trim-judge-timing.md, logic-sequencer-dwell-count.md and logic-register-read-timing.md.

Outside the LMS the logic was timed with a stand-in for `lms` (every output a flop). With the flow's stages to global routing on the RTL before the checkers' count was split over two clocks (2026-12-21, timed with placement parasitics), the worst setup slack at slow was -0.13 ns (`even_vote.word_ones[2]`) and the worst hold slack +0.03 ns at fast. With the serial LMS of that day the flow's repair after global routing left -0.51 ns at slow on `even_vote.word_ones[4]`, the trim judge's count of a word's 32 bits, with 96 endpoints failing. The LMS's vote in one clock missed the word clock by about 16 ns. With the vote pipelined, the trim judges' count split by halves and the PRBS checkers' count and recurrence check split over two clocks, the flow bench met every row, with +0.126 ns of setup slack at slow on the trim judge's threshold and +0.102 ns of hold slack at fast (`doc/flow.md`, Results).

## Verification

The testbench (`tests/logic/test_logic.py`) is cocotb on Icarus. Each word clock it gives the logic's codes to the model (`igura.model.Lane`, the example front end at the typical corner, 1 mV rms noise) and drives back the model's word, error bits and replica comparator. The model decides each word on the codes of the lane's latency before (5 word clocks, Training), so the harness, which reads the codes a clock after they change and whose word is registered a clock later, holds them three clocks. `python -m igura.logicbench` runs every case and the reset test and prints `failures`, `cases` and `reset_unknowns` for the sign-off row. The cases run in three groups of about equal length, each in its own Icarus, and the bench takes about 2.5 minutes on three cores.

The model's best codes are those of `igura.model.best_codes` at the tuned RC code: the tail code with the widest statistical eye at 1e-12, and the h1 code with the widest margin. They are found for the lane the logic sees in the bench, with 1 mV rms noise and no jitter, since the bit-level lane samples at fixed instants. A trained lane must land within 2 codes of the best h1 and 4 codes of the best tail. On the example front the eye is flat near its best tail code (it loses under 3% over four codes either side). Calibrated trims must be within 1.5 codes of the value that cancels each sampler's offset.

| Case | Checks |
|---|---|
| `training_reaches_best_codes` | from reset, RC code 1000 at nominal RC, every trim, h1 and tail within tolerance, data trims within 2 codes of calibration with no CTLE offset, no failure bit |
| `training_over_swept_fronts` | two variants of the example front, read on a 0.45 ps and a 0.55 ps time step (h1 of 40 and 56 mV) with the tap scaled by 1.4 and 0.7 (best tail 13 and 26): h1 and tail within tolerance |
| `ctle_offset_learned_through_l00` | a 10 mV CTLE offset moves the four data trims by 13 codes (within 3), and the error trim by no more than a level's fine part |
| `error_bits_pair_with_their_data_bits` | trained within tolerance with `err[k]` paired with `word[k]`, and outside it with the error bits rotated by one slot |
| `counted_words_see_their_own_level` | over 120 dwells, every counted word was decided on the `dlev`, error trim and `cal_zero` that the logic showed for its dwell, and the votes counted came with the error bits of the word the harness drove nine clocks before (the harness's two, the word register and the vote pipeline's six); with `DWELL_SETTLE` one word short of the latency some counted words were not |
| `resistor_flag_high`, `resistor_flag_low` | RC at 0.5 and 1.7 times nominal: end code, flag and a trained lane |
| `trim_beyond_range_keeps_end_code` | `ep` and `om` offsets a third beyond the trim's reach at either end (128 mV on the example front): railed bits, trims 0 and 63, the other samplers unaffected, a trained lane |
| `tuning_time_out` | a 12-word RC time-out at 0.6 times nominal RC (code 13 when tuned): status bit, code 1000, a trained lane |
| `calibration_time_out` | a 20-word calibration time-out: status bit, every trim 32, a trained lane |
| `idle_in_every_step` | idle requested in each of the five steps: bias on to the end of the step, codes held in idle, wake into the right step and a trained lane; then idle from data returns to data with every code unchanged |
| `idle_late_in_training_holds_codes` | idle requested after 200 dwells with the tail off its average: every code held from the first clock of idle, training resumed from the same codes and levels, a trained lane |
| `prbs7_counts_injected_errors`, `prbs31_counts_injected_errors` | 15 errors injected in bursts of 1 to 5 are counted exactly, the other checker stays unlocked |
| `checker_relocks_after_wake_from_data` | PRBS7 in data, idle and wake: no lock in idle, relock after wake (the word clocks from the fall of `idle_request` are logged), no error counted in the 64 word clocks after relock |
| `time_out_written_below_running_count` | RC_TIMEOUT and then CAL_TIMEOUT written at half the running count: each step ends within 2 word clocks of the write, with its status bit and code 1000 |
| `trim_in_range_at_both_end_codes` | offsets 0.3 mV short of the end codes give trims 63 and 0 with no railed bit, and 1.83 mV beyond them give trims 63 and 0 with the railed bit (1 mV rms noise) |
| `next_step_judges_only_its_own_bits` | the +h1 step timed out one to three clocks before a judge's strobe: the -h1 step's first even and odd judgements count only bits decided with `sel_force` at 10 |
| `registers_read_back_override_and_restart` | SEL_FORCE, CAL_ZERO and BIAS_EN read as the outputs in both forced steps, in data and in idle; all nine codes overridden and released, as read back and at the outputs; a soft restart reruns from RC tuning, keeps the registers and trains h1 and tail within tolerance |
| `reset_with_word_clock_stopped` | with `rst` high and no clock edge every output is known and at its reset value; the clock then stops again in reset, and after release the lane trains |

The bench's last run (`signoff sim signoff/lane.toml logic --out build/logic_lmsp3`, 2026-12-21, on three cores) passed all 20 cases, and the reset test counted no unknown bit. The cases that log their codes trained as follows, with the model's eye from `igura.model.statistical_eye` at 1e-12, 1 mV rms noise and no jitter, computed for the logged codes:

| Front | Seed | h1, trained and best | Tail, trained and best | Eye, trained and best (mV) |
|---|---|---|---|---|
| example | 3 | 47, 47 | 18, 18 | 198.6, 198.6 |
| read at 0.45 ps, tap x1.4 | 12 | 44, 44 | 12, 13 | 202.5, 203.3 |
| read at 0.55 ps, tap x0.7 | 12 | 50, 50 | 25, 26 | 190.5, 190.6 |

With the error bits rotated by one slot the same logic trained h1 28 and tail 62, as it must. The soft restart in `registers_read_back_override_and_restart` (seed 18) trained h1 47 and tail 18 from reset and h1 47 and tail 17 after the restart. At the reset value of `DWELL_SETTLE` none of the 960 words counted in `counted_words_see_their_own_level` was decided on another level, and with `DWELL_SETTLE` at 4, one word short, 47 of 480 were. Before the tail's filter skipped d[n-2], the front read at 0.55 ps trained the tail to 34 (182.5 mV), next to the least-squares code of 33.

The reset test (`tests/logic/reset_tb.sv`) is plain SystemVerilog on Icarus. It drives `rst` high and then low and counts the output bits that are X or Z, once in reset before any clock edge and once eight word clocks after release.

`igura.train.train(front, rc_ratio, seed=1, words=40000)` runs the same logic from reset through the whole sequence and returns the codes it settled on with a trace of `h1`, `tail`, `dlev`, L11, L10 and L00 (in eighths of a dlev code) against word clocks. It raises `TrainingError` when the sequence does not reach data within `words` word clocks. Its unit test in `tests/logic/test_bench.py` trains the front read at 0.55 ps with the tap at 0.7, where the least-squares tail code lies 7 codes past the widest eye.
