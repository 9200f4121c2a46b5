# Flow: the floorplan stopped under make test

In the CI run of 2026-12-21 the flow bench stopped at its floorplan ("No rule to make target ... 2_1_floorplan.sdc, needed by ... 2_floorplan.sdc"), while the same bench run by hand passed that stage. CI runs the benches under `make test`, whose job server reaches every make below it through `MAKEFLAGS`. The flow's makefile then ran in parallel and asked for the floorplan's SDC before the step that writes it had run.

Fix: the bench starts the flow's make without `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL`, so the flow runs its stages in order under any make.
