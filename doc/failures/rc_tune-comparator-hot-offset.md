# rc_tune comparator offset at the fast corner, hot

With 45 k rhigh loads in the first two comparator stages, the tuning bench at the fast corner and 100 C put two resistor cases on the wrong code. Levels 1% under the thresholds between 1000 and 1001 and between 1001 and 1010 both read as above them. A DC sweep of the held node against taps 0, 8 and 16 then showed a systematic offset of 3.7 mV at fast and 100 C, against under 0.6 mV at the other corners and temperatures.

rhigh is 25% low at its best-case corner and falls another 17% from 27 to 100 C, so the two resistor-loaded stages lost most of their gain and no longer divided down the last stage's offset. That offset comes from the last stage's output having to move from its balanced level to the first inverter's threshold.

The loads are now 60 k of rppd (0.5 by 116.5 um), which holds the stage gain within about 10% over corners and temperature. The offset is now under 0.4 mV at tt, slow and fast at 0 C and 27 C, under 0.4 mV at tt and slow at 100 C, and 0.95 mV at fast and 100 C.
