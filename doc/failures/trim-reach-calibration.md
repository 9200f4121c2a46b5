# Trims short of the offsets that calibration cancels

The slicer offset row binds at tt, slow and fast. With the trims at twice the unit DAC (about ±47 mV, 1.48 mV a code at tt), the `offset` bench on 20 seeds a corner railed three searches at slow and none at tt or fast (`signoff sim -j 8 signoff/lane.toml offset --corner tt,slow,fast --samples 20`, commit 61a08c0 with the bench repairs of offset-latch-search-slow, 2026-12-22):

| Corner | Sigma before trim (100 slicers) | Largest before trim | Rails | Worst after trim |
|---|---|---|---|---|
| tt | 15.5 mV | 43.9 mV | none | 2.91 mV |
| slow | 18.9 mV | 57.8 mV | seeds 6 (`ep`), 11 (`er`), 19 (`ep`) | 58.0 mV |
| fast | 13.6 mV | 37.3 mV | none | 3.25 mV |

A railed search returned code 32, so each of those slicers kept its whole offset (46.8, 58.0 and 55.3 mV after trim).

Cause: the trims were sized for the samplers' own offsets. With `cal_zero` set, every trim must also cancel the CTLE's output offset in calibration and the summer's own, which the five slicers of a lane share. The reach covered 3.0σ at tt and 2.5σ at slow, where about 1.2% of slicers would rail.

## Fix

- Each trim is four unit DACs (`m=4`), about ±94 mV in steps of about 3 mV, so the reach is about 5σ at slow and 6σ at tt. The x4 trim puts two more cascode drains on each preamp load, and the five trims' extra current, 1 mA from `vcc` and about 2 mA of references from `vdd`, adds about 0.3 pJ/bit.
- A trim step is now half a `dlev` step. The LMS adds a level's fine part to the error sampler's trim in steps of four eighths, rounded, so the error threshold resolves 3 mV, and the common offset (L11 + L00)/2 is (L11 + L00 - 520)/8 trim codes.
- A railed search keeps its end code, so a slicer beyond the reach keeps only the offset past it. The status bit still reports the rail. The logic case `trim_beyond_range_keeps_end_code` covers both ends, and `trim_in_range_at_both_end_codes` places its offsets in millivolts against the noise, as its premise is stated.
- `dac_tb` carries the lane's trims at x4 and their tail units on `vbn`, which it had left out since the trims went to x2.

## Runs after the fix

On the working tree of this change, 2026-12-22, schematic except the extracted summer:

| Run | Sigma before trim | Largest before trim | Rails | Worst after trim | Least margin to an end code |
|---|---|---|---|---|---|
| tt, 100 draws (`make offset-draws`) | 16.0 mV | 45.5 mV | none | 5.00 mV | 16 codes |
| slow, 100 draws (`make offset-draws`) | 19.1 mV | 58.6 mV | none | 4.79 mV | 12 codes |
| fast, 20 draws (`signoff sim -j 2 signoff/lane.toml offset --corner fast --samples 20`) | | 38.1 mV | none | 5.70 mV | |

The worst offset after trim rose from about 3 mV to 5 mV with the coarser step. The lane bench at tt, slow and fast (`signoff sim -j 3 signoff/lane.toml lane --corner tt,slow,fast`) kept every bit right and `error_pairing` at 0, with the summer eye at slow 150.8 mV (151.8 before), energy 15.01 pJ/bit at tt (14.73 before) and `tuning_worth` -2.47 mV at slow as before. The model eye at slow read 129.8 mV, and 21.9 mV under the fault `ctle_load_decade`. The logic bench passed its 20 cases.
