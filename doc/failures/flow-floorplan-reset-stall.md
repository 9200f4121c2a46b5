# Flow: the floorplan's timing repair stalls on the reset tree

On the first flow runs the floorplan stage did not end. Its `repair_timing` ran for more than a thousand iterations with the worst slack fixed at -8.76 ns on a `RESET_B` pin.

## Cause

After synthesis the synchronized reset `rst_n` leaves `reset_sync` as one net to the asynchronous clear of every flop (about 1000 with a stand-in LMS, 1200 on the full logic). Its recovery check fails by several nanoseconds until the net is buffered, and no move in the floorplan's repair (unbuffer, size up, pin swap) can buffer it. The tool tried every endpoint in turn without progress.

## Fix

`REMOVE_ABC_BUFFERS = 1` in `flow/config.mk`, so the floorplan only removes the synthesis buffers and leaves timing to the later stages. Placement's `repair_design` buffers the reset tree, and timing is repaired after the clock tree (`flow/post_cts.tcl`) and after global routing, at both corners with the derate in force.
