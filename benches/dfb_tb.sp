* dfb_mux timing from the sampling edge to the tail filter input

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccm vccm 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Ven biason 0 {vdd_cmos}
Xbias iref biason vbn vbnc vcc vdd 0 bias

* SAMPLING CLOCK AT L2, 50 OHM, 20 PS EDGES
* ckp rises through its midpoint at 10 ps, the even sampling edge
.param ckhi={vdd-0.9} cklo={vdd-1.2}
Vckp ckps 0 pulse({cklo} {ckhi} 0 20p 20p 42.5p 125p)
Vckn ckns 0 pulse({ckhi} {cklo} 0 20p 20p 42.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* DELAYED CLOCK FOR THE MUX
.param tdck=20p   $ mux clock delay after the sampling clock
Vcdp ckdps 0 pulse({cklo} {ckhi} {tdck} 20p 20p 42.5p 125p)
Vcdn ckdns 0 pulse({ckhi} {cklo} {tdck} 20p 20p 42.5p 125p)
Rcdp ckdps ckdp 50
Rcdn ckdns ckdn 50

* DATA AT L1, 50 OHM, 8 GB/S A PHASE
* full-rate pattern 0110 1000 1110 0101 1001, even bits in the first, third, ... places
.param dhi={vdd} dlo={vdd-0.3}
Vdep dep 0 pwl(0p {dlo} 65p {dlo} 85p {dhi} 315p {dhi} 335p {dlo} 440p {dlo} 460p {dhi} 690p {dhi} 710p {dlo} 940p {dlo} 960p {dhi} 1065p {dhi} 1085p {dlo})
Vden den 0 pwl(0p {dhi} 65p {dhi} 85p {dlo} 315p {dlo} 335p {dhi} 440p {dhi} 460p {dlo} 690p {dlo} 710p {dhi} 940p {dhi} 960p {dlo} 1065p {dlo} 1085p {dhi})
Vdop dop 0 pwl(0p {dhi} 125p {dhi} 145p {dlo} 500p {dlo} 520p {dhi} 625p {dhi} 645p {dlo} 750p {dlo} 770p {dhi} 1000p {dhi} 1020p {dlo} 1125p {dlo} 1145p {dhi})
Vdon don 0 pwl(0p {dlo} 125p {dlo} 145p {dhi} 500p {dhi} 520p {dlo} 625p {dlo} 645p {dhi} 750p {dhi} 770p {dlo} 1000p {dlo} 1020p {dhi} 1125p {dhi} 1145p {dlo})
Rdep dep dei 50
Rden den dein 50
Rdop dop doi 50
Rdon don doin 50

* EVEN DECISION: SAMPLER ON THE RISING EDGE, THEN THE SELECTION LATCH OPEN WHILE CKP IS HIGH
Xem dei dein ckn ckp emp emn vbn vcc 0 cml_latch
Xes emp emn ckp ckn esp esn vbn vcc 0 cml_latch
Xel esp esn ckp ckn ep en vbn vcc 0 cml_latch

* ODD DECISION: SAMPLER ON THE FALLING EDGE, THEN THE SELECTION LATCH OPEN WHILE CKP IS LOW
Xom doi doin ckp ckn omp omn vbn vcc 0 cml_latch
Xos omp omn ckn ckp osp osn vbn vcc 0 cml_latch
Xol osp osn ckn ckp op on vbn vcc 0 cml_latch

* MUX INTO THE TAIL FILTER AND THE SUMMER TAP PAIR
Xmux ep en op on ckdp ckdn dp dn vbn vccm 0 dfb_mux
Vhi hi 0 {vdd_cmos}
Xfilt dp dn fp fn 0 0 0 hi vbn vcc vdd 0 tail_filter
Vicm icm 0 {vdd-0.3}
Rinp icm inp 125
Rinn icm inn 125
Xsum inp inn fp fn outp outn hi hi hi hi hi hi vbn vcc vdd 0 summer
* five sampler bases (75 fF) and the estimated wire to them (40 fF)
Csp outp 0 115f
Csn outn 0 115f

.control
tran 0.5p 1300p
let vout = v(dp)-v(dn)
meas tran x4 when vout=0 cross=1 from=260p
let td4 = x4*1e12 - 260
meas tran x5 when vout=0 cross=1 from=322.5p
let td5 = x5*1e12 - 322.5
meas tran x8 when vout=0 cross=1 from=510p
let td8 = x8*1e12 - 510
meas tran x11 when vout=0 cross=1 from=697.5p
let td11 = x11*1e12 - 697.5
meas tran x13 when vout=0 cross=1 from=822.5p
let td13 = x13*1e12 - 822.5
meas tran x14 when vout=0 cross=1 from=885p
let td14 = x14*1e12 - 885
meas tran x15 when vout=0 cross=1 from=947.5p
let td15 = x15*1e12 - 947.5
meas tran x17 when vout=0 cross=1 from=1072.5p
let td17 = x17*1e12 - 1072.5
meas tran x19 when vout=0 cross=1 from=1197.5p
let td19 = x19*1e12 - 1197.5
compose delays values td4 td5 td8 td11 td13 td14 td15 td17 td19
let tap_delay_ps = vecmax(delays)
let tap_delay_min_ps = vecmin(delays)

* output crossings from 400 to 1250 ps against the 7 transitions of the pattern there
let inwin = (time gt 400p) * (time lt 1250p)
let high = vout gt 0
let npts = length(high)
let steps = abs(high[1,npts-1] - high[0,npts-2]) * inwin[1,npts-1]
let glitches = mean(steps)*(npts-1) - 7
meas tran vone find vout at=630p
meas tran vzero find vout at=817p
meas tran sw pp vout from=500p to=1300p
meas tran imux avg i(Vccm) from=500p to=1300p
let swing_mvppd = (vone-vzero)*1e3
let peak_mvppd = sw*1e3
let i_mux_ma = -imux*1e3
print tap_delay_ps tap_delay_min_ps glitches swing_mvppd peak_mvppd i_mux_ma
.endc
.end
