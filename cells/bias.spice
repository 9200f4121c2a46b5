.subckt bias iref bias_en vbn vbnc vcc vdd gnd

* REFERENCE
* the bench current sets one unit tail's gate voltage
XMref iref iref gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
Cref iref gnd 0.5p   $ filters the bench source

* CLOCK LINE, NEVER GATED
* five units at 0.5 mA give the line about 400 ohm, so it settles in ns under its tails
XMsc pc iref gnd gnd sg13_hv_nmos w=5u l=0.5u m=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpc pc pc vcc vcc sg13_hv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMpc2 vbnc pc vcc vcc sg13_hv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMdc vbnc vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* ENABLE
XMinvp en_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMinvn en_b bias_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMtgn iref bias_en vrefg gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtgp iref en_b vrefg vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMoff vrefg en_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DATA-PATH LINE, GATED
XMsd pd vrefg gnd gnd sg13_hv_nmos w=5u l=0.5u m=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpd pd pd vcc vcc sg13_hv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMpd2 vbn pd vcc vcc sg13_hv_pmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMdd vbn vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=5 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* IDLE CLAMP
* pulls every data-path tail gate to ground, so no idle tail conducts
XMclamp vbn en_b gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends bias
