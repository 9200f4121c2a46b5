# CMOS nodes overshoot the rails by up to 140 mV

With the static flops, the stress bench at tt, 2.625 V, 1.26 V and 0 C still gave 1.396 V across an lv device (`xw0.xd2n`, active) and 1.358 V in idle (`xwdiv.xf4.xm3n`), against 1.32 V. At 100 C, with the clock wires added inside both cells, it gave 1.377 V on the same device and 1.343 V in idle (`xwdiv.xf3.xm1n`). In the active run at 0 C, 119 of the 558 nodes that touch an lv device went more than 1.32 V from a rail for a few picoseconds, and 90 at 100 C. All of them are outputs of CMOS gates in `demux18`, `word_div` and the converters' last inverter (`b0` to `b7`, `berr`), and none of them floats.

Cause: an inverter's input edge couples through the gate-drain capacitance of both devices into its output before the output starts to move. The channel of the device that is still on adds to the overlap, so the kick grows with the driver's channel area against the area of the gates it drives, and a long channel alone does not help. Where the output node is small against that, the kick is large. The worst cases were:
- the data delay chain in `demux18`, 0.5/1 um inverters each driving one more, fed by a converter whose 6/12 um output stage drives only a 3 fF pin with no wire;
- the 0.3 um keeper inverters inside every flop, whose output carries only the keeper gate's diffusion;
- the converters' output stage, sized for the clock instance, on data branches loaded by one 1:8 pin.

Fix, in part: the flops of `demux18` hold each latch node with a weak inverter straight onto it, the data delay is one small inverter into a `cap_cmim` and the first flop's driver, the converters' second inverter drives the last at a fan-out of four, and the lane deck carries an estimated 20 fF of wire on each branch. The stress bench then gave 1.372 V at 0 C and 1.375 V at 100 C (`doc/attempts/stress_lv/attempt-3.md`).

Not fixed: the internal nodes of the transmission-gate flops in `demux18` and `word_div` still pass a rail by 90 to 115 mV. Each flop's complementary clock follows the true one by 40 to 60 ps, so the two halves of a transmission gate kick the stored node one after the other instead of cancelling, and `m2` and `s1` are loaded by less than their drivers' channels while the next latch is closed. A flop with clock phases matched at every corner and every internal node loaded several times its driver's channel is a redesign of the CMOS block, and the row is pending as out of reach after three attempts (`lane:spec:stress_lv`).
