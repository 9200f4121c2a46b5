# cml_div2 first edge one clock late after reset

In the first div_tb run the 4 GHz output's first edge came one 8 GHz period late (150 ps after the expected rising `ck8p`), so `div_ok` was 0.

The reset switches were 40 um hv NMOS devices gated directly by `rst`. Their gate load behind the 200 ohm `rst` driver delayed the release by about 30 ps, and the release landed 20 ps before a rising `ck8p`, too late for the master to flip. An hv switch at 1.2 V gate drive also needs about 40 um just to carry the 1.6 mA pull, so it could not be made smaller.

The fix has two parts. Each pull is now a 16-unit hv source on `vbnc` at the latch node with a 10 um lv switch under it, whose node stays below `vbnc`, which cuts the `rst` load to a few tens of fF. The bench releases `rst` near the falling `ck8p` edge, where the divider's state does not depend on the exact release time within about 90 ps.
