# Tuned tail time constant drifts twice its budget with temperature

The tuning bench freezes the code found at one temperature and measures the tail filter at 0 and 100 C. The filter's time constant at a fixed code moved by 3.7% at tt (code 1000, 248.3 to 257.5 ps), 3.3% at slow (code 0100, 245.9 to 254.0 ps) and 4.4 to 5.0% at fast (codes 1010 and 1001). The error budget allows 1.9% for a frozen code, which is the rppd temperature coefficient alone.

The rest comes from the bank switches. The main switch's on-resistance is about 6% of the time constant at code 1000, and it rises by about 25% from 0 to 100 C (40.7 ohm at 27 C and 47.6 ohm at 100 C at tt). The replica carries a matched switch, so the code found at either temperature is right for that temperature. The drift after the code is frozen cannot be tuned out.

With the resistor 0.3% inside the largest code step, where quantization alone leaves about 5.5%, the drift takes the worst tuned error to +8.0% at tt, -9.5% at slow and +12.6% at fast. The 12% row is missed at fast and the 8% stretch at every corner. We have not changed the filter. Switches twice as wide would halve their share and take about 1% off the drift, at the cost of twice the off-state capacitance on the unselected bank, which the filter's fixed-capacitance allowance (`cpar`) and its nominal time constant would have to be set again for.

The switches are now twice as wide, with the fixed allowance and the replica set again (see the note on replica tracking). The drift at a fixed code fell to 2.7% at slow, 3.2% at tt and 4.3% at fast, and the worst tuned error to +8.38% (slow), within the 12% row at every corner.
