.subckt clk_buf inp inn ckp ckn ckdp ckdn vbnc vcc gnd

* TERMINATION
XRtp inp vtc gnd rppd w=8u l=1.27u         $ 50 ohm
XRtn inn vtc gnd rppd w=8u l=1.27u
XCtc vtc gnd cap_cmim w=20u l=20u          $ 0.6 pF, holds vtc against the common-mode edge current

* INPUT COMMON MODE
* The divider sets 0.76 vcc (vcc - 0.6 V at 2.5 V), so an AC-coupled clock also works.
* A DC-coupled source should sit at the same level.
XRcmt vcc vtc gnd rppd w=1u l=22.8u        $ 6 k
XRcmb vtc gnd gnd rppd w=1u l=72.8u        $ 19 k

* INPUT STAGE
XRap vcc ap gnd rppd w=2u l=0.88u          $ 150 ohm at 2 mA gives 0.3 V
XRan vcc an gnd rppd w=2u l=0.88u
XQa1 an inp ea gnd npn13G2 Nx=1
XQa2 ap inn ea gnd npn13G2 Nx=1
XMa ea vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* MAIN FOLLOWERS
* 2 mA each, so the falling edge slews about 14 bases and 60 fF of wire within 20 ps
XQfp vcc ap ckp gnd npn13G2 Nx=1
XQfn vcc an ckn gnd npn13G2 Nx=1
XMfp ckp vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMfn ckn vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=20 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* DELAY STAGE
XRdp vcc dp gnd rppd w=1u l=1.65u          $ 500 ohm at 0.6 mA gives 0.3 V
XRdn vcc dn gnd rppd w=1u l=1.65u
* 30 fF on each load sets the 20 ps added delay with the load resistor
XCdp dp gnd cap_cmim w=4.5u l=4.5u
XCdn dn gnd cap_cmim w=4.5u l=4.5u
XQd1 dn ckp ed gnd npn13G2 Nx=1
XQd2 dp ckn ed gnd npn13G2 Nx=1
XMd ed vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=6 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* DELAYED FOLLOWERS
XQgp vcc dp ckdp gnd npn13G2 Nx=1
XQgn vcc dn ckdn gnd npn13G2 Nx=1
XMgp ckdp vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMgn ckdn vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends clk_buf
