# demux18 word register loaded on a shift

In the first cut the word register of `demux18` loaded on the rising `ckw` and the shift register shifted on the falling `ck`. In `cmos_tb` at tt the local word clock rose at 12.409 ns and the shift register outputs changed between 12.40 and 12.45 ns, so the word was taken during a shift.

Cause: `ckw` comes from a flop in `word_div` and two driver stages, about 0.4 ns after the rising `ck`, which is nearly the falling `ck` plus the clock-to-output delay of a shift-register flop.

Fix: `word_div` clocks its flops from `ck` directly and drives `ckw` from a stronger last stage, the word register loads on the falling `ckw` (through one local inverter), and the shift register clock and the data both pass through matched inverter chains inside `demux18`. The word is now loaded about 250 ps after one shift and 200 ps before the next. Shown by `cmos_tb` waveforms; the figure is `bit_errors`.
