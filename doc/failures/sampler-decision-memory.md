# sampler: decision memory from the latches

The first sampler drove the master cml_latch straight from the degenerated preamp loads, whose gain is only 0.83. A bench that set the previous decision with a 20 mV step and then bisected the input showed the threshold moving by more than ±3 mV with the previous decision, with self-heating turned off in a local copy. The causes are the master's residue from the track phase and the slave's Miller kick onto the master outputs at the decision edge, both referred to the input through a gain below one.

We added a plain CML gain stage (1 mA, 300 ohm, gain about 5) between the preamp loads and the master. Under the same test the memory dropped to about ±1 mV. `sampler_tb` now measures it as `hyst_mv`.

The same bench also showed that npn13G2 self-heating (Rth·Cth about 5 ns at Nx=1) holds any imbalance that is present at the operating point. A bisection that starts from a DC input with one side fully switched therefore reads a thermal offset of several mV. The bench now takes its operating point at the test level and sets the previous decision with a short step only.
