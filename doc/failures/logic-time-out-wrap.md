# Step time-out missed when written below the count

The sequencer ended a tuning or calibration step when its count equalled the time-out register. A time-out written below the count already reached was passed over, and the step ran to its own end or until the 16-bit count came round again. In `time_out_written_below_running_count` on the old RTL (2026-12-21), RC tuning ended 25 clocks after its time-out was written to 10 at count 20, and the +h1 step 39 clocks after CAL_TIMEOUT was written to 11 at count 23, both without the time-out bit.

## Fix

The comparison is `>=`, so the step ends on the clock after the write. The same case on the new RTL ends each step 2 harness clocks after the write, with the status bit and the nominal RC code.
