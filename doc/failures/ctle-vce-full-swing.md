# CTLE pair over 1.6 V Vce at the fast corner

With the pad common mode set at 0.75 vcc, a full 800 mVppd input at the pad took the CTLE pair to 1.67 V Vce at 2.625 V and 0 C, above the model's 1.6 V. The collector of the device whose base is low rises toward vcc while its emitter falls with the base.

The rx_pad divider now sets the input at about 0.79 vcc, which raises the emitters by about 0.1 V. The peak Vce is 1.53 V at fast and 1.51 V at slow, and the collector-base junction stays below 0.18 V forward at slow with the same input. Found with a transient of `ctle_tb` at full swing with `cal_zero` low.
