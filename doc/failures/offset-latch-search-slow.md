# offset bench: the latch search misread decisions at slow

Once the offset rows bound at slow and fast, the `offset` bench ran at slow for the first time since its latch search was added. On 15 of 20 seeds every attempt of the untrimmed run failed (`signoff sim -j 8 signoff/lane.toml offset --corner slow,fast --samples 20`, commit 61a08c0, 2026-12-22). Fast ran on all 20.

- On 13 seeds a step of the search moved its loop by 70 to 90% of its size, or a decision read 22 to 45 mV where 50 mV is needed. The search stepped its current from 45 to 85 ps after each clock edge, weighted by the slave's output through a tanh. At slow the slave's output was still crossing zero 45 ps after the edge, so the step began on an unsettled decision. A probe of seed 1's run read the outputs at 105 ps as 300 mV or more, every one.
- On seed 6 two attempts found every decision of `ep`'s search on one side.
- On seed 11 the gain stage's threshold lay outside the sweep at one probe code, because the 0.8 V injected span reached about 74 mV at the summer output.
- Two of seed 9's attempts stopped at 1.8 us in the odd retiming latch, and the other two failed on their steps.

## Fix

- The search uses every second decision of its phase. Each slave output is held by a track window 80 to 100 ps after the edge, and the step follows from 115 to 195 ps, 50 ps before the next decision the search uses. The step takes its sign from the held value.
- The first step is 48 uA and the search takes six decisions, so it reaches about ±22 mV of latch offset and still ends on the 1.5 uA step.
- The injected span is 1.8 V (about 165 mV at the summer output), which covers the wider trims' reach and 16 codes more.
- A fifth start of a run with a clocked part uses the trapezoidal rule. With the wider trims, seed 9 at slow stopped at 2 ns in every gear start, where an HBT's self-heating in the odd retiming latch went NaN. A trapezoidal start of the same deck ran through.

With these changes the bench ran all 20 seeds at tt, slow and fast, with the trims of commit 61a08c0 and with the wider trims.

## Still open

The clocked holds of seeds 1 to 4 found 1 to 3 wrong decisions on each seed at slow, with the old trims and with the wider ones, and none at tt or fast. `sampler_tb` gives the latches' decision memory as 2.19 mV at slow against 1.25 mV at tt (`hyst_mv`), so a hold 4 mV from a threshold leaves under 2 mV for the latch offset's error at slow. The row `mux_decisions` binds at tt. The finding is on the pending list as `mux-decisions-slow`.
