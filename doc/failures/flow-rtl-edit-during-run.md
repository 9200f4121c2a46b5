# Flow: an RTL edit during a run restarted it from synthesis

The flow reads `rtl/*.sv` in place (`VERILOG_FILES` in `flow/config.mk`), and the stock makefile has them as prerequisites of synthesis. The bench runs one make target a stage, so when an RTL file was saved while the route stage ran, the `finish` target found synthesis out of date and ran synthesis, floorplan, placement, the clock tree and global routing again on the new RTL. The run of 2026-12-21 (`--out build/flow_lmsp`) was stopped there, after its route stage had ended with no violation, because it could no longer finish within the bench's 40 minutes.

Fix: the RTL is not edited while the flow bench runs. Changes are made in another worktree or after the run ends.
