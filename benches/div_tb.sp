* two cml_div2 in series, 8 to 4 to 2 GHz, with a reset pulse

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccb vccb 0 {vdd}
Vcc1 vcc1 0 {vdd}
Vcc2 vcc2 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias
* the operating point needs a start near the bias lines' level once latches hang on them
.nodeset v(iref)=1 v(vbn)=1 v(vbnc)=1

* 8 GHZ CLOCK THROUGH CLK_BUF
* 50 ohm a side, 600 mVppd at the pins, input rising crossings at 110 ps + k 125 ps
.param hi={0.76*vdd+0.3} lo={0.76*vdd-0.3}
Vsp sp 0 pulse({lo} {hi} 100p 20p 20p 42.5p 125p)
Vsn sn 0 pulse({hi} {lo} 100p 20p 20p 42.5p 125p)
Rsp sp inp 50
Rsn sn inn 50
Xbuf inp inn ck8p ck8n ckdp ckdn vbnc vccb 0 clk_buf
Cl8p ck8p 0 180f                           $ 12 other clock bases at 10 fF and 60 fF of wire
Cl8n ck8n 0 180f
Cldp ckdp 0 25f                            $ dfb_mux clock pair and wire
Cldn ckdn 0 25f

* RESET
* asserted at 0.2 ns, released near the falling ck8p edge at 1.06 ns, so the master starts with the next low phase
Vrst rsts 0 pwl(0 0 185p 0 215p {vdd_cmos} 1015p {vdd_cmos} 1045p 0)
Rrst rsts rst 200

* DIVIDERS
Xd1 ck8p ck8n ck4p ck4n l4p l4n rst vbnc vcc1 vdd 0 cml_div2
Xd2 ck4p ck4n ck2p ck2n l2p l2n rst vbnc vcc2 vdd 0 cml_div2

* 4 GHZ LOADS
* two demux12 at five clock pairs each, the second divider, and 40 fF of wire
Vdh dh 0 {vdd}
Vdl dl 0 {vdd-0.3}
Xa1 dh dl ck4p ck4n a1p a1n vbn vcc 0 cml_latch
Xa2 dh dl ck4n ck4p a2p a2n vbn vcc 0 cml_latch
Xa3 dh dl ck4p ck4n a3p a3n vbn vcc 0 cml_latch
Xa4 dh dl ck4n ck4p a4p a4n vbn vcc 0 cml_latch
Xa5 dh dl ck4p ck4n a5p a5n vbn vcc 0 cml_latch
Xa6 dh dl ck4n ck4p a6p a6n vbn vcc 0 cml_latch
Xa7 dh dl ck4p ck4n a7p a7n vbn vcc 0 cml_latch
Xa8 dh dl ck4n ck4p a8p a8n vbn vcc 0 cml_latch
Xa9 dh dl ck4p ck4n a9p a9n vbn vcc 0 cml_latch
Xa10 dh dl ck4n ck4p a10p a10n vbn vcc 0 cml_latch
Cw4p ck4p 0 40f
Cw4n ck4n 0 40f

* 2 GHZ LOADS
* four demux12 (20 clock pairs), the subsample flip-flop (2) and the cml2cmos clock converter (1), 80 fF of wire
Xb1 dh dl ck2p ck2n b1p b1n vbn vcc 0 cml_latch
Xb2 dh dl ck2n ck2p b2p b2n vbn vcc 0 cml_latch
Xb3 dh dl ck2p ck2n b3p b3n vbn vcc 0 cml_latch
Xb4 dh dl ck2n ck2p b4p b4n vbn vcc 0 cml_latch
Xb5 dh dl ck2p ck2n b5p b5n vbn vcc 0 cml_latch
Xb6 dh dl ck2n ck2p b6p b6n vbn vcc 0 cml_latch
Xb7 dh dl ck2p ck2n b7p b7n vbn vcc 0 cml_latch
Xb8 dh dl ck2n ck2p b8p b8n vbn vcc 0 cml_latch
Xb9 dh dl ck2p ck2n b9p b9n vbn vcc 0 cml_latch
Xb10 dh dl ck2n ck2p b10p b10n vbn vcc 0 cml_latch
Xb11 dh dl ck2p ck2n b11p b11n vbn vcc 0 cml_latch
Xb12 dh dl ck2n ck2p b12p b12n vbn vcc 0 cml_latch
Xb13 dh dl ck2p ck2n b13p b13n vbn vcc 0 cml_latch
Xb14 dh dl ck2n ck2p b14p b14n vbn vcc 0 cml_latch
Xb15 dh dl ck2p ck2n b15p b15n vbn vcc 0 cml_latch
Xb16 dh dl ck2n ck2p b16p b16n vbn vcc 0 cml_latch
Xb17 dh dl ck2p ck2n b17p b17n vbn vcc 0 cml_latch
Xb18 dh dl ck2n ck2p b18p b18n vbn vcc 0 cml_latch
Xb19 dh dl ck2p ck2n b19p b19n vbn vcc 0 cml_latch
Xb20 dh dl ck2n ck2p b20p b20n vbn vcc 0 cml_latch
Xb21 dh dl ck2p ck2n b21p b21n vbn vcc 0 cml_latch
Xb22 dh dl ck2n ck2p b22p b22n vbn vcc 0 cml_latch
Xb23 dh dl ck2p ck2n b23p b23n vbn vcc 0 cml_latch
Cw2p ck2p 0 80f
Cw2n ck2n 0 80f

.control
tran 0.5p 4n
let v8 = v(ck8p) - v(ck8n)
let v4 = v(ck4p) - v(ck4n)
let v2 = v(ck2p) - v(ck2n)

* held low in reset
meas tran v4rst find v4 at=1n
meas tran v2rst find v2 at=1n

* release and first edges
meas tran trel when v(rst)=0.6 fall=1
meas tran t8 when v8=0 rise=1 from=$&trel
meas tran t4 when v4=0 rise=1 from=$&trel
meas tran t2 when v2=0 rise=1 from=$&trel

* division, over the last 2 ns
meas tran p8a when v8=0 rise=1 from=2n
meas tran p8b when v8=0 rise=9 from=2n
meas tran p4a when v4=0 rise=1 from=2n
meas tran p4b when v4=0 rise=5 from=2n
meas tran p2a when v2=0 rise=1 from=2n
meas tran p2b when v2=0 rise=3 from=2n
meas tran f4 when v4=0 fall=1 from=$&p4a
meas tran f2 when v2=0 fall=1 from=$&p2a
meas tran t2lo when v2=-0.18 rise=1 from=$&f2
meas tran t2hi when v2=0.18 rise=1 from=$&t2lo

* swings and currents
meas tran hi4 max v(ck4p) from=2n to=4n
meas tran lo4 min v(ck4p) from=2n to=4n
meas tran hi2 max v(ck2p) from=2n to=4n
meas tran lo2 min v(ck2p) from=2n to=4n
meas tran vsup avg v(vcc) from=2n to=4n
meas tran idiv1 avg i(Vcc1) from=2n to=4n
meas tran idiv2 avg i(Vcc2) from=2n to=4n
meas tran ibuf avg i(Vccb) from=2n to=4n

let per8 = (p8b - p8a)/8
let per4 = (p4b - p4a)/4
let per2 = (p2b - p2a)/2
let ratio4 = per4/per8
let ratio2 = per2/per4
let swing4_mv = (hi4 - lo4)*1e3
let swing2_mv = (hi2 - lo2)*1e3
let duty4_pct = 100*(f4 - p4a)/per4
let duty2_pct = 100*(f2 - p2a)/per2
let rise2_ps = (t2hi - t2lo)*1e12
let ck_to_q4_ps = (t4 - t8)*1e12
let ck_to_q2_ps = (t2 - t4)*1e12
let rst_to_q4_ps = (t4 - trel)*1e12
let rst_to_q2_ps = (t2 - trel)*1e12

* first 4 GHz edge from the first rising 8 GHz edge after release, the 2 GHz edge from that 4 GHz edge
let ok_div = (abs(ratio4 - 2) lt 0.01) and (abs(ratio2 - 2) lt 0.01)
let ok_rst = (v4rst lt -0.15) and (v2rst lt -0.15)
let ok_first = (ck_to_q4_ps gt 0) and (ck_to_q4_ps lt 0.5*per8*1e12) and (ck_to_q2_ps gt 0) and (ck_to_q2_ps lt 0.5*per4*1e12)
let div_ok = ok_div and ok_rst and ok_first
let i_div1_ma = -idiv1*1e3
let i_div2_ma = -idiv2*1e3
let i_buf_ma = -ibuf*1e3
let p_div_mw = (i_div1_ma + i_div2_ma)*vsup
print swing4_mv swing2_mv duty4_pct duty2_pct rise2_ps div_ok ok_div ok_rst ok_first rst_to_q4_ps rst_to_q2_ps ck_to_q4_ps ck_to_q2_ps i_div1_ma i_div2_ma i_buf_ma p_div_mw
.endc
.end
