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
* Four units feed pd, which carries 28 pmos gates, so pd settles before the line and does not
* overdrive it. More units there load iref and slow its own recovery from a power-up. The
* line runs 24 units at 2.4 mA under the lane's 637 tail gates.
XMsd pd vrefg gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpd pd pd vcc vcc sg13_hv_pmos w=4u l=0.5u m=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpd2 vbn pd vcc vcc sg13_hv_pmos w=4u l=0.5u m=24 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMdd vbn vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=24 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CLOCK LINE START-UP
* Four unit tails sense the line against 5 k. Below about 0.85 V the sense node rises and a
* follower from vcc charges the line at several mA; at the working level four unit currents
* hold the sense node near 0.5 V, under the line, so the follower is off. 5 k against the
* follower's gate keeps the sense node itself fast.
* The data-path line has no follower. It handed over about 170 mV short of the level, so the
* line's own 24 units set the settling either way, and it drew 0.4 mA on and 0.5 mA in idle.
XMsnc snc vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRsnc vcc snc gnd rppd w=0.5u l=9.6u
XMsuc vcc snc vbnc gnd sg13_hv_nmos w=20u l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u

* IDLE CLAMP
* pulls every data-path tail gate to ground, so no idle tail conducts
XMclamp vbn en_b gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
.ends bias
