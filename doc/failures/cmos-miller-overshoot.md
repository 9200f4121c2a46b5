# CMOS nodes overshoot the rails by up to 140 mV

With the static flops, the stress bench at tt, 2.625 V, 1.26 V and 0 C still gave 1.396 V across an lv device (`xw0.xd2n`, active) and 1.358 V in idle (`xwdiv.xf4.xm3n`), against 1.32 V. At 100 C, with the clock wires added inside both cells, it gave 1.377 V on the same device and 1.343 V in idle (`xwdiv.xf3.xm1n`). In the active run at 0 C, 119 of the 558 nodes that touch an lv device went more than 1.32 V from a rail for a few picoseconds, and 90 at 100 C. All of them are outputs of CMOS gates in `demux18`, `word_div` and the converters' last inverter (`b0` to `b7`, `berr`), and none of them floats.

Cause: an inverter's input edge couples through the gate-drain overlap of both devices into its output before the output starts to move. Where the output node is small against that overlap, the kick is large. The worst cases are:
- the data delay chain in `demux18`, 0.5/1 um inverters each driving one more, fed by a converter whose 6/12 um output stage drives only a 3 fF pin with no wire;
- the 0.3 um keeper inverters inside every flop, whose output carries only the keeper gate's diffusion;
- the converters' output stage, sized for the clock instance, on data branches loaded by one 1:8 pin.

Not fixed yet. The fix is to give every gate an output load several times its own overlap: size the data converters' last stage for one 1:8 pin and its wire rather than for the clock net, put the estimated wire of each branch from converter to 1:8 into the lane deck, merge the data delay chain into fewer stages with a fan-out of three or more, and give the flop keepers a node with real load. The stress bench is the check (`lane:spec:stress_lv`).
