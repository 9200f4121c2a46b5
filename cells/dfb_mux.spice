.subckt dfb_mux ep en op on ckp ckn outp outn vbn vcc gnd

* LOADS
* 200 ohm at 1.5 mA gives the L1 swing into the filter buffer
XRp vcc outp gnd rppd w=2u l=1.28u
XRn vcc outn gnd rppd w=2u l=1.28u
Cwp outp gnd 6f   $ wire to the tail filter, about 40 um
Cwn outn gnd 6f

* EVEN PAIR
XQ1 outn ep ee gnd npn13G2 Nx=1
XQ2 outp en ee gnd npn13G2 Nx=1

* ODD PAIR
XQ3 outn op eo gnd npn13G2 Nx=1
XQ4 outp on eo gnd npn13G2 Nx=1

* SELECT PAIR
* ckp high passes the even decision
XQ5 ee ckp ec gnd npn13G2 Nx=1
XQ6 eo ckn ec gnd npn13G2 Nx=1

* TAIL
XMt ec vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=15 as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends dfb_mux
