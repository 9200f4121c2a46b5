# tail_tau_error, attempt 1

## Starting point

At commit 38e57e9 the `tuning` bench gave +8.02/-7.87% at tt, -7.42/-9.54% at slow and +12.56/+10.03% at fast (found at 0/100 C), against the row of ±12%. The worst case at fast was a resistor 0.3% above the 1000/1001 step, found at 0 C and used at 100 C. It added three terms:

- quantization, +5.5% for that resistor on code 1001;
- the frozen code's drift from 0 to 100 C, 4.4 to 5.0% at fast, against 1.9% in the budget;
- replica against filter at the corner, about +1.8% at fast and negative at slow.

## Changes

We changed two things at once, each aimed at one of the terms over budget.

- Bank switches twice as wide (`kw` from 4.6e7 to 9.2e7 per farad in `tail_filter`), which takes Ron·C of each plate from about 15 ps to 7.5 ps. Ron was about 6% of tau at code 1000 and rises about 25% from 0 to 100 C, so the halved share should take about 0.75% off the drift.
- The wider off switches put twice the off-state capacitance on the filter node, and an off plate keeps about 7% of its value instead of about 3%. The fixed allowance taken from the main plates was therefore split by bank (`cpar_low` 91 fF at codes 1xxx, `cpar_high` 97 fF at codes 0xxx, against 77 fF for both before), and the binary plates are drawn 4% over nominal (`kbin`), which restores the step sizes the off switches take. Both values came from two `filter_tb` runs at tt.
- The replica switch in `rc_tune` is scaled with the bank switches (2.53 um, about 275 ohm, from 1.33 um), so it keeps its matched share of Ron/R.
- The integrating capacitor of `rc_tune` carries the same share of capacitance that does not follow cmim as the filter node at code 1000 (91 fF of 391 fF, about 23%). Its six cmim plates follow the new main plate size (13.97 um), and an hv nmos gate capacitor of 128 um² (about 535 fF at 1 V) is added on `p`. The gate is inverted over the held range, and its capacitance moves about ±4.5% over the MOS corners and rises about 8% from 0.8 to 1.2 V. An lv gate of the same capacitance was rejected because it leaked 0.13 uA per 50 um² at ff, 100 C and 1.2 V, which would have moved the held level during the tap sweep.
- `kref` was set again from 31.11 to 37.77, which puts the held level at 0.5000 at tt and 25 C, where `filter_tb` gives 250.0 ps at code 1000.

## Results

Each tuning figure is from `signoff sim signoff/lane.toml tuning --corner CORNER --at temp=T -j 1 --out OUT`, with OUT a scratch folder of its own so that two runs could go side by side. The code is found at T and the filter is measured at 0 and 100 C.

| Corner | Found at | Code | Level | `tau_error_pct` | Worst case |
|---|---|---|---|---|---|
| fast | 0 C | 1001 | 0.5914 | +8.20 | 0.3% above the 1000/1001 step (code 1001), 270.5 ps at 100 C |
| fast | 100 C | 1001 | 0.5829 | -8.31 | 0.3% below the 1001/1010 step (code 1001), 229.2 ps at 0 C |
| tt | 0 C | 1000 | 0.5013 | +7.47 | 0.3% above the 1000/1001 step (code 1001), 268.7 ps at 100 C |
| tt | 100 C | 1000 | 0.4940 | -7.19 | 0.3% below the 1000/1001 step (code 1000), 232.0 ps at 0 C |
| slow | 0 C | 0101 | 0.4296 | +8.38 | 0.3% above the 1000/1001 step (code 1001), 271.0 ps at 100 C |
| slow | 100 C | 0100 | 0.4231 | +6.72 | 0.3% above the 1000/1001 step (code 1001), 266.8 ps at 100 C |

`flag_cases_failed` is 0 in every run. Fast at 0 C was run first, since it was the worst before.

The block testbenches, run on the same cells:

| Testbench | Command | Figures |
|---|---|---|
| `filter_tb` | `signoff sim signoff/lane.toml filter_tb --corner tt` | `tau_ps_0000` 170.41, `tau_ps_1000` 250.02, `tau_ps_1111` 456.16, `plate_max_v` 1.019 (before: 170.78, 250.16, 456.83, 1.027) |
| `rctune_tb` | `signoff sim signoff/lane.toml rctune_tb --corner tt` (and slow, fast) | `level` 0.5000 at tt, 0.4231 at slow, 0.5914 at fast, every tap decision as the level table gives, `supply_ua` 144.9, 129.3 and 155.8 |

The wider switches were also checked against the lv limit with `signoff sim signoff/lane.toml stress --corner tt --at temp=T -j 1 --out OUT` (2.625 V and 1.26 V, T of 0 and 100 C). The tail filter's own lv devices reach at most 1.266 V from 9 ns on (`xfilt.xsln0`, active, at both temperatures), within 1.32 V. The bench's `lv_max_v` of 1.396 V at 0 C and 1.377 V at 100 C is on the TSPC nodes of `demux18` (`xw0.xd2n`), which is the open item on the pending list.

## Outcome

The row of ±12% is met at all six: the worst figure is +8.38% at slow, found at 0 C. The stretch of ±8% is met at tt and missed at slow (+8.38%) and fast (+8.20%, -8.31%).

The worst cases now split as follows:

- quantization is unchanged, 5.5% at the 1000/1001 step;
- the filter's drift at a fixed code fell from 3.7% to 3.2% at tt and from 4.4 to 5.0% to 4.3 to 4.8% at fast, less than the 0.75% expected from the switches. The rest of it is not rppd or the switches (see the failure note on replica tracking);
- replica against filter at the tuning temperature, taken on the case 0.3% above the 1000/1001 step, is -2.1% at fast, -1.0% at tt and +0.5% at slow when found at 0 C, and +1.0%, +0.3% and +1.1% when found at 100 C. The spread between cap corners is 2.6% at 0 C and 0.8% at 100 C, and the larger part now comes with temperature.

The replica's RC moves by 1.5% from 0 to 100 C at every corner, about half the filter's drift, so a code found cold gives a slightly short time constant at its own temperature and one found hot a slightly long one, which takes about 1% off each worst case. No further attempt was needed for the row.
