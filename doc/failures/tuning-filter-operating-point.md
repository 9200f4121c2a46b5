# Tuning bench filter run stops on a singular matrix

At the fast corner the tail filter's operating point for one resistor case (sheet resistance 1.13 times the corner's, 100 C) logged a singular matrix at an internal node of the rppd model before gmin stepping found the point. The shared ngspice runner rightly counts that line as a failed run, so the whole bench stopped.

The filter deck now gives a nodeset for the filter's common-mode node at 0.1 V under vcc, its working level. The same case then converges without the warning and gives the same step response.
