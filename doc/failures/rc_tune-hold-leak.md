# rc_tune held level leaks through the steering switch

In the first replica transient at tt the held node fell by 0.8 mV over the 136 ns tap sweep, about 6 mV/us. The leak was subthreshold current of the off steering switch between the held node and the follower's drain, an lv nmos of 0.13 um length with about 0.4 V across it. The search reads the last tap some 40 ns after the end of integration, and the sweep in the tuning bench 136 ns after it, so the sweep would have seen a held level up to 0.2% of full scale lower than the search.

Both steering switches are now 0.5 um long. They carry the replica current as cascodes, so their on-resistance does not enter the measurement.
