# Flow: a generated clock on clk_half stops placement

With `clk_half` constrained as a generated clock (divide by 2 of `clk_word`) on its output port, one flow run of a 6,000-cell logic at 35 % utilization stopped in timing-driven global placement. The resizer warned `RSZ-2006 failed to trace timing path for load clk_half when buffering output104/X` and then failed an assertion (signal 6). The same constraint had passed at 50 % utilization.

## Cause

The flow buffers every port. The buffer it put in front of `clk_half` drives a clock source, and the resizer's path tracing from that buffer's load does not handle a generated clock defined on a port. This is the port form of the trap on a divider's own output.

## Fix

`clk_half` has no clock of its own in `flow/igura_logic.sdc`. It is a flop of the word-clock domain that leaves the block, so it takes the same output delay as `word128`, which the host captures on it.
