# Tap pulse run stopped at power-up at the slow corner

The model and lane benches' tap pulse run at the slow corner (tuned code 0100) stopped 0.52 ns after power-up with a time step of 2.5e-24 s in the slave latch of one of the five samplers that load the summer. The line is idle in that run, so the samplers decide on almost nothing during their first clock edges. The retry with gear stopped at the same instant, and so did gear with `maxord=2` and a looser `reltol`, plain LU in place of KLU, and a larger `gmin` with `rshunt`. Holding the line at a steady zero did not help either, because the line's level reaches the samplers only after the channel's 1.9 ns.

## Fix

`run_ngspice` tries a third time with gear and half the largest step (1 ps in place of 2 ps). On the deck that failed, that run went through the first decisions and on to the end. A run that still stops fails its bench as before. The trapezoidal rule with the smaller step alone failed earlier, at 0.33 ns.

## Still open

With the summer's degeneration fault planted, the same run stopped at 0.30 ns, where the supply ramp ends, in the slave latch's clock transistor of one sampler, under gear with the half step too. Loading the five samplers' outputs with 10 fF each, as their selection muxes load them in the lane, did not carry the trapezoidal run past 0.52 ns either. The front-end runs stay fragile while every sampler's first decisions fall on an idle summer during power-up, so the model-row fault is listed as not judged.

