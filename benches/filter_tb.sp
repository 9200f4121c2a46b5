* tail filter step response at the bank codes 0000, 1000 and 1111

* The summer and the bias cell are loads here. A configuration that lists them, as the lane's does,
* simulates its own and drops these copies.
.include ../cells/summer.spice
.include ../cells/bias.spice

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccf vccf 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Ven en 0 {vdd_cmos}
Xbias iref en vbn vbnc vcc vdd 0 bias

* DECIDED DATA AT L1
* A single rising step. The dfb_mux's 200 ohm loads are the source impedance.
.param dhi={vdd} dlo={vdd-0.3}
Vdp dps 0 pwl(0 {dlo} 100p {dlo} 120p {dhi})
Vdn dns 0 pwl(0 {dhi} 100p {dhi} 120p {dlo})
Rdp dps dp 200
Rdn dns dn 200

* THREE FILTERS AT CODES 1000, 0000 AND 1111
Vhi hi 0 {vdd_cmos}
X1 dp dn fpa fna 0 0 0 hi vbn vccf vdd 0 tail_filter
X2 dp dn fpb fnb 0 0 0 0 vbn vcc vdd 0 tail_filter
X3 dp dn fpc fnc hi hi hi hi vbn vcc vdd 0 tail_filter

* SUMMER TAP PAIRS AS THE LOADS, FULL TAIL CODE
* each summer output carries five sampler bases (75 fF) and the estimated wire to them (40 fF)
Vicm icm 0 {vdd-0.3}
Rinp icm inp 125
Rinn icm inn 125
Xsa inp inn fpa fna oap oan hi hi hi hi hi hi vbn vcc vdd 0 summer
Xsb inp inn fpb fnb obp obn hi hi hi hi hi hi vbn vcc vdd 0 summer
Xsc inp inn fpc fnc ocp ocn hi hi hi hi hi hi vbn vcc vdd 0 summer
Csap oap 0 115f
Csan oan 0 115f
Csbp obp 0 115f
Csbn obn 0 115f
Cscp ocp 0 115f
Cscn ocn 0 115f

* POWER-UP
* Two more filters at 0000 and 1111 on supplies that ramp from zero as in the lane, so each bank is
* unselected in turn. They stay unpowered in the step run. The plates must be under the 1.32 V lv
* limit from 8 ns on.
.param tramp = 0.3n
Vccup vccup 0 pwl(0 0 {tramp} {vdd})
Vddup vddup 0 pwl(0 0 {tramp} {vdd_cmos})
Irefup 0 irefup 100u
Xbiasup irefup vddup vbnup vbncup vccup vddup 0 bias
Vdpup dpsup 0 pwl(0 0 {tramp} {dlo})
Vdnup dnsup 0 pwl(0 0 {tramp} {dhi})
Rdpup dpsup dpup 200
Rdnup dnsup dnup 200
X4 dpup dnup fpd fnd 0 0 0 0 vbnup vccup vddup 0 tail_filter
X5 dpup dnup fpe fne vddup vddup vddup vddup vbnup vccup vddup 0 tail_filter
Vicmup icmup 0 pwl(0 0 {tramp} {vdd-0.3})
Rinpup icmup inpup 125
Rinnup icmup innup 125
Xsd inpup innup fpd fnd odp odn vddup vddup vddup vddup vddup vddup vbnup vccup vddup 0 summer
Xse inpup innup fpe fne oep oen vddup vddup vddup vddup vddup vddup vbnup vccup vddup 0 summer
Csdp odp 0 115f
Csdn odn 0 115f
Csep oep 0 115f
Csen oen 0 115f

.control
* time constant from the 20% and 80% crossings, which leaves out the buffer's delay
tran 1p 4.2n
let ln4 = log(4)
let i_filter_ma = 0
meas tran ivcc avg i(Vccf) from=3n to=4n
let i_filter_ma = -ivcc*1e3
let vcm = v(vccf) - (v(fpa)+v(fna))/2
meas tran cm_drop find vcm at=4n
let out_cm_drop_mv = cm_drop*1e3

let vfa = v(fpa)-v(fna)
meas tran a0 find vfa at=90p
meas tran a1 find vfa at=4.1n
let xa20 = a0 + 0.2*(a1-a0)
let xa80 = a0 + 0.8*(a1-a0)
meas tran ta20 when vfa=xa20 rise=1
meas tran ta80 when vfa=xa80 rise=1
let tau_ps_1000 = (ta80-ta20)/ln4*1e12
let swing_mvppd = (a1-a0)*1e3

let vfb = v(fpb)-v(fnb)
meas tran b0 find vfb at=90p
meas tran b1 find vfb at=4.1n
let xb20 = b0 + 0.2*(b1-b0)
let xb80 = b0 + 0.8*(b1-b0)
meas tran tb20 when vfb=xb20 rise=1
meas tran tb80 when vfb=xb80 rise=1
let tau_ps_0000 = (tb80-tb20)/ln4*1e12

let vfc = v(fpc)-v(fnc)
meas tran c0 find vfc at=90p
meas tran c1 find vfc at=4.1n
let xc20 = c0 + 0.2*(c1-c0)
let xc80 = c0 + 0.8*(c1-c0)
meas tran tc20 when vfc=xc20 rise=1
meas tran tc80 when vfc=xc80 rise=1
let tau_ps_1111 = (tc80-tc20)/ln4*1e12

print tau_ps_0000 tau_ps_1000 tau_ps_1111 swing_mvppd i_filter_ma out_cm_drop_mv

* power-up from uic with the step filters switched off
alter vcc dc=0
alter vccf dc=0
alter vdd dc=0
alter vhi dc=0
alter iref dc=0
tran 20p 16n uic
let plate_max_v = 0
foreach plate x4.blp0 x4.blp1 x4.blp2 x4.blp3 x4.bln0 x4.bln1 x4.bln2 x4.bln3 x5.bhp0 x5.bhp1 x5.bhp2 x5.bhp3 x5.bhn0 x5.bhn1 x5.bhn2 x5.bhn3
  let top = 99
  meas tran top max v($plate) from=8e-9 to=16e-9
  if top > plate_max_v
    let plate_max_v = top
  end
end
print plate_max_v
.endc
.end
