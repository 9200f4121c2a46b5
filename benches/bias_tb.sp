* bias lines under a lane's worth of tails, with a wake from idle

Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Ven en 0 pwl(0 0 50n 0 50.1n {vdd_cmos})
Xbias iref en vbn vbnc vcc vdd 0 bias

* LOADS
* about 400 data-path units and 150 clock units hang on the lines
Vload ld 0 1.0
XMload ld vbn 0 0 sg13_hv_nmos w=5u l=0.5u m=400 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMloadc ld vbnc 0 0 sg13_hv_nmos w=5u l=0.5u m=150 as=1.45p ad=1.45p ps=10.58u pd=10.58u
Vt1 t1 0 0.8
XMunit t1 vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
Vt2 t2 0 0.8
XMunitc t2 vbnc 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

.control
tran 0.1n 150n
meas tran vbn_idle_v find v(vbn) at=45n
meas tran unit_idle find i(Vt1) at=45n
meas tran unit_on find i(Vt1) at=145n
meas tran unit_clk find i(Vt2) at=145n
meas tran ibias avg i(Vcc) from=140n to=145n
meas tran ibias_cmos avg i(Vdd) from=140n to=145n
let target = 0.99*unit_on
meas tran t99 when i(Vt1)=target fall=1 from=50n
let unit_ua = -unit_on*1e6
let unit_clk_ua = -unit_clk*1e6
let unit_idle_ua = -unit_idle*1e6
let wake_ns = (t99 - 50e-9)*1e9
let i_bias_ma = -ibias*1e3
print vbn_idle_v unit_ua unit_clk_ua unit_idle_ua wake_ns i_bias_ma
.endc
.end
