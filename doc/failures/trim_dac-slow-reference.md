# trim_dac reference settles over tens of nanoseconds

The lane's error-pairing check at tt, with `dlev` at the top of its range, found the error bits following the data for the first 13 ns of the run and then staying low above a summer level of 116 mV, where the level asked was 96 mV. The stress bench's saved nodes showed why: the DAC's NMOS reference node (`nr`) was at 0.07 V at 1 ns and 0.27 V at 13 ns after a power-up, still rising.

## Cause

The reference diode was 63 fingers of 2 um by 4 um, about 500 um2 of gate, with the 63 unit sources on the same node, and it was fed by the 100 uA of one unit tail. The pmos mirror above it was 2 x 32 fingers of 5 um by 0.6 um. Both nodes start at zero in the lane, which skips the operating point, and 100 uA needs tens of nanoseconds to charge about 15 pF of gate.

## Fix

We shrank both mirrors, so the gate line now holds 126 fingers of 0.5 um by 1 um and the pmos mirror 2 x 8 fingers of 5 um by 0.3 um. With vbn held by a lightly loaded bias cell, the x8 DAC follows vbn to within half an h1 LSB about 2 to 3 ns after power-up at tt, against more than 12 ns before. The nominal DNL in `dac_tb` is 0.02 LSB at tt (0.014 before) and the full scale is 98.7 uA at tt.

Shorter fingers were tried as well. Units of 1 um by 0.5 um and 0.5 um by 0.5 um were slightly faster, but the drain-voltage error between the diode and the sources widened the full scale over the corners to -14% and +22%, and the nominal DNL doubled.

The price is matching. With the kit's mismatch models (one draw per device) the trim DAC's worst DNL over eight seeds went from 0.36 LSB to 1.4 LSB at tt. At 0.73 mV per code that is about 1 mV of trim resolution, well inside the 8 mV offset limit, and the x4 and x8 DACs are better matched in their own LSBs because each device is larger.

## What is left

`dac_tb` now starts as the lane does (supplies from zero in 0.3 ns, bias lines set by `.ic`) and carries the rest of the lane's 637 tail units on vbn. The settling it prints is set by vbn itself, not by the DAC. A unit tail on vbn needs about 5.8 ns at tt to come within the same fraction of its final current (0.4%, half an h1 LSB of the x8 DAC's full scale), and every DAC output follows it. The bias line stops its start-up follower at about 0.85 V and the last 170 mV are charged by the line's own 2 mA diode into several pF of tail gates. In the lane run at tt, vbn was still 8.7 mV low at 3.5 ns and 1.4 mV low at 5 ns.

The 3.5 ns settling row therefore stays unmet until the bias line settles faster (a start-up that hands over closer to the working level, or more current in the line's diode). `dac_tb` gave:

| Corner | settle_ns | line_settle_ns | dnl_lsb | full scale (uA) |
|---|---|---|---|---|
| tt | 6.54 | 5.75 | 0.019 | 98.7 |
| slow | 7.32 | 6.36 | 0.022 | 86.6 |
| fast | 6.36 | 5.65 | 0.017 | 114.4 |

The DAC output settles 0.7 to 1 ns after a unit tail on the same line does.

A running clock also leaves about 1 mV of 8 GHz ripple on vbn, which moves the DAC outputs by up to 13 uA. The sampler sees it at the same phase every bit, so it acts as a fixed offset that the trim absorbs. `dac_tb` holds the clock so the settling is read without it.

A 6 mA line with a twelve-unit pmos diode and quartered DAC fingers was tried next and not kept (`doc/attempts/dac_settling/attempt-2.md`).
