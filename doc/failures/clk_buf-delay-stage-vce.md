# clk_buf delay stage over the Vce limit

The stress bench at 2.625 V, 100 C, tt gave 1.78 V of Vce on `xclk.xqd2`, active and idle, against 1.6 V.

Cause: the pair that makes the delayed clock for `dfb_mux` took its inputs from the L2 outputs, one Vbe under the data level, so its emitters sat about 0.9 V lower than a pair driven at L1 while its collectors stayed at vcc.

Fix: the pair takes the input stage's L1 loads. That cut its added delay from 17 ps to 8 ps. With 55 fF loads it gave 12 ps, and the lane then showed a glitch on the fed-back data at every clock edge, because the selection latches' outputs reach `dfb_mux` about 22 ps after the edge, later than the latches of the mux's own bench. A second stage of the same kind, also driven at L1, brings the added delay to 31 ps with 225 mV of single-ended swing and 8.4 mA for the whole buffer (`clk_tb` at tt).
