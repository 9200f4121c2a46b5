.subckt bias iref bias_en vbn vbnc vcc vdd gnd

* REFERENCE
* the bench current sets one unit tail's gate voltage
XMref iref iref gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CLOCK LINE, NEVER GATED
* One unit copies the reference and the pmos mirror multiplies it by ten, so the reference node
* carries three unit gates and settles within a nanosecond of power-up. Ten units at 1 mA hold
* the line at about 200 ohm under some 150 clock-path tail units.
XMsc pc iref gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpc pc pc vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpc2 vbnc pc vcc vcc sg13_hv_pmos w=4u l=0.5u m=10 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdc vbnc vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* ENABLE
XMinvp en_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMinvn en_b bias_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMtgn iref bias_en vrefg gnd sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMtgp iref en_b vrefg vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMoff vrefg en_b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DATA-PATH LINE, GATED
* twenty units at 2 mA, so the line settles in about 0.5 ns under its 6 pF of tail gates
XMsd pd vrefg gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpd pd pd vcc vcc sg13_hv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpd2 vbn pd vcc vcc sg13_hv_pmos w=4u l=0.5u m=20 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdd vbn vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* START-UP
* Four unit tails sense each line against 5 k. Below about 0.85 V the sense node rises and a
* follower from vcc charges the line at several mA; at the working level four unit currents
* hold the sense node near 0.5 V, under the line, so the follower is off. 5 k against the
* follower's gate keeps the sense node itself fast. In idle the gated line's sense node is
* held low, so the follower never fights the clamp.
XMsnc snc vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRsnc vcc snc gnd rppd w=0.5u l=9.6u
XMsuc vcc snc vbnc gnd sg13_hv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMsnd snd vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRsnd vcc snd gnd rppd w=0.5u l=9.6u
XMsud vcc snd vbn gnd sg13_hv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMsuoff snd en_b gnd gnd sg13_hv_nmos w=10u l=0.5u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* IDLE CLAMP
* pulls every data-path tail gate to ground, so no idle tail conducts
XMclamp vbn en_b gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends bias
