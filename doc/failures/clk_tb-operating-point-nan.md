# clk_tb operating point fails with latch loads on the bias lines

The first clk_tb run stopped before the transient. ngspice reported NaN in the HBT temperature limiter, then gmin and source stepping failed, with every node of the `bias` cell at NaN. The same deck without the cml_latch loads converged, and one latch on `vbn` or `vbnc` was enough to break it.

The cause is the start of the operating-point search: the `bias` cell's mirror loops and the latch tails start from 0 V and the HBTs run away in the first iteration. A `.nodeset` of `iref`, `vbn` and `vbnc` near their working level (about 1.0 V) fixes it. clk_tb, div_tb and demux12_tb carry it, and any deck that hangs latches on the `bias` cell will likely need the same line.
