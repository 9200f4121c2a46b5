# word_div counter missed the clock at the slow corner

The first `word_div` was a synchronous binary counter of three TSPC flops, with an XNOR and an AND-XNOR in front of the second and third flops. At the slow corner in `cmos_tb`, `ckw` never toggled. A faster second version made `ckw` toggle, but its falling edge came one 2 GHz cycle late, 0.76 ns after the rising `ck`, against 0.22 ns at tt. That would have moved the word boundary by one bit between corners.

Cause: the next-state path was a flop, two or three gates with three-high stacks, and the input stage of the next flop. At ss, 1.14 V and 100 C this takes longer than the 0.5 ns period.

Fix: the divider became a toggle flop (`ck1`), a twisted ring of two (`ck05`) and a twisted ring of four (`ckw`). Every flop takes its d straight from another flop output, so each output changes one flop delay after the rising `ck`. At slow the falling `ckw` now comes 0.31 ns after the rising `ck`, and the word register loads between two shifts at both tt and slow.
