# Lane transients stopping at the slow and fast corners

The first CI run stopped both corners in their pulse runs with "timestep too small". At the fast corner the front-end deck failed at 0.5 ps on the tail filter's input pair; at the slow corner the tap run failed at 0.52 ns on a sampler's slave clock pair.

Cause: the front-end deck held the bench's decided-data source at its full level from t = 0 while the supplies rose from zero, so the filter's input pair started with its base 2.3 V over its collector. The slow-corner stop is the trapezoidal rule ringing on a latch's clock pair while the bias lines are still settling; the same deck runs with gear.

Fix: the decided-data source rises with the supplies, and a transient whose step collapses is run once more with gear (the deck that ran is kept in the run folder). Both failing decks then ran past the point where they had stopped.
