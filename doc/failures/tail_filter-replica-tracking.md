# Replica misses the tail filter's fixed capacitance and part of its temperature drift

The tuning bench at fast gave +12.56% for a resistor 0.3% above the 1000/1001 step, found at 0 C and used at 100 C, against a row of ±12%. Two terms were over budget. The frozen code drifted 4.4 to 5.0% at fast (see the note on the frozen-code drift), and the filter sat about 1.8% above the level's prediction at fast and below it at slow, against 1.0% budgeted for replica against filter.

The second term came from the filter node's capacitance that is not cmim: the summer's tap bases, the buffer collector, the off bank switches and the plate leaks, 77 fF of 391 fF at code 1000. It stays put while cmim moves ±10% at the cap corners, so the filter's capacitance moved about 8% where the replica's pure cmim integrator moved 10%.

We made three changes:

- The bank switches are twice as wide, so Ron is about 3% of tau at code 1000. The wider off switches raise the off-state capacitance, so the fixed allowance is now set for each bank (91 fF at codes 1xxx, 97 fF at 0xxx) and the binary plates are drawn 4% over nominal to keep their steps.
- The replica switch is scaled with them.
- The integrator carries an hv nmos gate capacitor of about 535 fF beside its six cmim plates, the same 23% share of fixed capacitance as the filter node. An lv gate was tried first on the bench and leaked 0.13 uA per 50 um² at ff, 100 C and 1.2 V, which is far too much for a node held for 136 ns.

The worst tuned error is now +8.38% at slow, +8.20/-8.31% at fast and +7.47/-7.19% at tt. The row of ±12% is met at every corner and temperature, and the stretch of ±8% only at tt.

Two things limit it further.

- The filter at a fixed code still drifts 2.7% (slow), 3.2% (tt) and 4.3% (fast) from 0 to 100 C. rppd accounts for 1.7% and the halved switches for about 0.75%, and the switch change took only about 0.5% off. The remainder, up to about 2% at fast, is in the filter and its load and was not traced. The HBT junctions on the node and the off-switch junctions are the likely places.
- The replica's RC moves 1.5% over the same 100 K at every corner, about half as much as the filter's. A code found cold therefore gives a slightly short time constant at its own temperature and one found hot a slightly long one, which takes about 1% off each worst case. A replica that followed the filter exactly would leave quantization plus the whole drift, about 8.7% at tt.

With 5.5% of quantization at the 1000/1001 step and 4.3 to 4.8% of drift at fast, of which the replica takes back about 1%, the stretch of ±8% is out of reach without a smaller code step or a filter whose own drift is lower.
