* clk_buf at 8 GHz under the lane's clock loads

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias
* the operating point needs a start near the bias lines' level once latches hang on them
.nodeset v(iref)=1 v(vbn)=1 v(vbnc)=1

* CLOCK SOURCE
* 50 ohm a side, 1.2 Vppd open circuit, so the terminated pins see 600 mVppd.
* DC coupled at the termination's own common mode, 0.76 vdd.
.param cm={0.76*vdd} hi={0.76*vdd+0.3} lo={0.76*vdd-0.3}
Vsp sp 0 pulse({lo} {hi} 100p 20p 20p 42.5p 125p)
Vsn sn 0 pulse({hi} {lo} 100p 20p 20p 42.5p 125p)
Rsp sp inp 50
Rsn sn inn 50

Xbuf inp inn ckp ckn ckdp ckdn vbnc vccb 0 clk_buf

* MAIN CLOCK LOADS
* one clock pair each: ten sampler latches, two sel_mux latches, the retiming latch and the first divider's two
* latches are 15 pairs, of which 14 are placed here and the delay stage inside clk_buf is the 15th base
Vdh dh 0 {vdd}
Vdl dl 0 {vdd-0.3}
Xl1 dh dl ckp ckn q1p q1n vbn vcc 0 cml_latch
Xl2 dh dl ckn ckp q2p q2n vbn vcc 0 cml_latch
Xl3 dh dl ckp ckn q3p q3n vbn vcc 0 cml_latch
Xl4 dh dl ckn ckp q4p q4n vbn vcc 0 cml_latch
Xl5 dh dl ckp ckn q5p q5n vbn vcc 0 cml_latch
Xl6 dh dl ckn ckp q6p q6n vbn vcc 0 cml_latch
Xl7 dh dl ckp ckn q7p q7n vbn vcc 0 cml_latch
Xl8 dh dl ckn ckp q8p q8n vbn vcc 0 cml_latch
Xl9 dh dl ckp ckn q9p q9n vbn vcc 0 cml_latch
Xl10 dh dl ckn ckp q10p q10n vbn vcc 0 cml_latch
Xl11 dh dl ckp ckn q11p q11n vbn vcc 0 cml_latch
Xl12 dh dl ckn ckp q12p q12n vbn vcc 0 cml_latch
Xl13 dh dl ckp ckn q13p q13n vbnc vcc 0 cml_latch
Xl14 dh dl ckn ckp q14p q14n vbnc vcc 0 cml_latch
Cwp ckp 0 60f                              $ clock spine to five samplers, two muxes and the divider
Cwn ckn 0 60f

* DELAYED CLOCK LOAD
* the dfb_mux clock pair and about 100 um of wire
Xld dh dl ckdp ckdn qdp qdn vbn vcc 0 cml_latch
Cwdp ckdp 0 15f
Cwdn ckdn 0 15f

.control
tran 0.5p 3n
let vin = v(inp) - v(inn)
let vck = v(ckp) - v(ckn)
let vckd = v(ckdp) - v(ckdn)

* levels and swing
meas tran ckhi max v(ckp) from=2n to=3n
meas tran cklo min v(ckp) from=2n to=3n
meas tran ckdhi max v(ckdp) from=2n to=3n
meas tran ckdlo min v(ckdp) from=2n to=3n
meas tran vckmax max vck from=2n to=3n
meas tran vckmin min vck from=2n to=3n

* duty cycle
meas tran tr1 when vck=0 rise=1 from=2n
meas tran tf1 when vck=0 fall=1 from=$&tr1
meas tran tr2 when vck=0 rise=1 from=$&tf1

* rise time 20-80% of the differential clock
let v20 = vckmin + 0.2*(vckmax - vckmin)
let v80 = vckmin + 0.8*(vckmax - vckmin)
meas tran t20 when vck=v20 rise=1 from=2n
meas tran t80 when vck=v80 rise=1 from=$&t20

* delays from the input crossing
meas tran tin when vin=0 rise=1 from=2n
meas tran tout when vck=0 rise=1 from=$&tin
meas tran toutd when vckd=0 rise=1 from=$&tin

* currents
meas tran ibuf avg i(Vccb) from=2n to=3n
meas tran vsup avg v(vcc) from=2n to=3n

let swing_mv = (ckhi - cklo)*1e3
let swing_d_mv = (ckdhi - ckdlo)*1e3
let high_below_vcc_mv = (vsup - ckhi)*1e3
let duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
let rise_ps = (t80 - t20)*1e12
let delay_ps = (tout - tin)*1e12
let delayd_ps = (toutd - tin)*1e12
meas tran td20 when vckd=v20 rise=1 from=2n
meas tran td80 when vckd=v80 rise=1 from=$&td20
let rised_ps = (td80 - td20)*1e12
let delay_extra_ps = (toutd - tout)*1e12
let i_buf_ma = -ibuf*1e3
let p_buf_mw = i_buf_ma*vsup
print swing_mv swing_d_mv high_below_vcc_mv duty_pct rise_ps rised_ps delay_ps delayd_ps delay_extra_ps i_buf_ma p_buf_mw
.endc
.end
