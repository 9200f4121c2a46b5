* sampler thresholds and DAC threshold gains from DC sweeps, then decision memory, clock to Q and current from the lane's start

* SUPPLIES AND BIAS
* The decision-memory partner's input is held to one side for the sweeps and the operating point,
* whose first points did not converge at the slow corner with its latches undecided.
* The sweeps and the operating point run with the supplies up (on = 1). The transients then
* start as the lane does: supplies from zero in 0.3 ns, bias lines at their operating
* point by .ic, everything else at zero, so no transient needs an operating point.
.param on=1 l_iref=0 l_vbn=0 l_vbnc=0 l_pc=0 l_pd=0 l_vrefg=0 l_en_b=0
Vcc vcc 0 pwl(0 {vdd*on} 0.3n {vdd})
Vccb vccb 0 pwl(0 {vdd*on} 0.3n {vdd})
Vdd vdd 0 pwl(0 {vdd_cmos*on} 0.3n {vdd_cmos})
Iref 0 iref 100u
Vbias_en bias_en 0 {vdd_cmos}
Xbias iref bias_en vbn vbnc vcc vdd 0 bias
.ic v(iref)={l_iref} v(vbn)={l_vbn} v(vbnc)={l_vbnc} v(xbias.pc)={l_pc} v(xbias.pd)={l_pd}
.ic v(xbias.vrefg)={l_vrefg} v(xbias.en_b)={l_en_b}

* CLOCK AT L2, 50 OHM, 20 PS EDGES
* held with ckp low for the sweeps, rising crossings at 10p + n 125p in the transients
Vckcm ckcm 0 pwl(0 {(vdd-1.05)*on} 0.3n {vdd-1.05})
Vckp ckps ckcm pulse(-0.15 0.15 0 20p 20p 42.5p 125p)
Vckn ckns ckcm pulse(0.15 -0.15 0 20p 20p 42.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* INPUTS FROM THE SUMMER, COMMON MODE VCC - 0.4 V, 50 OHM EACH SIDE
* Each floating source splits equally across its two resistors. The sweeps step vx; in the
* transients every input sits at the test level x, but for a 20 mV step on x that sets the
* decision at 2.635n (high on input a, low on input b). The decision at 2.76n is read, so
* the pair bounds the decision memory.
.param xa=0 xb=0 pre=0.02 t0=2.5n
Vcm cm 0 pwl(0 {(vdd-0.4)*on} 0.3n {vdd-0.4})
Rap cm ap 50
Ran cm an 50
Rbp cm bp 50
Rbn cm bn 50
Vx ap an pwl(0 {xa} {t0+30p} {xa} {t0+50p} {xa+pre} {t0+140p} {xa+pre} {t0+160p} {xa})
Vxb bp bn pwl(0 {xb} {t0+30p} {xb} {t0+50p} {xb-pre} {t0+140p} {xb-pre} {t0+160p} {xb})

* CODES
* the swept DAC of each sampler takes code 0, 32 or 63, the other one sits at 32
.param low=0 top=1
Vvlo vlo 0 {vdd_cmos*low}
Vvhi vhi 0 {vdd_cmos*top}
Vmid mid 0 {vdd_cmos}

* SAMPLERS, CONNECTED AS IN THE LANE
* 0 and 4: data sampler, trim swept, +h1 at 32
* 1: data sampler, h1 swept   2: error sampler, trim swept   3: error sampler, dlev swept
X0 ap an t0p t0n ckp ckn q0p q0n vbn vcc 0 sampler
Xt0 vlo vlo vlo vlo vlo vhi t0p t0n vbn vdd 0 trim_dac m=4
Xh0 0 0 0 0 0 mid t0p t0n vbn vdd 0 trim_dac m=4
X1 ap an t1p t1n ckp ckn q1p q1n vbn vcc 0 sampler
Xt1 0 0 0 0 0 mid t1p t1n vbn vdd 0 trim_dac m=4
Xh1 vlo vlo vlo vlo vlo vhi t1p t1n vbn vdd 0 trim_dac m=4
X2 ap an t2p t2n ckp ckn q2p q2n vbn vcc 0 error_sampler
Xt2 vlo vlo vlo vlo vlo vhi t2p t2n vbn vdd 0 trim_dac m=4
Xl2 0 0 0 0 0 mid t2p t2n vbn vdd 0 trim_dac m=8
X3 ap an t3p t3n ckp ckn q3p q3n vbn vcc 0 error_sampler
Xt3 0 0 0 0 0 mid t3p t3n vbn vdd 0 trim_dac m=4
Xl3 vlo vlo vlo vlo vlo vhi t3p t3n vbn vdd 0 trim_dac m=8
X4 bp bn t4p t4n ckp ckn q4p q4n vbn vccb 0 sampler
Xt4 vlo vlo vlo vlo vlo vhi t4p t4n vbn vdd 0 trim_dac m=4
Xh4 0 0 0 0 0 mid t4p t4n vbn vdd 0 trim_dac m=4

* OUTPUT LOADS, SEL_MUX DATA INPUT AND WIRE
Cl0p q0p 0 10f
Cl0n q0n 0 10f
Cl1p q1p 0 10f
Cl1n q1n 0 10f
Cl2p q2p 0 10f
Cl2n q2n 0 10f
Cl3p q3p 0 10f
Cl3n q3n 0 10f
Cl4p q4p 0 10f
Cl4n q4n 0 10f

.control
* Vectors that outlive a run are kept in the constant plot, and each value is carried out
* of its run's plot by a variable. A run that leaves no plot then leaves nothing to read,
* and the bench stops there instead of reading the run before.

* THRESHOLD SWEEPS AT CODES 0, 32 AND 63
* Each threshold is where the sampler's load difference crosses zero. The sweep at code 32
* runs downward, because at fast its operating point at -0.304 V did not converge with the
* x4 trims.
alterparam xb = -0.3
setplot const
let th0 = vector(3)
let th1 = vector(3)
let th2 = vector(3)
let th3 = vector(3)
let j = 0
while j < 3
  let lo = floor(j/2)
  let hi = ceil(j/2)
  alterparam low = $&lo
  alterparam top = $&hi
  reset
  if j = 1
    dc vx 0.304 -0.304 -0.004
  else
    dc vx -0.304 0.304 0.004
  end
  let d0 = v(t0p) - v(t0n)
  let d1 = v(t1p) - v(t1n)
  let d2 = v(t2p) - v(t2n)
  let d3 = v(t3p) - v(t3n)
  meas dc c0 when d0=0 cross=1
  meas dc c1 when d1=0 cross=1
  meas dc c2 when d2=0 cross=1
  meas dc c3 when d3=0 cross=1
  set c0v = "$&c0"
  set c1v = "$&c1"
  set c2v = "$&c2"
  set c3v = "$&c3"
  if j = 1
    meas dc ym50 find d0 at=-0.05
    meas dc yp50 find d0 at=0.05
    meas dc ym150 find d0 at=-0.15
    meas dc yp150 find d0 at=0.15
    meas dc ym300 find d0 at=-0.3
    meas dc yp300 find d0 at=0.3
    set y50v = "$&yp50 - $&ym50"
    set y150v = "$&yp150 - $&ym150"
    set y300v = "$&yp300 - $&ym300"
  end
  setplot const
  let th0[j] = $c0v
  let th1[j] = $c1v
  let th2[j] = $c2v
  let th3[j] = $c3v
  let j = j + 1
end
let gain_data_trim_mv = (th0[2] - th0[0])/63*1e3
let gain_data_h1_mv = (th1[2] - th1[0])/63*1e3
let gain_error_trim_mv = (th2[2] - th2[0])/63*1e3
let gain_error_dlev_mv = (th3[2] - th3[0])/63*1e3
let error_to_data_trim_pct = (gain_error_trim_mv/gain_data_trim_mv - 1)*100
let thresh_mv_c0 = th0[0]*1e3
let thresh_mv_c32 = th0[1]*1e3
let thresh_mv_c63 = th0[2]*1e3
let preamp_gain = ($y50v)/0.1
let lin_err_150mv_pct = (($y150v)/(0.3*preamp_gain) - 1)*100
let lin_err_300mv_pct = (($y300v)/(0.6*preamp_gain) - 1)*100
print gain_data_trim_mv gain_data_h1_mv gain_error_trim_mv gain_error_dlev_mv error_to_data_trim_pct
print thresh_mv_c0 thresh_mv_c32 thresh_mv_c63 preamp_gain lin_err_150mv_pct lin_err_300mv_pct

* START LEVELS, CODE 32
* taken with the input driven to one side, so that every latch has one answer
alterparam low = 0
alterparam top = 1
alterparam xa = -0.3
alterparam xb = -0.3
reset
op
set l1 = "$&v(iref)"
set l2 = "$&v(vbn)"
set l3 = "$&v(vbnc)"
set l4 = "$&v(xbias.pc)"
set l5 = "$&v(xbias.pd)"
set l6 = "$&v(xbias.vrefg)"
set l7 = "$&v(xbias.en_b)"
alterparam on = 0
alterparam l_iref = $l1
alterparam l_vbn = $l2
alterparam l_vbnc = $l3
alterparam l_pc = $l4
alterparam l_pd = $l5
alterparam l_vrefg = $l6
alterparam l_en_b = $l7
setplot const

* DECISION MEMORY, BISECTION OVER +-8 MV IN 7 STEPS, EACH RUN FROM THE LANE'S START
* A run that ends short of its stop time is counted, and one that leaves no plot stops the bench.
* The largest step stays at 4 ps, because with 8 ps every run stopped during the power-up.
let loa = -0.008
let hia = 0.008
let lob = -0.008
let hib = 0.008
let short_runs = 0
let n = 0
while n < 7
  let xa = (loa + hia)/2
  let xb = (lob + hib)/2
  alterparam xa = $&xa
  alterparam xb = $&xb
  reset
  tran 2p 2.84n 0 4p uic
  let tend = time[length(time) - 1]
  let qa = v(q0p) - v(q0n)
  let qb = v(q4p) - v(q4n)
  meas tran da find qa at=2.83n
  meas tran db find qb at=2.83n
  set ends = "$&tend"
  set dav = "$&da"
  set dbv = "$&db"
  destroy
  setplot const
  if $ends < 2.839e-9
    let short_runs = short_runs + 1
  end
  if $dav > 0
    let hia = xa
  else
    let loa = xa
  end
  if $dbv > 0
    let hib = xb
  else
    let lob = xb
  end
  let n = n + 1
end
let thresh_mv_after_high = (loa + hia)/2*1e3
let thresh_mv_after_low = (lob + hib)/2*1e3
let hyst_mv = abs(thresh_mv_after_high - thresh_mv_after_low)/2

* CLOCK TO Q AND CURRENT, SAMPLER 4 GOING FROM LOW TO HIGH AT THE DECISION AT 2.76N
* A 4 ps largest step against 2 ps moved clk_to_q_ps by at most 0.13 ps and the current by
* under 0.03% at tt, slow and fast, with 40% fewer time points.
alterparam xb = 0.02
alterparam pre = 0.04
reset
tran 1p 3.1n 0 4p uic
let tend = time[length(time) - 1]
let vck = v(ckp) - v(ckn)
let vq = v(q4p) - v(q4n)
meas tran tck when vck=0 rise=23
meas tran tq when vq=0 rise=1 from=2.7n
meas tran isam avg i(vccb) from=2.8n to=3.05n
set ends = "$&tend"
set c2qv = "$&tq"
set ckv = "$&tck"
set isamv = "$&isam"
destroy
setplot const
if $ends < 3.099e-9
  let short_runs = short_runs + 1
end
let clk_to_q_ps = ($c2qv - $ckv)*1e12
let i_sampler_ma = -($isamv)*1e3
print thresh_mv_after_high thresh_mv_after_low hyst_mv clk_to_q_ps i_sampler_ma short_runs
.endc
.end
