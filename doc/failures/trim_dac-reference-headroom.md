# trim_dac: full scale low from the reference mirror

With the pmos mirror drawn as one 40 um finger, the lv pmos needed 0.72 V of Vsg at 100 uA. That left the unit hv reference tail at vbn with 0.48 V across it, under the 0.5 V it needs, and the full scale in `dac_tb` came out 9% low at tt. The mirror is now 32 fingers of 5 um at l=0.6u, which needs about 0.5 V, and the full scale is 100.2 uA at tt. The longer channel also halved the error from the mirror's unequal drain voltages across corners.
