# CTLE calibration residual from Cbc feedthrough

With the signal pair's tails switched off and the calibration sources steering equal currents into the loads, bench `ctle_tb` still read 5.5 mV of differential output at tt. The static output was within 0.03 mV. The rest was a spike at every input edge, because the collector-base capacitance of each off HBT carries the 800 mVppd input edges straight into its load.

We added a cross-coupled npn13G2 per side (base on the input, emitter tied to the base, collector on the opposite output), so its Cbc cancels the pair's at the same bias. The residual fell to 0.08 mV at tt, 0.13 mV at slow and 0.06 mV at fast, and the pad-side capacitance stays at 266 fF per side.
