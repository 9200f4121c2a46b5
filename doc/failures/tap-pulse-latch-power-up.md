# Tap pulse run stopped at power-up at the slow corner

The model and lane benches' tap pulse run at the slow corner (tuned code 0100) stopped 0.52 ns after power-up with a time step of 2.5e-24 s in the slave latch of one of the five samplers that load the summer. The line is idle in that run, so the samplers decide on almost nothing during their first clock edges. The retry with gear stopped at the same instant, and so did gear with `maxord=2` and a looser `reltol`, plain LU in place of KLU, and a larger `gmin` with `rshunt`. Holding the line at a steady zero did not help either, because the line's level reaches the samplers only after the channel's 1.9 ns.

## Fix

`run_ngspice` tries a third time with gear and half the largest step (1 ps in place of 2 ps). On the deck that failed, that run went through the first decisions and on to the end. A run that still stops fails its bench as before. The trapezoidal rule with the smaller step alone failed earlier, at 0.33 ns.
