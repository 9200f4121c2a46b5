# CI time of the block benches

The CI run of 2026-12-20 took 59 minutes against the 30 aimed at. Four of its benches, `cmos_tb`, `sampler_tb`, `tuning` and `offset`, take about 6900 s of CPU between them at the corners and seeds that CI runs. After the changes below they take about 3700 s, 53% of that. Every row they feed keeps its verdict. The word and sampler rows read as before, the worst tail time constant error moves by at most 0.08 points and the worst trimmed offset by 0.02 mV.

## Changes

- The main run of `cmos_tb` takes a largest step of 10 ps on the same 5 ps output grid and stops at 73 ns, which still holds the sixteen words (a full PRBS7 period) and the 64 ns power window. The five setup runs stop at 18 ns, about 1 ns after the third word is read, and take 20 ps steps.
- The clock-to-Q run of `sampler_tb` takes a largest step of 4 ps instead of 2 ps. The seven decision-memory runs keep 4 ps, because at 8 ps every one of them stopped during the power-up and `short_runs` read 7.
- The replica runs of `tuning` take a largest step of 200 ps instead of 50 ps, and the filter step responses 20 ps on their 5 ps grid.
- The first attempt of each `offset` run ramps every source up from zero, as the lane does, and takes no operating point. The attempts from an operating point follow it as before. In the CI run, and again in the run of 55ccde6, the operating point failed in 13 of 56 attempts at about 30 s each, and three more attempts stopped later in their transient. The failure note on the offset bench has the details.

The sampler's DC sweeps, the bisections and every stop time that sets a measurement window are unchanged, and so are the offset bench's sweep rate and step.

## CPU time

CPU is the user and system time of `signoff sim -j 1 signoff/lane.toml BENCH --corner CORNER` (with `--samples 20` for `offset`), taken with `/usr/bin/time` on the shared 8-core machine. Where no run of the old bench was made, the CI run's time from a run's deck to the end of its log stands in, which for a single-threaded ngspice run is close to its CPU time.

| Bench | Corner | Runs | Before (s) | After (s) | Source of the time before |
|---|---|---|---|---|---|
| `cmos_tb` | tt | 1 | 1323 | 610 | CI run |
| `cmos_tb` | slow | 1 | 1279 | 561 | CI run |
| `cmos_tb` | fast | 1 | 1289 | 697 | CI run |
| `sampler_tb` | tt | 1 | 259 | 220 | run of 55ccde6 |
| `sampler_tb` | slow | 1 | 214 | 215 | run of 55ccde6 |
| `sampler_tb` | fast | 1 | 288 | 249 | run of 55ccde6 |
| `tuning` | tt | 0 and 100 °C | 312 | 137 | run of 55ccde6 |
| `tuning` | slow | 0 and 100 °C | 401 | 140 | CI run |
| `tuning` | fast | 0 and 100 °C | 406 | 144 | CI run |
| `offset` | tt | 20 seeds | 1147 | 727 | run of 55ccde6 |
| Total | | | 6917 | 3700 | |

The clocked run that the offset bench added later, on seeds 1 to 4, brought that bench to 1014 s at tt on 20 seeds. The latch measurement on every seed then took it from 1164 s to 1670 s, both measured with `-j 3` on 2026-12-21 (lane notes, offset bench).

The sampler's clock-to-Q run is a small part of that bench, and at slow the saving is within the spread of the machine's load. `sampler_tb` before is the bench as repaired after the CI run, so its CI times do not apply.

## Figures

Every run was made on 2026-12-20 on the schematic. Before is the CI run (`signoff run signoff/lane.toml`) for `cmos_tb` and `tuning`, and `signoff sim -j 1 signoff/lane.toml BENCH --corner CORNER` at 55ccde6 for `sampler_tb` and `offset`. After is the same command at the revision that adds this note.

### cmos_tb

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `word_load_edges` | 5 | 5 | 5 | 5 | 5 | 5 |
| `rst_to_ck_ps` | 185 | 185 | 240 | 240 | 155 | 155 |
| `bit_errors` | 0 | 0 | 0 | 0 | 0 | 0 |
| `words_checked` | 16 | 16 | 16 | 16 | 16 | 16 |
| `latency_q0_cycles` | 9.7060 | 9.7083 | 10.344 | 10.345 | 9.2891 | 9.2919 |
| `latency_q7_cycles` | 2.7060 | 2.7083 | 3.3438 | 3.3453 | 2.2891 | 2.2919 |
| `ckw_to_q_ps` | 300.93 | 301.35 | 428.34 | 428.63 | 217.56 | 218.01 |
| `p_demux18_mw` | 0.68467 | 0.68519 | 0.59966 | 0.59993 | 0.77767 | 0.77937 |
| `p_word_div_mw` | 0.22778 | 0.22791 | 0.19804 | 0.19809 | 0.25726 | 0.25747 |
| `p_cml2cmos_mw` | 0.96957 | 0.96968 | 0.80897 | 0.80900 | 1.1573 | 1.1578 |
| `p_cml2cmos_clock_mw` | 1.4889 | 1.4893 | 1.2702 | 1.2703 | 1.7327 | 1.7337 |
| `clock_duty_pct` | 48.996 | 49.996 | 52.996 | 52.996 | 45.996 | 45.996 |
| `word_clock_fall_ps` | 48.682 | 49.518 | 66.702 | 66.874 | 39.753 | 40.859 |
| `shift_clock_fall_ps` | 49.690 | 50.195 | 68.247 | 68.434 | 39.989 | 40.883 |
| `lv_pair_gate_max_v` | 1.1616 | 1.1614 | 1.1292 | 1.1291 | 1.2246 | 1.2241 |
| `cin_cml2cmos_ff` | 2.0976 | 2.1141 | 2.4026 | 2.4161 | 1.8719 | 1.9000 |
| `cin_demux18_ff` | 2.9611 | 2.9533 | 2.8237 | 2.8107 | 3.1020 | 3.0955 |
| `setup_margin_ps` | 212.50 | 212.50 | 225 | 225 | 200 | 200 |

The fall times and the input capacitances move with the coarser step, by at most 1.1 ps and 1.5%. The duty moves by one 5 ps sample of its 500 ps period at tt. The words, the word phase and the setup margins are as before.

### sampler_tb

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `gain_data_trim_mv` | 1.4678 | 1.4678 | 1.4806 | 1.4806 | 1.4964 | 1.4964 |
| `gain_data_h1_mv` | 2.9386 | 2.9386 | 2.9645 | 2.9645 | 2.9963 | 2.9963 |
| `gain_error_trim_mv` | 1.4693 | 1.4693 | 1.4818 | 1.4818 | 1.4984 | 1.4984 |
| `gain_error_dlev_mv` | 5.9107 | 5.9107 | 5.9623 | 5.9623 | 6.0329 | 6.0329 |
| `error_to_data_trim_pct` | 0.10631 | 0.10631 | 0.079868 | 0.079868 | 0.13536 | 0.13536 |
| `thresh_mv_c0` | -44.773 | -44.773 | -45.166 | -45.166 | -45.644 | -45.644 |
| `thresh_mv_c32` | 2.1898 | 2.1898 | 2.2083 | 2.2083 | 2.2338 | 2.2338 |
| `thresh_mv_c63` | 47.696 | 47.696 | 48.113 | 48.113 | 48.626 | 48.626 |
| `preamp_gain` | 0.84038 | 0.84038 | 0.78843 | 0.78843 | 0.87844 | 0.87844 |
| `lin_err_150mv_pct` | -0.21125 | -0.21125 | -0.15825 | -0.15825 | -0.28832 | -0.28832 |
| `lin_err_300mv_pct` | -1.4797 | -1.4797 | -1.2628 | -1.2628 | -1.8026 | -1.8026 |
| `thresh_mv_after_high` | 1.3125 | 1.3125 | -2.3125 | -2.3125 | 1.0625 | 1.0625 |
| `thresh_mv_after_low` | 3.5625 | 3.5625 | 2.5625 | 2.5625 | 2.6875 | 2.6875 |
| `hyst_mv` | 1.1250 | 1.1250 | 2.4375 | 2.4375 | 0.81250 | 0.81250 |
| `clk_to_q_ps` | 8.1700 | 8.0400 | 11.210 | 11.110 | 6.8400 | 6.7100 |
| `i_sampler_ma` | 5.8258 | 5.8264 | 5.2670 | 5.2667 | 5.6169 | 5.6161 |
| `short_runs` | 0 | 0 | 0 | 0 | 0 | 0 |

### tuning

| Corner | Tuned at | `code` | `level` | `tau_error_pct` before | after | `flag_cases_failed` before | after | largest tau change (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 °C | 1000 | 0.5013 | 7.468 | 7.487 | 0 | 0 | 0.1 |
| tt | 100 °C | 1000 | 0.4940 | -7.189 | -7.224 | 0 | 0 | 0.1 |
| slow | 0 °C | 0101 | 0.4296 | 8.384 | 8.417 | 0 | 0 | 0.1 |
| slow | 100 °C | 0100 | 0.4231 | 6.723 | 6.796 | 0 | 0 | 0.2 |
| fast | 0 °C | 1001 | 0.5914 | 8.197 | 8.171 | 0 | 0 | 0.2 |
| fast | 100 °C | 1001 | 0.5829 | -8.305 | -8.327 | 0 | 0 | 0.1 |

Every case's comparator decisions, code and held level are as before at every corner and temperature, `cases` stays 5, and no tau moved by more than 0.2 ps.

### offset

| Seed | `untrimmed_mv` before | after | `trimmed_mv` before | after | Failed attempts before | after |
|---|---|---|---|---|---|---|
| 1 | 21.862 | 21.865 | 2.136 | 2.136 | 2 | 0 |
| 2 | 19.439 | 19.439 | 2.623 | 2.623 | 0 | 0 |
| 3 | 20.477 | 20.477 | 1.780 | 1.778 | 2 | 0 |
| 4 | 34.327 | 34.327 | 1.670 | 1.670 | 0 | 0 |
| 5 | 28.161 | 28.152 | 1.611 | 1.611 | 3 | 0 |
| 6 | 34.151 | 34.151 | 1.333 | 1.331 | 1 | 0 |
| 7 | 21.494 | 21.494 | 2.634 | 2.634 | 0 | 0 |
| 8 | 25.193 | 25.191 | 2.067 | 2.067 | 2 | 0 |
| 9 | 29.207 | 29.207 | 1.245 | 1.245 | 0 | 0 |
| 10 | 17.171 | 17.171 | 1.063 | 1.063 | 0 | 0 |
| 11 | 22.066 | 22.066 | 1.150 | 1.150 | 0 | 0 |
| 12 | 17.320 | 17.320 | 2.330 | 2.330 | 0 | 0 |
| 13 | 24.742 | 24.742 | 1.694 | 1.694 | 0 | 0 |
| 14 | 28.408 | 28.409 | 0.951 | 0.951 | 2 | 0 |
| 15 | 14.522 | 14.522 | 1.826 | 1.826 | 0 | 0 |
| 16 | 10.704 | 10.704 | 1.395 | 1.395 | 0 | 0 |
| 17 | 36.397 | 36.397 | 2.174 | 2.174 | 0 | 0 |
| 18 | 19.501 | 19.501 | 2.102 | 2.102 | 0 | 0 |
| 19 | 20.605 | 20.605 | 2.841 | 2.860 | 3 | 0 |
| 20 | 18.501 | 18.501 | 1.352 | 1.352 | 1 | 0 |
| worst, total | 36.397 | 36.397 | 2.841 | 2.860 | 16 | 0 |

Where a figure came before from a later attempt, with the clock held the other way or a 10 ns step (untrimmed on seeds 1, 5, 8 and 14, trimmed on seeds 3, 6 and 19), it moves by at most 0.02 mV. The worst trimmed offset moves with seed 19 from 2.841 to 2.860 mV, against its limit of 8 mV. The other figures agree to 1 uV.

## Lane decks

The lane, model and stress benches spend most of their time in transients of the whole lane or its front end, with a largest step of 2 ps. Two changes halve that time:

- The bench sources of these decks (supply ramps, transmitter, bench clock and rst) are behavioural sources with the same waveforms. A pulse or pwl source makes ngspice land a step on each of its corners and shorten the steps after it. The 8 GHz clock alone has four corners every 125 ps, and in the PRBS run at tt they cost 2000 of its 9945 steps. The supply ramps go through zero-volt sources, so the supply currents are read as before.
- The largest step is 4 ps, sixteen steps a bit.

The offset bench's clocked run keeps pulse sources, because it takes 20 ns steps before its clock starts. The tuning, threshold and pin-load decks are unchanged apart from the step of the pin-load run.

The PRBS deck of the CI run at tt was run with ngspice alone on the same machine, with the analysis of the lane bench on each result:

| Sources, largest step | Steps | CPU (s) | `summer_eye_mv` | `summer_eye_width_ui` | `energy_pj_per_bit` |
|---|---|---|---|---|---|
| pulse, 2 ps (before) | 9945 | 669 | 174.83 | 0.872 | 14.585 |
| pulse, 3 ps | 7543 | 562 | 174.45 | 0.872 | 14.585 |
| pulse, 4 ps | 6171 | 480 | 173.99 | 0.872 | 14.585 |
| behavioural, 2 ps | 7911 | 583 | 174.58 | 0.872 | 14.585 |
| behavioural, 3 ps | 5286 | 444 | 174.08 | 0.872 | 14.585 |
| behavioural, 4 ps (after) | 3974 | 340 | 173.02 | 0.872 | 14.585 |

Every run gave 0 errors, 0 error-bit mismatches and the same tap delay to 0.001 UI. The CPU times after the first were taken while other runs shared the machine, so they read high.

The lane bench was then run at each corner with the change (`signoff sim signoff/lane.toml lane --corner C`, schematic, 2026-12-21), against the CI run of 2026-12-21. The block runs are new as well, so the codes that the logic trains may move.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| `bit_errors` of 164 | 0 | 0 | 0 | 0 | 0 | 0 |
| `summer_eye_mv` | 174.83 | 174.89 | 161.03 | 160.00 | 178.23 | 178.89 |
| `summer_eye_width_ui` | 0.872 | 0.880 | 0.856 | 0.864 | 0.888 | 0.896 |
| `energy_pj_per_bit` | 14.585 | 14.582 | 12.969 | 12.969 | 16.672 | 16.668 |
| `tap_delay_ui` | 0.5740 | 0.5737 | 0.6674 | 0.6668 | 0.4943 | 0.4962 |
| `error_pair_mismatches` | 0 | 0 | 0 | 0 | 0 | 0 |
| `model_error_pct` | 2.66 | 2.41 | 4.50 | 4.59 | 2.38 | 1.80 |
| `model_eye_mv` | 144.32 | 143.68 | 132.31 | 131.38 | 147.68 | 146.98 |
| `model_eye_tap_off_mv` | 105.79 | 105.11 | 115.58 | 114.67 | 91.42 | 90.57 |
| `model_eye_fixed_rc_mv` | 144.32 | 143.68 | 137.59 | 136.70 | 143.09 | 142.33 |
| pre-cursor, main, h1 (mV) | 9.65, 108.51, 15.75 | 10.02, 108.41, 15.83 | 10.58, 106.18, 17.32 | 10.91, 106.09, 17.45 | 8.04, 106.70, 16.91 | 8.43, 106.58, 16.93 |
| codes h1, dlev, tail | 37, 54, 17 | 38, 54, 16 | 38, 53, 13 | 38, 53, 13 | 37, 53, 21 | 37, 53, 20 |

The RC codes (1000, 0100, 1001), the 1:8 pin loads (to 0.01%) and the clock delays (to 0.2 ps) are as before. Under the same load of other runs the pulse runs took 45 s against 150 s, the tap runs 80 s against 205 s, and the PRBS runs 380 to 460 s against 800 to 980 s.

`stress` at tt, 2.625 V and 1.26 V (`signoff sim signoff/lane.toml stress --corner tt --at vdd=2.625 --at vdd_cmos=1.26 --at temp=T`):

| Figure | 0 °C before | 0 °C after | 100 °C before | 100 °C after |
|---|---|---|---|---|
| `vce_active_v` | 1.5080 | 1.5080 | 1.4539 | 1.4538 |
| `lv_active_v` | 1.3715 | 1.3712 | 1.3750 | 1.3749 |
| `vce_idle_v` | 1.4939 | 1.4910 | 1.4081 | 1.4060 |
| `lv_idle_v` | 1.3555 | 1.3554 | 1.3556 | 1.3555 |

The active figures, which set both rows, move by 0.3 mV or less, on the same devices. The idle Vce peaks are read 2 to 3 mV lower.

## Whole CI

With these changes, the latch measurement of the offset bench and `cmos_tb` started ahead of the stress bench, `.ci/run` on a clean clone of 85d0752 took 1332 s on 8 cores (2026-12-21): 1066 s of specification rows and 214 s of faults, with the Python tests run beside them. The CI run before these changes took 1917 s.
