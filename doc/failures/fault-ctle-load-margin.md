# The CTLE load fault no longer reaches the model's eye row

The fault `ctle_load_decade.patch` draws the CTLE's loads a decade short, which cuts the CTLE's gain about four-fold. On the 250 ps cells the model's eye at slow fell to 23.24 mV under it, below the 25 mV row. With the filter retargeted to 450 ps the same fault leaves 25.35 mV (CI run of 2026-12-21), because the tail tap now cancels more of the tail at any gain, and the row no longer catches it.

A second slip of the same kind was tried before it was given a place in CI. With the summer's degeneration resistor a decade long, its main-path gain falls about six-fold, but the model bench at slow still gave 39.5 mV (a copy of the project with the patch applied, `signoff sim signoff/lane.toml model --corner slow`, 2026-12-21), so it was not kept. Loss of gain alone is scaled out by the trained thresholds and tap, and only a slip that leaves the residual ISI as large as the eye reaches the row.

The CTLE fault stayed in as a listed miss. With the lane trained on PRBS31 and the error sampler of half the load resistance it is caught again: the model eye at slow reads 22.01 mV under it (CI run of 2026-12-22 on 9e790dc), and its pending row was removed. The summer's tap ports swapped (`summer_tap_ports.patch`) is the circuit fault that the row catches: the logic's loop walks the tail to its rail, and the eye at the trained codes is −81 mV.
