.subckt summer inp inn fp fn outp outn tail0 tail1 tail2 tail3 tail4 tail5 vbn vcc vdd gnd

* LOADS
* 125 ohm keeps the output common mode within 0.3 V of vcc at the full tap current
* The wire to the five samplers, about 200 um and 40 fF a side, is not part of this cell: the deck that
* places the samplers carries it as an estimate.
XRp vcc outp gnd rppd w=4u l=1.67u
XRn vcc outn gnd rppd w=4u l=1.67u

* MAIN PAIR
XQ1 outn inp e1 gnd npn13G2 Nx=1
XQ2 outp inn e2 gnd npn13G2 Nx=1
XRe e1 e2 gnd rppd w=2u l=1.28u   $ 200 ohm, gain near 0.85 and linear over 500 mVppd in
XMt1 e1 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=15 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMt2 e2 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=15 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* TAP SLICES
* The tap cancels what the CTLE leaves of the channel's tail, a few mV from h3 on that decays over
* about 20 UI; about 39 mV of eye at tt comes from it.
* One degenerated pair a code bit, with RE scaled inversely to the slice current, so every
* slice is linear over the same fp-fn range and the tap gain is proportional to the code.
* fp drives the outp side, so past ones subtract from outp-outn.
XQa0 outp fp a0 gnd npn13G2 Nx=1
XQb0 outn fn b0 gnd npn13G2 Nx=1
XRa0 a0 t0 gnd rppd w=1u l=38.6u   $ 10 k, 25 uA
XRb0 b0 t0 gnd rppd w=1u l=38.6u
XMs0 t0 g0 gnd gnd sg13_hv_nmos w=1.25u l=0.5u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u

XQa1 outp fp a1 gnd npn13G2 Nx=1
XQb1 outn fn b1 gnd npn13G2 Nx=1
XRa1 a1 t1 gnd rppd w=1u l=19.2u   $ 5 k, 50 uA
XRb1 b1 t1 gnd rppd w=1u l=19.2u
XMs1 t1 g1 gnd gnd sg13_hv_nmos w=2.5u l=0.5u as=0.725p ad=0.725p ps=5.58u pd=5.58u

XQa2 outp fp a2 gnd npn13G2 Nx=1
XQb2 outn fn b2 gnd npn13G2 Nx=1
XRa2 a2 t2 gnd rppd w=1u l=9.46u   $ 2.5 k, 100 uA
XRb2 b2 t2 gnd rppd w=1u l=9.46u
XMs2 t2 g2 gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

XQa3 outp fp a3 gnd npn13G2 Nx=1
XQb3 outn fn b3 gnd npn13G2 Nx=1
XRa3 a3 t3 gnd rppd w=1u l=4.59u   $ 1.25 k, 200 uA
XRb3 b3 t3 gnd rppd w=1u l=4.59u
XMs3 t3 g3 gnd gnd sg13_hv_nmos w=5u l=0.5u m=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u

XQa4 outp fp a4 gnd npn13G2 Nx=1
XQb4 outn fn b4 gnd npn13G2 Nx=1
XRa4 a4 t4 gnd rppd w=1u l=2.16u   $ 625 ohm, 400 uA
XRb4 b4 t4 gnd rppd w=1u l=2.16u
XMs4 t4 g4 gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u

XQa5 outp fp a5 gnd npn13G2 Nx=1
XQb5 outn fn b5 gnd npn13G2 Nx=1
XRa5 a5 t5 gnd rppd w=2u l=2.16u   $ 312 ohm, 800 uA
XRb5 b5 t5 gnd rppd w=2u l=2.16u
XMs5 t5 g5 gnd gnd sg13_hv_nmos w=5u l=0.5u m=8 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* TAIL GATE SWITCHES
* Each gate line passes vbn while its bit is high and is pulled to gnd otherwise.
XMi0p tb0 tail0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi0n tb0 tail0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg0n vbn tail0 g0 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg0p vbn tb0 g0 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo0 g0 tb0 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMi1p tb1 tail1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1n tb1 tail1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg1n vbn tail1 g1 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg1p vbn tb1 g1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo1 g1 tb1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMi2p tb2 tail2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi2n tb2 tail2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg2n vbn tail2 g2 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg2p vbn tb2 g2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2 g2 tb2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMi3p tb3 tail3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi3n tb3 tail3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg3n vbn tail3 g3 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg3p vbn tb3 g3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo3 g3 tb3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMi4p tb4 tail4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi4n tb4 tail4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg4n vbn tail4 g4 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg4p vbn tb4 g4 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo4 g4 tb4 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XMi5p tb5 tail5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi5n tb5 tail5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMg5n vbn tail5 g5 gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMg5p vbn tb5 g5 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo5 g5 tb5 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends summer
