.subckt sel_mux ap an bp bn sp sn ckp ckn outp outn f0 f1 vbn vcc vdd gnd

* MUX LOADS
* 300 ohm at 1 mA gives L1 into the latch
XRp vcc mp gnd rppd w=1u l=0.9u
XRn vcc mn gnd rppd w=1u l=0.9u
Cwp mp gnd 4f   $ wire to the latch, about 25 um
Cwn mn gnd 4f

* DATA PAIRS AT L1
XQa1 mn ap ea gnd npn13G2 Nx=1
XQa2 mp an ea gnd npn13G2 Nx=1
XQb1 mn bp eb gnd npn13G2 Nx=1
XQb2 mp bn eb gnd npn13G2 Nx=1

* SELECT FOLLOWERS, L1 TO L2
XQfp vcc sp slp gnd npn13G2 Nx=1
XQfn vcc sn sln gnd npn13G2 Nx=1
XMfp slp vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=3 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMfn sln vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=3 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* SELECT PAIR
XQs1 ea slp es gnd npn13G2 Nx=1
XQs2 eb sln es gnd npn13G2 Nx=1
XMs es gs gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* FORCED TAILS
* one of these replaces the select pair's tail during calibration, so the forced
* side never has to win against the select line
XMfa ea ga gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMfb eb gb gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* FORCE DECODE
* f0 wins when both are set
XMi0p f0b f0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi0n f0b f0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi1p f1b f1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1n f1b f1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo1p o1 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2p run f1 o1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo1n run f0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo2n run f1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMirp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMirn runb run gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMb1p o2 f0 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb2p fb f1b o2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb1n fb f0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMb2n fb f1b gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMibp fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMibn fbb fb gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TAIL GATE SWITCHES
* transmission gates pass vbn (about 1 V), and an off gate line is held at gnd
XMsn vbn run gs gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsp vbn runb gs vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMsc gs runb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMan vbn f0 ga gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMap vbn f0b ga vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMac ga f0b gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbn vbn fb gb gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbp vbn fbb gb vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMbc gb fbb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* LATCH, OPEN WHILE CKP HIGH
Xl mp mn ckp ckn outp outn vbn vcc gnd cml_latch
.ends sel_mux
