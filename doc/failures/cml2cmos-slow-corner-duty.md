# cml2cmos clock duty cycle failed at the slow corner

With a single mirror-loaded amplifier after the level shift, `cmos_tb` at the slow corner (ss, 2.375 V and 1.14 V, 100 C) gave `clock_duty_pct` = 63.7, a 2 GHz clock that did not reach the rails, and 128 bit errors. At tt the same deck gave 49.9% and no errors.

Cause: the level shift, 100 uA through 5.4 kohm below the follower, is referenced to `vcc`, so at slow the lv pair input fell to 1.03 V high and 0.80 V low. The tail node then sat at 0.21 to 0.36 V, with the hv tail unit in triode. The amplifier ramped over about 200 ps and swung only from 0.3 to 1.0 V, and the first inverter tripped well above the middle of that swing. On a deck with only the converter, more tail units, a larger output taper, or a second amplifier of opposite sign with cross-coupled inverters all left the duty cycle somewhere between 37 and 93% over the corners.

Fix: a rppd divider (5.3 and 10.3 kohm, with a cap_cmim across the upper resistor) replaced the fixed shift, and it holds the pair common mode within about 50 mV over the corners. A resistor-loaded gain stage (200 uA, 2.5 kohm) now fully switches a smaller mirror-loaded stage, and the inverters became 1/2.75, 2.5/5 and 6/12 um. On the converter-only deck the duty cycle is 48.3% at tt, 51.5% at slow and 46.1% at fast. It is confirmed by `cmos_tb` (`clock_duty_pct`).
