# Register read too slow from the host's pins

`reg_rdata` was a combinational mux of every readable register, selected by `reg_addr` straight from the pins. The constraints leave the host 1 ns before the logic and 1 ns after it, so the address had 1.9 ns at slow, less the 5% derate, to fan out to about 600 mux inputs and come back through a 40-way mux to the pin. After the clock tree, with a stand-in for `lms`, `reg_rdata[3]` had -0.67 ns of setup slack at slow (flow stages to `cts` with build/quick/config.mk and OpenSTA on 4_cts.odb, 2026-12-21). The flow's repair could not close it.

## Fix

The read address is taken into a flop on `clk_word`, and the mux runs from that flop to the pin. `reg_rdata` shows the register addressed at the last edge, which is when the bench's reads sample it, and the logic bench passed unchanged. The mux is written as a 64-entry table on the low six address bits so that it is built as a tree on the address.
