# rc_tune calibration on the first sized comparator failed the flag cases

`kref` and the gate capacitor `XCf` were first calibrated on the comparator and amplifier of the first mismatch sizing (commit `67de8c8`). The tuning bench then failed its flag cases at tt and slow (`signoff sim signoff/lane.toml tuning --corner C --at temp=T`, 2026-12-21). The case aimed at a level of 0.97 held 0.905 to 0.936 and did not raise the high flag.

Replica runs at tt with that amplifier and the earlier comparator, and the other way round, put the shortfall on the comparator. A level near the flag lay 0.2% off the line through the levels at 1.0 and 0.8 of the resistor with the earlier comparator, and 3.9% short of it with the new one. The bench places its step cases from that line, so they also landed up to 0.7% of level away from their aim. The first pair's device on `p` loaded it by a share that changed along the held range.

The comparator was then sized again with that device kept out of triode (commit `f33f3cc`), and `kref` was set again on it. `XCf` still matched the cap corners within 0.05%. The flag cases now pass at every corner and temperature.
