# dac_settling, attempt 3

## Starting point

Attempt 2 read the lane's start as a line that begins at its level and is thrown off by the supply ramp. It begins much further away. Under `uic` ngspice takes each PSP device's charge from an all-zero circuit, so a node that carries only MOS charge does not keep its `.ic`. A test deck (2026-12-21) with the gates of ten unit tails on one node, `.ic` 1.0 V and the rest at ground, reads 0 V at the first time point; with 250 fF of linear capacitance added to the node it settles at 0.77 V, the two charges shared. In `dac_tb` at tt (ngspice on the deck that signoff wrote, 2026-12-21) the first time point has `vbn` at 0.10 V (1.018 V working level), `pd` at -2.97 V, `pc` at -2.29 V and `iref` at 0.85 V. The bias lines therefore start from almost nothing in the lane and in `dac_tb`, and no level is there for a start-up to hold through the ramp. A linear capacitor that kept `vbn`'s `.ic` to 1 mV would have to be about a thousand times the capacitance of the tail gates.

Two limits follow from this start:

- The line pmos gate `pd` carried 21 gates on one 100 uA diode. The hv pmos runs at about 1.5 V of source-gate voltage, so its gm is low and `pd` settled with a time constant near 0.6 ns, from -3 V.
- The DAC has a floor of its own. With `vbn` held by an ideal source at its final level from t = 0, `dac_tb` gives 3.22 ns at tt, 3.97 ns at slow and 2.81 ns at fast. The DAC's nmos gate line (126 fingers on 100 uA) starts at zero, slews for about 1 ns and then settles with a time constant near 0.4 ns at tt. It runs in weak inversion, so its time constant is the gate capacitance times n·kT/q over the reference current, and half an h1 LSB of the x8 DAC is about 0.14 mV on that node.

## Design

- The data-path line's pmos reference is four units (`XMsd` and `XMpd` at m=4, one before), so `pd` settles ahead of the line and no longer overdrives it. The unit current density on every device is unchanged.
- The line is 24 units at 2.4 mA (20 at 2 mA before).
- The data-path start-up follower, its 5 k sense branch and its idle switch are removed. It handed over about 170 mV short of the level, so the line's own units set the settling with or without it, and it drew 0.4 mA when enabled and 0.5 mA in idle. The clock line keeps its start-up.
- `trim_dac` is unchanged, so its fingers and the offset figures stand.

The bias cell draws 0.32 mA more from `vcc` at tt, about 0.05 pJ/bit at 16 Gb/s.

## Result

`signoff sim signoff/lane.toml dac_tb --corner C --out build/d3_dac_C`, schematic, 2026-12-21. The figures before are from the same command on the previous bias cell (`--out build/d3_dac_C0`).

| Corner | `settle_ns` | `line_settle_ns` | `dnl_lsb` | full scale (uA) | before: `settle_ns`, `line_settle_ns` |
|---|---|---|---|---|---|
| tt | 4.09 | 2.65 | 0.019 | 98.72 | 6.54, 5.75 |
| slow | 5.70 | 4.36 | 0.022 | 86.57 | 7.32, 6.36 |
| fast | 4.92 | 4.07 | 0.017 | 114.39 | 6.36, 5.65 |

DNL and full scale are the same as before to the digits printed.

`signoff sim signoff/lane.toml bias_tb --corner C --out build/d3_bias_C`, schematic, 2026-12-21, against `--out build/d3_bias_C0` on the previous cell:

| Corner | `unit_ua` | `unit_clk_ua` | `vbn_idle_v` | `wake_ns` | `i_bias_ma` |
|---|---|---|---|---|---|
| tt | 96.988 (96.976) | 96.987 (96.987) | 12 nV (0.97 mV) | 4.37 (6.11) | 4.27 (3.95) |
| slow | 91.578 (91.576) | 91.577 (91.577) | 78 nV (71 mV) | 4.96 (6.97) | 4.05 (3.72) |
| fast | 102.07 (102.12) | 102.06 (102.06) | 51 nV (0.68 uV) | 4.06 (5.74) | 4.47 (4.15) |

The unit current on `vbn` moves by +0.01%, +0.002% and -0.04%. The idle clamp now holds `vbn` at ground at slow as well, where the follower had leaked 71 mV onto it. The wake time is shorter at every corner, also against attempt 2's 5.2, 5.7 and 4.7 ns.

The lane and the stress bench on this design, schematic, 2026-12-21. The figures before are the README's CI run of the previous cells.

| Bench | Command | This design | Before |
|---|---|---|---|
| lane | `signoff sim signoff/lane.toml lane --corner tt --out build/d3_lane_tt` | 0 errors of 164, summer eye 174.86 mV, energy 14.57 pJ/bit, 0 error-pairing mismatches | 0 errors of 164, 174.8 mV, 14.59 pJ/bit, 0 |
| stress | `signoff sim signoff/lane.toml stress --corner tt --at vdd=2.625 --at vdd_cmos=1.26 --at temp=0 --out build/d3_stress` | `vce_max_v` 1.508, `lv_max_v` 1.372 (idle 1.356) | 1.51, 1.372 |

The lane's energy is averaged over the judged bits, which begin while the old line was still settling with its tails about 10% high, so the figure does not show the steady cost. That cost is the bias cell's 0.32 mA from `vcc`, about 0.05 pJ/bit.

## Variants

Each variant was simulated with ngspice on the `dac_tb` deck that signoff wrote for the corner, with the candidate bias cell in place and the code sweep cut to codes 62 and 63 (the settling transient and the operating point that gives the final currents are unchanged). These are not sign-off runs. Extra current is from `vcc` at tt against the previous cell.

| Variant | tt | slow | fast | Extra current | Why it was left |
|---|---|---|---|---|---|
| `pd` branch at four units, line at 2 mA, follower kept | 4.99 | 6.54 | 4.93 | 0.3 mA | the follower hands over early, and the line comes up from below on its own time constant |
| `pd` branch at four units, line at 3.3 mA, follower kept | 4.10 | | | 1.6 mA | the same as without the follower |
| `pd` branch at four units, line at 3.3 mA, no follower | 4.09 | 4.46 | 4.49 | 1.2 mA | 0.19 pJ/bit, nearly the whole allowance, for a row that stays missed |
| `pd` branch at four units, line at 2.8 mA, no follower | | 5.11 | 4.66 | 0.7 mA | the same, at 0.11 pJ/bit |
| `pd` branch at eight units, line at 2.8 mA, no follower | 4.49 | | | 1.1 mA | `iref` carries ten gates and is kicked harder, 23 mV high at 1 ns |
| `pd` branch at ten units, line at 2.4 mA, no follower | 4.94 | | | 0.9 mA | the same, worse |
| `vbn` held ideal at its final level | 3.22 | 3.97 | 2.81 | | the DAC's own floor |

At tt every variant with a settled `pd` ends near 4.1 ns, about 0.9 ns above the DAC's floor, because the DAC's gate line starts slewing only once `vbn` is near its level.

## Outcome

The design was merged and then taken out again. In the CI run of 2026-12-21 on it (`.ci/run` on a clean clone of ad8b54b), the offset bench failed on seed 1. The search of its latch measurement moved `em`'s bench current by 1.06 uA on a 1.5 uA step, which the bench refuses, and the retry from an operating point then gave a sweep in which a gain stage never crossed zero. The offset bench had been brought up on the previous bias cell and ran all 20 seeds on it. At the crossed corners the same cell also stopped three of `sampler_tb`'s decision-memory runs in the power-up at `ff_wcs_rc` (failure note `sampler_tb-crossed-corners`). Neither was left time to mend, so `cells/bias.spice` is the cell of attempts 1 and 2 again, and the row's figures are those of attempt 1.

On its own bench the design shortened the settling by 2.4, 1.6 and 1.4 ns at tt, slow and fast, and the wake time by 1.7 to 2.0 ns, left the steady line currents and the DAC as they were and cost 0.05 pJ/bit. It stays the starting point for the bias line once the offset bench and `sampler_tb` run on it.

The row stays missed and is out of reach after three attempts. At slow the DAC alone needs 3.97 ns with an ideal `vbn`, so no bias line meets the row. The DAC's gate line settles in weak inversion, where the time constant is its gate area over the reference current. The gate area is what sets the DAC's matching (attempt 2's quartered fingers took the worst trimmed offset from 2.84 to 4.20 mV), and more reference current, or a buffered gate line, costs bias current in each of the lane's 34 DAC units (`doc/failures/trim_dac-weak-inversion-settling.md`). The bias line adds to the floor. Within the 0.2 pJ/bit allowance the best line found here gives 4.46 ns at slow. The DAC's settling matters only in the first nanoseconds after a power-up or wake, and the logic waits 75 word clocks (300 ns) after a wake before it uses the thresholds.
