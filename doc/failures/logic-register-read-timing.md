# Register read too slow for the host's budget

`reg_rdata` was a combinational mux of every readable register, selected by `reg_addr` straight from the pins. The constraints leave the host 1 ns before the logic and 1 ns after it, so the address had 1.9 ns at slow, less the 5% derate, to fan out to about 600 mux inputs and come back through a 40-way mux to the pin. After the clock tree, with a stand-in for `lms`, `reg_rdata[3]` had -0.67 ns of setup slack at slow (the flow's stages to `cts` with build/quick/config.mk, timed on 4_cts.odb, 2026-12-21), and the flow's repair could not close it.

A first repair registered only the address. It gained nothing, because a flop launches 1.09 ns late behind the clock tree while the output delay is taken from the ideal clock, and `reg_rdata[5]` still had -0.69 ns.

## Fix

The read data itself is registered, so the mux lies between the address pins and flops, where the capture flops' own clock delay adds to the budget. The mux is a 64-entry table on the low six address bits. A read now samples `reg_rdata` one word clock after it sets the address, and the bench's reads (`Harness.register` and the case's `read_back`) do so.
