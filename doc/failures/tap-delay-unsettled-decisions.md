# Tap delay run decided before its DACs settled

In the first CI run with the extracted summer and tail filter (2026-12-21), the model bench at slow stopped under both model faults with "no crossing of the fed-back data follows each change of decision". The tap delay run judges bits from 2.6 ns on, and at slow the trim and h1 DACs settle by 7.3 ns (`dac_settling`), so the samplers still decide a bit wrong now and then. Under `summer_tap_ports`, whose deck differed from the good one only by a clock delay 0.015 ps longer, two decisions at 3.5 ns came out wrong, one lone one read as a zero. The measurement required every change of bit to pair with a crossing, so one wrong bit voided the run, and signoff could not judge the fault's row.

## Fix

`measure.tap_delay` now pairs each change of bit with a crossing of its direction within a quarter UI of its edge plus the delay, takes the delay that pairs the most changes with the least spread, and needs three quarters of the changes paired. On every run of that CI where all changes paired it returns the same delay as before, to the last digit. Judging only bits after 8 ns, as the lane's settled rows do, would have doubled the run, which CI's time could not carry.

Under `ctle_load_decade` more than a quarter of the changes are still missed at slow. That fault takes the CTLE's gain down by its loads, and its model eye at the trained codes was 25.35 mV on the schematic against 144.8 mV without it, so its model run still stops there (`lane:faults:ctle_load_decade`).
