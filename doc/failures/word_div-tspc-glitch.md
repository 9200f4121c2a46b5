# word_div TSPC output glitched on every clock

The state node of the `ckw` flop in `word_div` dipped below 0.6 V for about 30 ps at each rising `ck` while it should have stayed high (seen in `cmos_tb` at tt).

Cause: in a TSPC flop the last stage conducts while the precharged internal node is still discharging after the rising clock, so an output that stays high is pulled down for that time. The first sizing had a 1 um discharge stack and a 1.5 um last stage.

Fix: the discharge stack of the second stage is 2 um and the last stage NMOS stack 1 um, so the internal node falls before the output moves. The same flop is used in `demux18`.
