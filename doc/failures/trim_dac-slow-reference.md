# trim_dac reference settles over tens of nanoseconds

The lane's error-pairing check at tt, with `dlev` at the top of its range, found the error bits following the data for the first 13 ns of the run and then staying low above a summer level of 116 mV, where the level asked was 96 mV. The stress bench's saved nodes showed why: the DAC's NMOS reference node (`nr`) was at 0.07 V at 1 ns and 0.27 V at 13 ns after a power-up, still rising.

Cause: the reference diode is 63 fingers of 2 um by 4 um, about 500 um2 of gate, with the 63 unit sources on the same node, and it is fed by the 100 uA of one unit tail. The long, wide devices were chosen for matching in weak inversion, but they make the DAC's own time constant tens of nanoseconds, so the thresholds (trims, h1, dlev) are still moving during a lane run and after a wake from idle.

Not fixed yet: the reference needs a shorter channel or a buffered gate line, with the DNL checked again in `dac_tb`. The lane at tt is error-free with the DACs unsettled, because its eye is wide, but the thresholds in that run are not those of the codes. Listed in signoff/pending under `trim-dac-settling`.
