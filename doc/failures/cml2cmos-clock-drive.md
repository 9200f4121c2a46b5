# cml2cmos clock output too weak for nine demux18

With the first output inverters (0.5/1, 1.5/3, 5/10 um) the clock instance in `cmos_tb` reached only 0.9 V on `ck` at 2 GHz, with a 24% duty cycle, and `word_div` never counted.

Cause: the first inverter tripped near 0.55 V, while the amplifier output swings from 0.33 V to 1.17 V. The last stage also could not drive the shared clock net, about 200 fF with the eight estimated demux18 loads.

Fix: the first inverter was given a stronger PMOS, so it trips near the middle of the swing, and the last stage became 6/12 um. The final sizes are in cml2cmos-slow-corner-duty.md. Shown by `cmos_tb` (`clock_duty_pct`).
