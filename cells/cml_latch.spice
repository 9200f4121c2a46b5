.subckt cml_latch dp dn ckp ckn qp qn vbn vcc gnd

* LOADS
* 300 ohm at 1 mA gives the 0.3 V L1 swing
XRp vcc qp gnd rppd w=1u l=0.9u
XRn vcc qn gnd rppd w=1u l=0.9u
Cwp qp gnd 6f   $ wire to the next stage, about 40 um
Cwn qn gnd 6f

* TRACK PAIR
XQ1 qn dp et gnd npn13G2 Nx=1
XQ2 qp dn et gnd npn13G2 Nx=1

* HOLD PAIR
XQ3 qn qp eh gnd npn13G2 Nx=1
XQ4 qp qn eh gnd npn13G2 Nx=1

* CLOCK PAIR
* clock at L2, one Vbe under the data, so the upper pairs keep 0.7 V of Vce
XQ5 et ckp ec gnd npn13G2 Nx=1
XQ6 eh ckn ec gnd npn13G2 Nx=1

* TAIL
* ten unit tails make 1 mA, the least that settles a hold within 1 UI at 16 GBd
XMt ec vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends cml_latch
