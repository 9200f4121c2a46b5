# Offset bench: seed 1 failed on a changed bias line

In the CI run of 2026-12-21 on ad8b54b, with the bias cell of `dac_settling`'s third attempt (a four-unit pmos reference, a 24-unit data-path line and no start-up follower), the offset bench failed on seed 1 at tt. The latch search of its first, ramped attempt moved `em`'s bench current by 1.06 uA on a 1.5 uA step, which the bench refuses. The retry from an operating point then gave a sweep in which one gain stage's output never crossed zero. The other 19 seeds ran.

Cause: not found in the time left. The bench had been brought up on the previous bias cell, on which all 20 seeds ran. Its step check and sweep span rest on how the bias lines settle during the first attempt's power-up, and the new line settles differently.

Fix: the bias cell is the one of attempts 1 and 2 again, and the next CI run passed on all 20 seeds. Any new bias line must pass the offset bench on 20 seeds and `sampler_tb` at the crossings before it is kept (`doc/attempts/dac_settling/attempt-3.md`).
