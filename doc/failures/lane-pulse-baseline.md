# Pulse response on a moving baseline

The first pulse run sent one 1 in a run of 0s, and the summer output crept from 0 to -150 mV over 4 ns, so the fit took the creep for the pulse.

Cause: the transmitter started at its low level, and the channel's dielectric tail and the CTLE's low-frequency shelf take nanoseconds to settle after that step.

Fix: the transmitter idles at zero differential and sends one bit out of idle, so the baseline stays within 0.5 mV and each cursor is one symbol's response.
