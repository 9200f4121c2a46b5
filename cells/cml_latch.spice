.subckt cml_latch dp dn ckp ckn qp qn vbn vcc gnd units=10

* LOADS
* 0.3 V of L1 swing at units x 100 uA; rppd at w=1u is 70 ohm of heads plus 257 ohm/um
XRp vcc qp gnd rppd w=1u l={(3000/units-70.3)/256.8*1u}
XRn vcc qn gnd rppd w=1u l={(3000/units-70.3)/256.8*1u}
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
* ten units (1 mA) settle a hold within 1 UI at 16 GBd; stages at 4 Gb/s and below take four
XMt ec vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m={units} as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends cml_latch
