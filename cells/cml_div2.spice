.subckt cml_div2 ckp ckn qp qn lp ln rst vbnc vcc vdd gnd

* MASTER OPEN WHILE CKP LOW, SLAVE WHILE CKP HIGH
* the master takes the inverted slave output, so q toggles after every rising ckp
Xm ln lp ckn ckp mp mn vbnc vcc gnd cml_latch
Xs mp mn ckp ckn lp ln vbnc vcc gnd cml_latch

* RESET
* rst pulls 1.6 mA from mp and lp, which holds both latches at 0. The slave then agrees with the master
* whatever the clock does, so on release only the master moves and the first output edge is a rising ckp.
* Each pull is a 16-unit source on vbnc, so it tracks the load resistors over corners. Its switch sits under
* the hv source, which keeps the switch node below vbnc, so a small lv device at 1.2 V gate drive will do.
XMrm mp vbnc xm gnd sg13_hv_nmos w=5u l=0.5u m=16 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMsm xm rst gnd gnd sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u
XMrs lp vbnc xs gnd sg13_hv_nmos w=5u l=0.5u m=16 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMss xs rst gnd gnd sg13_lv_nmos w=10u l=0.13u as=2.9p ad=2.9p ps=20.58u pd=20.58u

* OUTPUTS
* lp/ln are the slave's own L1 nodes, for a CML to CMOS converter; qp/qn are one Vbe lower
XQfp vcc lp qp gnd npn13G2 Nx=1
XQfn vcc ln qn gnd npn13G2 Nx=1
XMfp qp vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMfn qn vbnc gnd gnd sg13_hv_nmos w=5u l=0.5u m=10 as=1.45p ad=1.45p ps=10.58u pd=10.58u
.ends cml_div2
