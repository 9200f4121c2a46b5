# Lane transient too slow for CI

A 7.5 ns pulse run of the whole lane took 19.6 minutes, so a PRBS run of 26 ns would have taken over an hour a corner.

Cause: device evaluation is 85% of the time, and the PSP MOS models cost about 8 us a device and iteration against 4.4 us for the npn13G2; the lane holds about 1000 MOS devices. The deck also asked for `reltol=1e-4` and a 0.5 ps maximum step.

Fix: the default `reltol`, KLU, a 2 ps maximum step (a 1 ps step moved the summer output by under 1 mV and took 2.7 times as long), and pulse runs on the front end alone instead of the whole lane. A PRBS run at tt now takes about 25 minutes.

Later the lane's bench sources became behavioural, so that ngspice no longer shortens its steps after each corner of the 8 GHz clock, and the largest step went to 4 ps. The PRBS run at tt takes 340 s of CPU alone, against 669 s, and its summer eye moved by -1.8 mV of 175 (doc/ci-time.md, "Lane decks").
