* cml_latch as a master-slave flip-flop at 8 GHz

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Iref 0 vbn 100u
XMref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CLOCK AT L2, 50 OHM, 20 PS EDGES
.param ckhi={vdd-0.9} cklo={vdd-1.2}
Vckp ckps 0 pulse({cklo} {ckhi} 0 20p 20p 42.5p 125p)
Vckn ckns 0 pulse({ckhi} {cklo} 0 20p 20p 42.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DATA AT L1, 8 GB/S 0110 1011
.param dhi={vdd} dlo={vdd-0.3}
Vdp dps 0 pwl(0 {dlo} 200p {dlo} 220p {dhi} 325p {dhi} 345p {dlo} 450p {dlo} 470p {dhi} 575p {dhi} 595p {dlo} 700p {dlo} 720p {dhi})
Vdn dns 0 pwl(0 {dhi} 200p {dhi} 220p {dlo} 325p {dlo} 345p {dhi} 450p {dhi} 470p {dlo} 575p {dlo} 595p {dhi} 700p {dhi} 720p {dlo})
Rdp dps dp 50
Rdn dns dn 50

* MASTER OPEN WHILE CK LOW, SLAVE WHILE CK HIGH
Xm dp dn ckn ckp mp mn vbn vcc 0 cml_latch
Xs mp mn ckp ckn qp qn vbn vcc 0 cml_latch
Xl qp qn ckn ckp lp ln vbn vcc 0 cml_latch

.control
tran 0.5p 1n
let vq = v(qp) - v(qn)
let vck = v(ckp) - v(ckn)
meas tran ivcc avg i(Vcc) from=0.5n to=1n
meas tran swing pp vq from=0.5n to=1n
meas tran tck when vck=0 rise=3
meas tran tq when vq=0 cross=1 from=0.25n
let ivcc_ma = -ivcc*1e3
let swing_mv = swing*1e3
let clk_to_q_ps = (tq - tck)*1e12
print ivcc_ma swing_mv clk_to_q_ps
.endc
.end
