# Lane operating point does not converge

The first lane deck stopped before its transient. ngspice reported NaN in the HBT temperature limiter, then dynamic and true gmin stepping, source stepping and the transient operating point all failed. The bias lines' `.nodeset`, `rshunt`, more gmin and source steps, and `.ic` on every one of the 51 CML latch outputs (one run of 12 minutes) did not help. Each group of blocks converged on its own with the bias cell, but the dividers together with the 1:2 stages did not.

Cause: fifty-odd latches, two dividers and the TSPC flops give the search no single answer to head for, and the self-heating HBTs run away in its first iterations.

Fix: the lane and the front-end pulse runs skip the operating point (`uic`). The supplies rise from zero in 0.3 ns, the transmitter's and the clock's common modes rise with them, and the bias lines' levels come from a small operating point of the bias cell, pad and CTLE, which converges. An `.ic` on the bias lines was tried and dropped: at the first step each line shares its charge with the kit MOS models' inner gate nodes, which start at zero, so it fell from 1.0 V to 0.05 V. Shown by the lane bench at tt.
