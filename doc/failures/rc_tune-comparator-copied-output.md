# rc_tune comparator output stage copied from the mirror too slow

The comparator's systematic offset at fast and 100 C (about -3.5 mV) comes from its first inverter, whose threshold does not follow the balanced output of the mirror-loaded stage. A first try replaced that inverter with a pmos common-source stage of the mirror device's size (8 by 0.5 um) on a 10 uA nmos source from `nb`, half of the mirror stage's tail, so that its output sits mid-rail when the pair is balanced. The systematic offset fell to 0.1 to 0.5 mV at every corner, but the decision slowed.

In a scratch transient of the comparator section with the tap stepped by 70 mV through 15 k and 5 fF to 1.5 mV past `p`, the output crossed half the supply 16.7 and 16.1 ns after the step at slow and 100 C (inputs at 0.9 V), against 11.6 and 11.9 ns with the inverter (2026-12-21). The logic samples `rc_cmp` 12 ns after it moves the tap. The mirror stage's output carried the larger gate, and near balance the stage's output moved only with the difference between the pmos current and the fixed nmos current. A 2 by 0.5 um copy on 2.5 uA was no faster (17.1 ns), and longer devices in the mirror stage left the decision unresolved at 1.5 mV.

Fix: the inverter stays. Its systematic offset is divided down instead by the second stage's gain, which a smaller tail now keeps at 2.2 at fast and 100 C (1.2 before) by keeping the second pair out of triode. The systematic offset there is -2.0 mV (mean of 160 mismatch copies, inputs at 1.13 V), against -3.5 mV before.
