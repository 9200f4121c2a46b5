# rc_tune precharge incomplete after power-up

At the slow corner the held level rose from 0.440 at 0 C to 0.445 at 100 C, although the replica resistance rises with temperature and the level should have fallen by about 2%. The tail filter drifted the other way, so the tuned time constant at slow came out 3 to 5% longer than the level predicted.

The integrating node starts from 0 V after power-up, and a 2 um precharge pmos took it to only 1.130 V at 0 C and 1.124 V at 100 C in the four word clocks of reset, against a 1.14 V supply. The shortfall is read as integrated level (10 to 16 mV, 2 to 4% of the held level), and it grew with temperature.

The precharge pmos is now 4 um wide and the logic holds `rc_reset` for eight word clocks. The larger switch injects about 1 mV onto the node when it turns off, which the ladder's calibration at typical takes up. The `vref` section was set again for a held level of 0.4994 at typical passives and 27 C.
