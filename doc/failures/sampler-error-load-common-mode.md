# sampler: error sampler loads carry more DAC current

The error sampler carries the trim DAC and the x8 `dlev` DAC, 900 uA of common-mode current on its two loads, against 500 uA (trim and x4 `h1`) at each data sampler. The lane placed `dlev` with the nominal gain of the data samplers, so a different gain at the error sampler would move the error level.

## Measurement

`igura/thresholds.py` finds each sampler's threshold from DC sweeps of the differential input at codes 0 and 63 of one DAC, with the other DAC at 32, connected as in the lane. The difference between the two trim gains is small:

| Corner | data trim (mV/code) | error trim (mV/code) | difference |
|---|---|---|---|
| tt | 0.7335 | 0.7343 | 0.11% |
| slow | 0.7400 | 0.7406 | 0.08% |
| fast | 0.7477 | 0.7487 | 0.13% |

The threshold gain is set by the degenerated pair, (Re + 2re)/2 per uA of DAC current, and not by the load resistor. The extra 400 uA only lowers the loads' common mode by 40 mV.

## Decision

We did not match the common mode. Adding 400 uA of sinks at each data sampler brought the two gains within 0.02% of each other, but it costs 1.6 mA from the 2.5 V supply for a difference far below one code. Each sampler's own gain is measured instead, and `sampler_tb` prints both trim gains and their difference (`error_to_data_trim_pct`).
