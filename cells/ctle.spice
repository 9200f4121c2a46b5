.subckt ctle inp inn outp outn cal_zero vbn vcc vdd gnd

* LOADS
Xloadp vcc outp gnd rppd w=4u l=1.65u      $ 125 ohm, 0.25 V drop at 2 mA keeps the summer input near vcc
Xloadn vcc outn gnd rppd w=4u l=1.65u

* SIGNAL PAIR
Xq1 outn inp e1 gnd npn13G2 Nx=1             $ 2 mA, near peak fT for Nx=1
Xq2 outp inn e2 gnd npn13G2 Nx=1

* NEUTRALIZATION
* Cross-coupled collector-base junctions cancel the pair's Cbc, which otherwise
* carries the input edges to the output while the pair is off for calibration.
Xqn1 outp inp inp gnd npn13G2 Nx=1          $ emitter on base, junction only
Xqn2 outn inn inn gnd npn13G2 Nx=1

* DEGENERATION
Xre e1 e2 gnd rppd w=2u l=2.4u             $ 345 ohm, low-frequency gain near 0.6
* The boost is kept high and the tail tap takes only the slow part of the tail. With 120 or 75 fF the
* tap works harder but h0 falls faster than the pre-cursor, which no tap cancels, so the eye shrinks.
Xce e1 e2 cap_cmim w=11.5u l=11.5u         $ 200 fF, 7 to 8 dB of boost at 8 GHz

* TAILS
Xmtail1 e1 vbt gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u   $ 2 mA
Xmtail2 e2 vbt gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CALIBRATION SOURCES
* Equal currents into both loads while the signal pair is off, so the input cannot reach the output.
Xmcalp outp vbc gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u   $ matches the tail, so the output common mode holds within 20 mV
Xmcaln outn vbc gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CAL_ZERO INVERTER
Xminvp calb cal_zero vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xminvn calb cal_zero gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* TAIL GATE LINE
Xmtgnt vbn calb vbt gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmtgpt vbn cal_zero vbt vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmofft vbt cal_zero gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* CALIBRATION GATE LINE
Xmtgnc vbn cal_zero vbc gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmtgpc vbn calb vbc vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmoffc vbc calb gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

.ends ctle
