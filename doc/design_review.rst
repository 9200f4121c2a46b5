Design review
=============

The plan was broken by reading it against concrete cases before any circuit was drawn, and again by a
second reading of the plan and the specification. Each finding is kept below with its failing case, its
severity, the fix, and the run or test that covers it. A finding whose part is not built yet names its
row in ``signoff/pending``. Figures of the circuits come from the CI run of 2026-12-21 on the revision
that drew the summer and the tail filter (commit 4c3234e: the two blocks extracted from their layouts,
every other block schematic, 244 bits simulated a lane run), before the logic's repairs of TR-2 to TR-4;
the logic's figures and those of the studies name their own runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The sequencer reset the dividers that clock it, so its own clock stopped and no time-out ran out.
     - blocks
     - An asynchronous ``rst`` from outside holds the CML dividers and the shared CMOS ÷8; the dividers
       leave it first. The clock path is never gated by ``bias_en``.
     - The lane bench drives ``rst`` as a pulse released at a fixed time and fails on a branch map or a word
       phase other than the design's. The logic bench's case ``reset_with_word_clock_stopped`` holds ``rst``
       while the model stops the word clock.
   * - DR-2
     - One static error threshold sits in the gap between the two h1 clusters, so h1 climbs to full scale.
     - blocks
     - Pattern-filtered levels L11 and L10, and a ninth 1:8 for the subsampled error stream.
     - The error path is in the lane deck. The logic bench's cases ``training_reaches_best_codes`` and
       ``training_over_swept_fronts`` train h1 within 2 codes and the tail within 4 of the model's best.
   * - DR-3
     - Offset calibration could neither zero the input nor reach each sampler through the muxes.
     - blocks
     - ``cal_zero`` turns the CTLE pair off and steers equal currents into both loads; ``sel_force``
       switches the selection mux's tails to one sampler.
     - ``ctle_tb`` (``calzero_residual_mv``) and ``selmux_tb`` (``force_a_ok``, ``force_b_ok``). The ``offset``
       bench trims on 20 fixed seeds with the logic's search in Icarus, deciding on each slicer's threshold
       as its decisions see it: the gain-stage threshold plus a latch offset measured on every seed by a
       search through the slicer's clocked decisions. On seeds 1 to 4 the run at the codes found then holds
       the summer output 4 mV either side of those thresholds and reads the decisions through both
       ``sel_mux`` blocks under ``sel_force`` and the odd retiming latch (row ``mux_decisions``, at tt). In
       the CI run of 2026-12-22 on 01e4ce8 all 80 decisions at tt followed the input, and the worst
       residual after trim was 4.64 mV at tt, 4.12 mV at slow and 5.70 mV at fast. At slow the holds read
       wrong decisions (``mux-decisions-slow``), and the search still decides from tables, not through the
       muxes at every trial code (``offset-through-muxes``).
   * - DR-4
     - The fed-back pulse arrived 1.45 UI after its sampling edge, so half of h2 stayed.
     - margin
     - ``dfb_mux`` runs on a copy of the clock delayed by about 30 ps in ``clk_buf``, late enough to avoid a
       glitch and early enough for 0.5 to 0.7 UI.
     - Row ``tap_delay`` (at most 1 UI) on the lane bench: 0.58 UI at tt, 0.67 slow, 0.50 fast.
   * - DR-5
     - A trim made at zero input did not hold at the ±h1 thresholds of an undegenerated latch.
     - margin
     - A degenerated preamp whose load nodes take the DAC currents, so trim and h1 add linearly.
     - Row ``slicer_offset_trimmed`` on the ``offset`` bench, the worst residual of five slicers at zero and
       at the ±h1 thresholds.
   * - DR-6
     - Bank switch parasitics overran the time-constant budget.
     - margin
     - lv switches with Ron·Coff of 0.54 ps, fixed capacitance taken off the main plates. The drawn
       filter's extracted wiring acts like 47 to 48 fF more of it, and the main plates give that up too
       (``doc/layout.md``).
     - Row ``tail_tau_error`` on the ``tuning`` bench, on the extracted filter, whose replica carries a
       switch matched to the bank's and the filter's share of fixed capacitance
       (``doc/attempts/tail_tau_error``); row ``filter_tau_nominal`` on the extracted filter alone.
   * - DR-7
     - HBT Vce was checked cold and active only; idle tails floated up.
     - margin
     - Every tail is an hv NMOS, so an HBT never carries an idle node's voltage; ``bias_en`` low clamps
       ``vbn``.
     - Rows ``stress_vce`` (at most 1.6 V, met with 1.51 V) and ``stress_lv`` (at most 1.32 V, missed with
       1.380 V from clock and gate-edge overshoot inside the CMOS 1:8's flops, pending) on the stress bench at
       2.625 V, 0 and 100 °C, active and idle.
   * - DR-8
     - The low range flag let a 61% high RC through unflagged, and a flagged search kept the reset code.
     - margin
     - Flags at 0.95 and 0.315 of full scale, and the end code on a flag.
     - ``tests/test_codes.py`` reproduces the level table, the flags and the end codes. The logic bench's
       cases ``resistor_flag_high`` and ``resistor_flag_low``, and row ``tuning_flag_cases`` on transistors.
   * - DR-9
     - The energy tally left out blocks.
     - cosmetic
     - Every supply is measured in the lane, the simulated 1:8 on its own supply, counted nine times.
     - Row ``energy_per_bit`` on the lane bench, with the split by supply in the run's ``lane.json``.
   * - DR-10
     - The kit's flip-flop leaves under 50 ps at 2 GHz at the slow corner.
     - margin
     - The first CMOS stage of each 1:8 is hand-sized. It was a TSPC register and is now a static
       transmission-gate flop (LR-4).
     - ``cmos_tb`` at tt, slow and fast (0 errors; 212 and 225 ps of setup margin at tt and slow, where the
       fast run printed no margin), and row ``prbs7_errors`` on the lane at tt, slow and fast.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``cal_zero`` shorting a live CTLE output through 20 ohm leaves 18 mV of false offset.
     - blocks
     - The CTLE pair is switched off and two matched sources feed its loads; a cross-coupled device per
       side cancels the input's feed-through.
     - ``ctle_tb`` with an 800 mVppd square at the pad: 0.08 mV at tt, 0.13 mV slow, 0.06 mV fast.
   * - 2
     - Nine ÷8s released by one asynchronous reset can start a 2 GHz edge apart.
     - blocks
     - One shared ``word_div`` clocks all nine 1:8s.
     - ``cmos_tb`` and the lane's word check against branch 0.
   * - 3
     - The CTLE's own offset is never trimmed.
     - margin
     - ``dlev`` is offset binary, so the level is signed. The logic learns L00 and adds the common offset
       (L11 + L00)/2 to every data trim.
     - The logic bench's case ``ctle_offset_learned_through_l00`` (a 10 mV CTLE offset in the model).
   * - 4
     - Idle requested during calibration wakes into data with unfinished codes.
     - margin
     - Idle requested during tuning or calibration waits for the step to end and the next step runs after
       wake; during training it is taken at the end of a dwell and training restarts from the levels
       reached. A direct return to data happens only once training has completed.
     - The logic bench's case ``idle_in_every_step``.
   * - 5
     - The pairing of error bits with data bits is not defined.
     - margin
     - The error stream is retimed and subsampled on the same 4 GHz and 2 GHz edges as branch 0, so the
       error bit in a word's slot k is the error of branch 0's bit in that slot (``doc/lane.md``).
     - Row ``error_pairing`` on the lane bench: with the trained ``dlev`` and the threshold gain measured at
       the corner, every error bit more than 20 mV from the level must match the summer output at its data
       bit's sampling instant. The logic bench's case ``error_bits_pair_with_their_data_bits`` shows that a
       pairing one slot off mis-trains h1 and the tail.
   * - 6
     - The tuning row misses the worst code step and drift after tuning.
     - margin
     - Tune at each temperature end, freeze, measure at both, with the resistors scaled to both sides of
       the worst thresholds and beyond both ends of the code range.
     - Rows ``tail_tau_error`` and ``tuning_flag_cases`` on the ``tuning`` bench, every corner at 0 and 100 °C.

Review of the first lane
------------------------

The first transistor lane was read as a design review reads it, with short simulations where a finding
rested on a figure. Figures below name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The trim DAC reference settled over tens of nanoseconds, so no threshold sat at its code during
       the lane run.
     - blocks
     - The DAC's reference is a small pmos mirror feeding 126 gate fingers of 0.5 by 1 um, so it follows
       ``vbn`` within about a nanosecond. ``dac_tb`` starts as the lane does, with the lane's load on ``vbn``.
     - Row ``dac_settling`` on ``dac_tb`` (at most 3.5 ns): 6.54 ns at tt, 7.32 at slow and 6.36 at fast in
       the CI run. With ``vbn`` held ideal the DAC alone needs 3.22, 3.97 and 2.81 ns, because its gate line
       settles in weak inversion, so the row is pending under ``lane:spec:dac_settling`` as out of reach after
       three attempts (``doc/attempts/dac_settling``). The third attempt's bias line gave 4.09, 5.70 and
       4.92 ns and was taken out again, because the offset bench failed on it. Row ``dac_dnl`` (at most 0.5 LSB) is met. The lane's error-pairing
       row, which the moving thresholds had failed, is met at every corner.
   * - LR-2
     - The tail capacitor code came from a formula of the corner's names, not from a replica circuit.
     - blocks
     - ``rc_tune`` on transistors (replica integrator, hold, comparator, reference ladder) and the 4-bit
       search in the logic (``rc_tune_ctrl``). The lane and model benches take their code from it.
     - Rows ``tail_tau_error`` (met, worst +9.51% at fast, on the extracted filter) and ``tuning_flag_cases`` (0 at every corner and
       temperature) on the ``tuning`` bench; the lane used codes 1000, 0100 and 1001 at tt, slow and fast.
   * - LR-3
     - A word slip of the 1:8 passed the lane, because its words were aligned to branch 0 at the best offset.
     - margin
     - The word phase is counted against the 2 GHz capture edges since ``rst`` and pinned like the branch
       map, and the words are compared with the bits sent.
     - The lane bench fails on a word phase other than capture slot 4; every corner gave slot 4 and no word
       error.
   * - LR-4
     - TSPC nodes rose to 1.57 V on lv devices, and the word-register clock edge was slow at the slow corner.
     - margin
     - ``demux18`` and ``word_div`` are static transmission-gate master-slave flops, the unused 1 GHz and 500 MHz
       flops are gone, and the word-register clock is buffered like the shift clock (43 ps fall at tt, 58 ps
       at slow, from ``cmos_tb``).
     - ``cmos_tb`` at tt, slow and fast (0 word errors, rows ``word_bit_errors`` and ``word_phase``). Row
       ``stress_lv`` is still missed, 1.377 V at 0 °C and 1.380 V at 100 °C in the CI run of 2026-12-21
       after three attempts, from overshoot on the flops' internal nodes (``doc/attempts/stress_lv``). The
       remedy is a redesigned CMOS block, so it is pending, not out of reach, under ``lane:spec:stress_lv``.
   * - LR-5
     - The error-pairing check rested on the nominal DAC gain, and the error sampler's loads carried more
       common-mode current than the data samplers'.
     - margin
     - ``igura/thresholds.py`` measures the threshold gain of every DAC at the data and the error samplers at
       the corner from DC sweeps, and the lane and the model use it. The error sampler's common mode is not
       matched, because its trim gain differs from the data samplers' by 0.1% only (the gain is set by the
       degenerated pair, not the loads). Error bits within 20 mV of the level are not judged, nor those
       sampled before the DACs settle (8 ns), and at least eight must be.
     - Row ``error_pairing`` on the lane bench: 0 of 11, 11 and 11 judged error bits disagree at tt, slow
       and fast (CI run of 2026-12-22 on 9e790dc, bits after the DACs settle, ``error_sampler``).
       ``tests/test_thresholds.py`` tests the gain measurement.
   * - LR-6
     - The tap cursors were placed with a fixed 40 ps tap delay at every corner.
     - margin
     - The lane and model benches measure the tap delay at their corner on a short PRBS through the lane
       and place the tap pulse's cursors with it.
     - The lane's own ``tap_delay_ui`` (0.579, 0.674 and 0.499 UI at tt, slow and fast) agrees with the
       decision-path run that placed the cursors (36 ps at tt, 43 ps at slow).
   * - LR-7
     - The summer eye was read at one ideal instant.
     - margin
     - The model's statistical eye carries 0.02 UI rms jitter, and both the model and the lane report the
       horizontal opening at the samplers' fixed thresholds.
     - The lane's ``summer_eye_width_ui`` (0.91, 0.85 and 0.90 UI) and the model bench's ``eye_width_ui``;
       ``tests/test_measure.py`` tests the opening with edges moved by a known amount.
   * - LR-8
     - The 1:8 data-pin load was an estimate.
     - cosmetic
     - The lane bench measures the 1:8's input capacitance at its corner and loads the unsimulated
       branches, the error branch and the clock lines with it.
     - ``igura/loads.py`` with ``tests/test_loads.py``; about 3 fF a pin at every corner, and ``cmos_tb`` prints
       the data pin's capacitance.
   * - LR-9
     - The tail tap was nearly idle, so the lane did not show the tuning it is built around.
     - blocks
     - The pulse baseline is now cancelled point by point (half the difference of a one and a zero out of
       idle), which had hidden the channel's long tail. The model prints the eye with the tail tap off, at
       the fixed code 1000 and at the tuned code at every corner, and a study bench weighs the CTLE's boost
       against the tap (``doc/equalisation.md``). The CTLE keeps its boost, and the reason is in the CTLE and
       summer cells.
     - The model bench's ``eye_tap_off_mv``, ``eye_fixed_rc_mv`` and ``eye_tuned_rc_mv`` at slow, the same
       figures printed by the lane bench at tt, slow and fast (``model_eye_tap_off_mv`` and the rest), the
       study bench ``split`` and the lane at slow with the tail set to 0 (``doc/equalisation.md``). At slow
       the fixed code beat the tuned one by 5 mV of model eye on the 250 ps target, which TR-7 takes up.
   * - LR-10
     - The channel generator fell back to two poles and missed its own fit tolerance on another loss split.
     - cosmetic
     - A negative proportional term or branch is refitted with every term held positive, so the pole
       count is kept.
     - ``tests/test_channel.py`` fits a dielectric-heavy loss split within the same 2% RMS tolerance.
   * - LR-11
     - Three block benches did not converge at crossed corners, and one counted a failed run as a decision.
     - margin
     - ``sampler_tb`` takes its thresholds from DC sweeps and its transients start as the lane does; a failed
       run stops the bench instead of voting. ``cmos_tb`` starts from ramped supplies and fails on a NaN.
       ``make crossed`` runs every block bench at five crossings (``doc/crossed.md``).
     - ``sampler_tb`` and ``cmos_tb`` at tt, slow and fast, and ``make crossed`` (``doc/crossed.md``).
       ``sampler_tb`` ran clean at the three crossings where it had stopped, after its last repair, and
       ``cmos_tb`` at all five (0 bit errors). A bias cell that was tried and not kept stopped
       ``sampler_tb`` in its power-up at one crossing; that run is in ``doc/crossed.md``.

Review of the trained lane
--------------------------

The lane that trains itself was read against concrete cases: the logic, the model, the tuning and offset
paths, CI on a clean clone on another host, and cases the project had never run (rppd sheet scales of the
tuning path, a reversed tail tap, a channel with a heavier skin-effect tail). Figures below name their run.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TR-1
     - ``make test`` failed on a clean clone on another host: a unit test regenerated the channel ladder and
       demanded every committed value within 1e-4, and the fit's fifth digit follows the numerical libraries
       and the CPU.
     - blocks
     - Every Python package in ``requirements.txt`` and the fallback Debian packages in ``.ci/run`` are
       pinned to the versions the project runs with. The committed ``channel.spice`` is judged by its ngspice
       response against the target: the loss at 8 GHz within 0.1 dB, S21 within 1.16% from 1 MHz to 16 GHz,
       the pulse peak within 0.02 UI, the cursor errors from -2 to 40 UI within 1% of h0 in sum, and the tail
       time constant within 2%.
     - ``tests/test_channel.py``: the committed netlist passes the judge (15.994 dB, 0.27%), a ladder
       regenerated in the test passes it as fitted and with every value moved at random by up to 0.1%, and
       a line 2% short, a dielectric branch left out, a doubled resistor, a longer T line, swapped outputs
       and a missing or garbled netlist fail it.
   * - TR-2
     - The stock flow reads the RTL with Yosys's own front end, which takes no ``return`` in a function and
       no ``import`` inside a module, so synthesis stops at the first file.
     - blocks
     - Both routes are taken. The RTL is written in the subset Yosys's own front end reads (functions assign
       their own name, package items are named in full), and the flow script reads it through the slang
       front end, which is built in. A serial LMS vote cut the LMS from 10,548 to about 2,300 generic cells but
       trained the tail far below the widest eye, so the vote of all eight slots is kept and pipelined over
       six word clocks (``rtl/lms_vote.sv``), with the trim judge and the PRBS checker split too.
     - The ``flow`` bench, which synthesizes the RTL through slang and routes it: 20,642 cells, 0 DRC
       violations, +0.168 ns setup at slow and +0.088 ns hold at fast with the 5% derate (CI run of
       2026-12-22 on 01e4ce8, 1361 s). Yosys's own front end (``read_verilog -defer -sv`` with
       ``rtl/igura_pkg.sv`` first, then ``hierarchy -top igura_logic; synth``) reads every file and gives
       20,757 generic cells (run of 2026-12-22 on 01e4ce8's RTL).
   * - TR-3
     - The PRBS checkers keep a stale lock through idle and count about 256 false errors after a wake.
     - margin
     - Lock and the good-word count are cleared outside DATA, so a checker relocks on the words after a wake
       and counts nothing before it does.
     - The logic bench's case ``checker_relocks_after_wake_from_data``: no lock in idle, relock 89 word
       clocks after ``idle_request`` falls (75 of them ``BIAS_SETTLE``, CI run of 2026-12-23 on 5aa5b19),
       and no error in the 64 word clocks after relock. On the RTL
       before the repair it counted 258 errors.
   * - TR-4
     - The first counted word of each training dwell is decided on the previous class's error level, and
       those votes pull h1 up.
     - margin
     - The lane's latency from a code output to the word register is 5 word clocks at slow (DAC settling,
       sampling, the 1:2 stages, the CMOS 1:8 and the word register, from ``dac_tb``, the lane's tap
       delay and ``cmos_tb``). The logic bench's harness now holds every code for that latency before the
       model decides on it, and ``DWELL_SETTLE`` and ``TRIM_SETTLE`` reset to 6, a word above it.
     - The logic bench's case ``counted_words_see_their_own_level``: none of 960 counted words was decided
       on another class's level, and with ``DWELL_SETTLE`` one word short 48 of 480 were. With the stale
       votes gone the slow corner trained the tail on PRBS7 further from the widest eye (12 against 16
       and a best of 20), a bias of the tail's vote on PRBS7 that PRBS31 does not show (19 to 21), so the
       lane and model benches train on PRBS31 (``doc/logic.md``). The lane's ``error_pairing`` row failed
       at slow in the CI run of ca8ac30 on a bit judged while the dlev DAC was still rising, and in the CI
       run of bf62b18 on a bit that the error sampler's memory decided. The row now judges bits after the
       DACs settle, and the error sampler has loads of half the resistance
       (``doc/failures/lane-error-pairing-slow.md``).
   * - TR-5
     - No test called ``tap_from_runs`` or ``summer_pulse``, so a tail tap with its sign reversed or its
       scale doubled passed every gate: the model trained the tail to 0, the lane ran error-free, and the
       agreement held.
     - blocks
     - Unit tests of the tap and summer-pulse processing on synthetic waves of known sign, scale and zero.
       The tap-pulse runs drive the filter from the real ``dfb_mux`` on ``ckdp``, as the lane does, with the
       tap's zero at the measured rise of the decided data. The lane bench fits the transistor summer
       samples to the bits sent (cursors -2 to 30 and a DC term) and compares cursors 2 to 30 with the
       model's at the trained codes (row ``cursor_fit``, at most 3 mV, set below the 7.5 to 12.5 mV that a
       reversed tap moves cursor 2 at the trained code). A tap reversed inside the summer cell, which the
       model would see too, gives 0 on ``tail_tap_worth`` (the tuned tap's eye over the tap-off eye, at
       least 8 mV), and the logic then walks the tail to its rail, so the model's eye row at the trained
       codes fails.
     - ``tests/test_blocks.py``, ``tests/test_measure.py`` and ``tests/test_lane.py``; rows ``cursor_fit`` (0.55
       to 0.75 mV) and ``tail_tap_worth`` (30.8 to 70.8 mV) at every corner; the fault
       ``summer_tap_ports.patch`` in CI, caught by ``model_eye_slow`` (-81 mV at the trained codes); the
       study in ``make studies`` that applies ``tests/faults/tail_filter_crossed.patch`` to a copy and runs
       the lane at tt, where ``cursor_fit`` reads 10.68 mV (``doc/model.md``).
   * - TR-6
     - The tuning comparator's input pair (2 by 0.5 um) has about 5.5 mV of random offset and the replica
       amplifier about 4.5 mV on its reference, so the ±12% row held only to about 1.2 sigma.
     - margin
     - The comparator's first pair is 16 by 0.75 um (about 1.9 mV sigma) and the amplifier's pair 16 by
       1 um with a 1 by 3 um mirror (about 1.6 mV), together 3.1% of tau at 3 sigma at tt and 4.0% at slow,
       written beside the devices. With the second pair's tail cut to 1.75 times its line it is 3.4% at
       fast and 100 C near the low flag's tap (4.3% before), and 4.6% at slow and 100 C by the same
       sweeps, over a third of the row (pending ``rc_tune-offset-slow-hot``). The comparator's first two
       stages take their tail current from an rppd-set line, so their load drops hold when the flag cases
       scale the sheet.
     - Samples rows ``tuning_tau_error_samples`` (-6.19 to +8.78% in the CI run) and
       ``tuning_flag_cases_samples`` (no miss) on the ``tuning`` bench, four fixed seeds at tt, 0 and
       100 °C, every case of the bench. The same samples at slow and fast, run outside CI, miss 1 of 32
       flag cases (pending ``rc_tune-high-flag-slow``).
   * - TR-7
     - The filter was tuned to 250 ps while the tail left by the CTLE decays over about 450 ps, so at slow
       the tuned code lost 5 mV of model eye against the fixed code 1000.
     - margin
     - ``tau_tail`` is 450 ps, set from the model's eye against the filter's time constant at tt (study
       ``target``). The banks, the replica switch, the integrator and the ladder reference were resized.
       The model prints the tuning worth at every corner, with the project row ``tuning_worth``.
     - Rows ``tail_tau_error`` and ``tuning_worth``; ``doc/equalisation.md``. The worth stays negative at slow,
       because the CTLE's zero follows the same RC and the drawn CTLE's extra boost suits the slow HBTs;
       after three attempts it is pending under ``lane:spec:tuning_worth`` with a trained CTLE boost as its
       remedy (``doc/attempts/tuning_worth``).
   * - TR-8
     - The judged bits started 2.5 ns after power-up while the trim, h1 and dlev DACs settle by 6.4 to
       7.3 ns.
     - margin
     - The lane also prints the summer eye and the bit errors over the bits sampled after 8 ns.
     - Row ``prbs7_errors_settled`` and the figure ``summer_eye_settled_mv`` on the lane bench at every corner.

Review of the plan after the specification
------------------------------------------

One reading of the plan's section on the 20 dB mode and the bang-bang CDR. Neither is built, and both
follow later (``cdr-and-20db-mode`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PR-1
     - A resistor segment switched in the filter and the replica alike leaves tau unchanged and uses up
       code range.
     - blocks
     - The segment is switched in the filter only, and the integration count stays fixed.
     - Not built.
   * - PR-2
     - An hv nmos boost switch on the CTLE's emitters would be about 500 um wide and unbalance the 16 dB
       mode's boost.
     - margin
     - Two plates, each from an emitter to a ground-referenced lv nmos switch.
     - Not built.
   * - PR-3
     - With h1 left in the summer output, the Alexander vote locks about 0.135 UI late and costs about
       19 mV of eye.
     - blocks
     - A data-phase offset code between the edge and data outputs, trained by the error sampler.
     - Not built.
   * - PR-4
     - A one-step proportional path limit-cycles by about ±0.11 UI, and the transistor lane would see one
       point of it.
     - margin
     - A sub-step proportional path, and the transistor lane run at the latest code of the model's cycle.
     - Not built.

Review of the drawn and idle lane
---------------------------------

Of this review's findings DL-3, DL-7 and DL-9 are repaired so far, with three of its minor findings. The others are
not built, and each names its row in ``signoff/pending``. The findings CR-1 to CR-4 of the review of the plan change
for DL-1 follow in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DL-1
     - The CTLE's zero is its own rppd and cap_cmim and moves with the die's RC, so the best tail time
       constant follows RC further than the tuned code does; ``tuning_worth`` reads −2.47 mV at slow.
     - blocks
     - As revised by CR-1 to CR-4: a CTLE boost code of its own, started from the RC code and trained by the
       logic, and the filter's target set from the tail after the trained CTLE.
     - Not built: ``ctle-boost-code`` and ``lane:spec:tuning_worth`` in ``signoff/pending``.
   * - DL-2
     - Each unselected plate's rhigh leak is a resistor beside the filter resistor in band, which neither
       rppd nor the replica follows.
     - margin
     - A bottom-plate path that does not conduct in band, ``kbin`` and the allowances derived again, and the
       stress read from 1 ns after power-up.
     - Not built: ``filter-plate-leak-path`` in ``signoff/pending``.
   * - DL-3
     - Trims also cancel the CTLE's and summer's offset; ±47 mV railed 3 of 20 slow draws.
     - blocks
     - Trims at four units (±94 mV); a railed search keeps its end code.
     - ``slicer_offset_trimmed`` at every corner; ``make offset-draws``.
   * - DL-4
     - The drawn summer's main tails return 3 mA through two Metal1 straps of about 9.7 ohm each, which
       capacitance-only extraction cannot see.
     - margin
     - Wider straps or the ground bar under the tail rows, with the return's resistance computed beside
       the tail devices.
     - Not built: ``summer-tail-ground-straps`` in ``signoff/pending``.
   * - DL-5
     - The filter's fixed-capacitance allowance was set against the schematic summer, and the route from
       the filter to the summer's tap lines has no estimate.
     - margin
     - ``filter_tb`` loaded with the extracted summer and an estimated route, the main plates shrunk by
       that load, and the route's estimate in the lane deck.
     - Not built: ``filter-node-wire-load`` in ``signoff/pending``.
   * - DL-6
     - The wake is counted by the logic, and the clock path's dip when ``bias_en`` rises is never simulated
       with the clock running.
     - blocks
     - A bias cell that draws no charge from the clock path's reference, a clocked wake deck at every
       corner, a logic flag on a wake that does not relock, and ``BIAS_SETTLE`` from measured settling.
     - Not built: ``wake-clock-running`` in ``signoff/pending`` (a first bias cell for it was taken out,
       ``doc/failures/bias-wake-clock-dip.md``).
   * - DL-7
     - ``model_agreement`` divided by the signed transistor eye, so a closed transistor eye gave a negative
       percentage that passed the row, and an eye of 0 gave infinity.
     - margin
     - ``igura.measure.agreement_pct`` fails the lane bench on a closed or zero transistor eye or an eye
       that is not a number.
     - ``tests/test_measure.py``: a known answer, unequal eyes in both orders (20% and 25%), a transistor
       eye of −10 and 0 mV failing, the same pair the other way round giving a figure, and garbled eyes
       failing.
   * - DL-8
     - The tuning bench prints only its worst signed error, and the datasheet's typical column is that
       worst figure.
     - cosmetic
     - The bench prints the corner's own error with the smallest and largest over its cases, and the
       datasheet is built from them.
     - Not built: ``tuning-typical-error`` in ``signoff/pending``.
   * - DL-9
     - ``dac_settling`` was worded out of reach, while attempt 2's isolating stage met it.
     - cosmetic
     - The row is pending with that remedy and its cost named.
     - ``lane:spec:dac_settling`` in ``signoff/pending``.
   * - DL minor
     - Five minor findings: the equalisation note kept figures with no run named; ``doc/flow.md`` gave host
       input delays and a combinational ``reg_rdata`` that the SDC does not have; the relock count was 89
       in the logic notes and 85 in this table; the training dwell's latency budget leaves out the logic's
       output delay; the summer bench loads each sampler with 15 fF against 5 to 6 fF read at its preamp.
     - cosmetic
     - The first three are mended in the documents: the equalisation note names its runs of 2026-12-20,
       ``doc/flow.md`` gives the SDC's host delays, and TR-3 gives the relock count of the CI run.
     - The last two are not analysed yet: ``dwell-latency-budget`` and ``summer-bench-sampler-load`` in
       ``signoff/pending``.

Review of the plan change for DL-1
----------------------------------

The plan changed before any design work: the CTLE's boost is to be trained, and the change is studied with a
realistic switched bank before anything is built or drawn. None of it is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - A CTLE capacitor that tracks the tuning code loses at slow, where the slow HBTs want the extra boost
       that a fixed capacitor gets from the corner's larger RC.
     - blocks
     - The CTLE's boost gets its own code, trained from a start the RC code sets, and is built only where
       the ``target`` study with the switched bank modelled shows the tuned lane at or above the fixed one
       at slow.
     - Not built: ``ctle-boost-code`` in ``signoff/pending``.
   * - CR-2
     - Switches sized like the filter's put 9 to 13% of the zero's resistance in series and cost up to
       1 dB at 8 GHz.
     - margin
     - The share every code keeps is a floating capacitor between the emitters, and only the increments
       are switched.
     - Not built: ``ctle-boost-code``.
   * - CR-3
     - An off plate's remainder and the tail's drain leave little or no capacitance at code 0000 with wide
       switches.
     - margin
     - The floating main capacitor of CR-2, and the CTLE's own allowances with the tail drain counted.
     - Not built: ``ctle-boost-code``.
   * - CR-4
     - The 20 dB mode's boost levels off near 10.3 dB at tt and 9.2 dB at slow with plates alone.
     - blocks
     - The mode's extra capacitance on the same bank in the same ratios, with the rest of its boost from
       the degeneration resistor or the gain.
     - Not built: ``ctle-boost-code`` and ``cdr-and-20db-mode``.
