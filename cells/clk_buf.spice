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

* DELAY STAGES
* Two stages of 500 ohm and 55 fF add about 25 ps, so the feedback mux switches after the
* selection latches' data has settled at its inputs. Both take L1 inputs, so their pairs'
* Vce stays under 1.6 V at 2.625 V.
XRdp vcc dp gnd rppd w=1u l=1.65u          $ 500 ohm at 0.6 mA gives 0.3 V
XRdn vcc dn gnd rppd w=1u l=1.65u
XCdp dp gnd cap_cmim w=6u l=6u
XCdn dn gnd cap_cmim w=6u l=6u
XQd1 dn ap ed gnd npn13G2 Nx=1
XQd2 dp an ed gnd npn13G2 Nx=1
XMd ed vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=6 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XRep vcc d2p gnd rppd w=1u l=1.65u
XRen vcc d2n gnd rppd w=1u l=1.65u
XCep d2p gnd cap_cmim w=6u l=6u
XCen d2n gnd cap_cmim w=6u l=6u
XQe1 d2n dp ee gnd npn13G2 Nx=1
XQe2 d2p dn ee gnd npn13G2 Nx=1
XMe ee vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=6 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* DELAYED FOLLOWERS
XQgp vcc d2p ckdp gnd npn13G2 Nx=1
XQgn vcc d2n ckdn gnd npn13G2 Nx=1
XMgp ckdp vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMgn ckdn vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=4 as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends clk_buf
