* sampler thresholds against trim and h1 DAC current, hysteresis, clock to Q and current

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vcca vcca 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias

* CLOCK AT L2, 50 OHM, 20 PS EDGES, RISING CROSSINGS AT 10P, 135P, 260P ...
.param ckhi={vdd-0.9} cklo={vdd-1.2} hold=0
Vckp ckps 0 pulse({cklo+hold*0.3} {ckhi} 0 20p 20p 42.5p 125p)
Vckn ckns 0 pulse({ckhi-hold*0.3} {cklo} 0 20p 20p 42.5p 125p)
Rckp ckps ckp 50
Rckn ckns ckn 50

* INPUTS FROM THE SUMMER, COMMON MODE VCC - 0.4 V, 50 OHM
* Each input sits at its test level x, except for a 20 mV step on x that sets the
* decision at 135p (high for samplers a and c, low for b and d). The decision at
* 260p is the one read, so the two of a pair bound the hysteresis. The operating
* point is taken at x, so no pair starts with a thermal imbalance.
.param xa=0 xb=0 xc=0 xd=0 pre=0.02
Vap aps 0 pwl(0 {vdd-0.4+xa/2} 30p {vdd-0.4+xa/2} 50p {vdd-0.4+xa/2+pre/2} 140p {vdd-0.4+xa/2+pre/2} 160p {vdd-0.4+xa/2})
Van ans 0 pwl(0 {vdd-0.4-xa/2} 30p {vdd-0.4-xa/2} 50p {vdd-0.4-xa/2-pre/2} 140p {vdd-0.4-xa/2-pre/2} 160p {vdd-0.4-xa/2})
Vbp bps 0 pwl(0 {vdd-0.4+xb/2} 30p {vdd-0.4+xb/2} 50p {vdd-0.4+xb/2-pre/2} 140p {vdd-0.4+xb/2-pre/2} 160p {vdd-0.4+xb/2})
Vbn bns 0 pwl(0 {vdd-0.4-xb/2} 30p {vdd-0.4-xb/2} 50p {vdd-0.4-xb/2+pre/2} 140p {vdd-0.4-xb/2+pre/2} 160p {vdd-0.4-xb/2})
Vcp cps 0 pwl(0 {vdd-0.4+xc/2} 30p {vdd-0.4+xc/2} 50p {vdd-0.4+xc/2+pre/2} 140p {vdd-0.4+xc/2+pre/2} 160p {vdd-0.4+xc/2})
Vcn cns 0 pwl(0 {vdd-0.4-xc/2} 30p {vdd-0.4-xc/2} 50p {vdd-0.4-xc/2-pre/2} 140p {vdd-0.4-xc/2-pre/2} 160p {vdd-0.4-xc/2})
Vdp dps 0 pwl(0 {vdd-0.4+xd/2} 30p {vdd-0.4+xd/2} 50p {vdd-0.4+xd/2-pre/2} 140p {vdd-0.4+xd/2-pre/2} 160p {vdd-0.4+xd/2})
Vdn dns 0 pwl(0 {vdd-0.4-xd/2} 30p {vdd-0.4-xd/2} 50p {vdd-0.4-xd/2+pre/2} 140p {vdd-0.4-xd/2+pre/2} 160p {vdd-0.4-xd/2})
Rap aps ap 50
Ran ans an 50
Rbp bps bp 50
Rbn bns bn 50
Rcp cps cp 50
Rcn cns cn 50
Rdp dps dp 50
Rdn dns dn 50

* TRIM CODE, SHARED BY EVERY SAMPLER
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
Vb0 b0 0 {c0*vdd_cmos}
Vb1 b1 0 {c1*vdd_cmos}
Vb2 b2 0 {c2*vdd_cmos}
Vb3 b3 0 {c3*vdd_cmos}
Vb4 b4 0 {c4*vdd_cmos}
Vb5 b5 0 {c5*vdd_cmos}

* H1 CODE 55, (2*55 - 63)/63 OF 400 UA
Vhi hi 0 {vdd_cmos}
Vlo lo 0 0

* SAMPLERS A AND B, TRIM DAC ONLY
* zero-volt sources in the DAC outputs measure the current that sets the threshold
Xa ap an tap tan ckp ckn qap qan vbn vcca 0 sampler
Vmap tap dap 0
Vman tan dan 0
Xta b0 b1 b2 b3 b4 b5 dap dan vbn vdd 0 trim_dac
Cxap tap 0 30f   $ drains of the x4 DAC every sampler carries
Cxan tan 0 30f
Xb bp bn tbp tbn ckp ckn qbp qbn vbn vcc 0 sampler
Xtb b0 b1 b2 b3 b4 b5 tbp tbn vbn vdd 0 trim_dac
Cxbp tbp 0 30f
Cxbn tbn 0 30f

* SAMPLERS C AND D, TRIM AND A X4 H1 DAC
Xc cp cn tcp tcn ckp ckn qcp qcn vbn vcc 0 sampler
Vmcp tcp dcp 0
Vmcn tcn dcn 0
Xtc b0 b1 b2 b3 b4 b5 dcp dcn vbn vdd 0 trim_dac
Xhc hi hi hi lo hi hi dcp dcn vbn vdd 0 trim_dac m=4
Xd dp dn tdp tdn ckp ckn qdp qdn vbn vcc 0 sampler
Xtd b0 b1 b2 b3 b4 b5 tdp tdn vbn vdd 0 trim_dac
Xhd hi hi hi lo hi hi tdp tdn vbn vdd 0 trim_dac m=4

* OUTPUT LOADS, SEL_MUX DATA INPUT AND WIRE
Clap qap 0 10f
Clan qan 0 10f
Clbp qbp 0 10f
Clbn qbn 0 10f
Clcp qcp 0 10f
Clcn qcn 0 10f
Cldp qdp 0 10f
Cldn qdn 0 10f

* START STATE
* each slave holds at t = 0 and its operating point does not converge without one
.ic v(qap)={vdd} v(qan)={vdd-0.3} v(qbp)={vdd-0.3} v(qbn)={vdd}
.ic v(qcp)={vdd} v(qcn)={vdd-0.3} v(qdp)={vdd-0.3} v(qdn)={vdd}


.control
let codes = vector(3)
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let tha = vector(3)
let thb = vector(3)
let thc = vector(3)
let thd = vector(3)
let ida = vector(3)
let idc = vector(3)
let j = 0
while j < 3
  let code = codes[j]
  let v0 = floor(code/1) - 2*floor(code/2)
  let v1 = floor(code/2) - 2*floor(code/4)
  let v2 = floor(code/4) - 2*floor(code/8)
  let v3 = floor(code/8) - 2*floor(code/16)
  let v4 = floor(code/16) - 2*floor(code/32)
  let v5 = floor(code/32) - 2*floor(code/64)
  alterparam c0 = $&v0
  alterparam c1 = $&v1
  alterparam c2 = $&v2
  alterparam c3 = $&v3
  alterparam c4 = $&v4
  alterparam c5 = $&v5

* BISECTION, 9 STEPS OVER +-32 MV (A, B) AND 30 TO 120 MV (C, D)
  let loa = -0.032
  let hia = 0.032
  let lob = -0.032
  let hib = 0.032
  let loc = 0.03
  let hic = 0.12
  let lod = 0.03
  let hid = 0.12
  let n = 0
  while n < 9
    let xa = (loa + hia)/2
    let xb = (lob + hib)/2
    let xc = (loc + hic)/2
    let xd = (lod + hid)/2
    alterparam xa = $&xa
    alterparam xb = $&xb
    alterparam xc = $&xc
    alterparam xd = $&xd
    reset
    tran 1p 0.34n
    let qa = v(qap) - v(qan)
    let qb = v(qbp) - v(qbn)
    let qc = v(qcp) - v(qcn)
    let qd = v(qdp) - v(qdn)
    meas tran da find qa at=0.33n
    meas tran db find qb at=0.33n
    meas tran dc find qc at=0.33n
    meas tran dd find qd at=0.33n
    if da > 0
      let hia = xa
    else
      let loa = xa
    end
    if db > 0
      let hib = xb
    else
      let lob = xb
    end
    if dc > 0
      let hic = xc
    else
      let loc = xc
    end
    if dd > 0
      let hid = xd
    else
      let lod = xd
    end
    let n = n + 1
  end
  meas tran iap avg i(vmap) from=0.2n to=0.33n
  meas tran ian avg i(vman) from=0.2n to=0.33n
  meas tran icp avg i(vmcp) from=0.2n to=0.33n
  meas tran icn avg i(vmcn) from=0.2n to=0.33n
  let tha[j] = (loa + hia)/2
  let thb[j] = (lob + hib)/2
  let thc[j] = (loc + hic)/2
  let thd[j] = (lod + hid)/2
  let ida[j] = iap - ian
  let idc[j] = icp - icn
  destroy all
  let j = j + 1
end

* THRESHOLDS, MEAN OF THE TWO PREVIOUS DECISIONS
let th0 = (tha + thb)/2
let th1 = (thc + thd)/2
let hyst = abs(thb - tha)/2
let hysth = abs(thd - thc)/2
let gain0 = (th0[2] - th0[0])/(ida[2] - ida[0])
let gain1 = (th1[2] - th1[0])/(idc[2] - idc[0])
let h1cur = idc[1] - ida[1]
let thresh_mv_c0 = th0[0]*1e3
let thresh_mv_c32 = th0[1]*1e3
let thresh_mv_c63 = th0[2]*1e3
let thresh_mv_h1 = th1[1]*1e3
let thresh_mv_h1_expect = (th0[1] + 240*h1cur)*1e3
let hyst_mv = maximum(hyst)*1e3
let hyst_h1_mv = maximum(hysth)*1e3
let gain_mv_per_ua = gain0*1e-3
let gain_err_pct = (gain0/240 - 1)*100
let h1_err_pct = ((th1[1] - th0[1])/(240*h1cur) - 1)*100
let trim_gain_at_h1_pct = (gain1/gain0 - 1)*100
let idac_c63_ua = ida[2]*1e6

* PREAMP TRANSFER OUT TO 300 MV, CKP HELD HIGH, TRIM AT 32
* master holding, so its input pair draws no signal current from the loads
alterparam hold = 1
alterparam pre = 0
alterparam c0 = 0
alterparam c1 = 0
alterparam c2 = 0
alterparam c3 = 0
alterparam c4 = 0
alterparam c5 = 1
let xs = vector(13)
let ys = vector(13)
let k = 0
while k < 13
  let xa = -0.3 + 0.05*k
  alterparam xa = $&xa
  reset
  tran 1p 20p
  let ya = v(tap) - v(tan)
  meas tran yk find ya at=19p
  let xs[k] = xa
  let ys[k] = yk
  destroy all
  let k = k + 1
end
let g0 = (ys[7] - ys[5])/(xs[7] - xs[5])
let lin_err_300mv_pct = ((ys[12] - ys[0])/(0.6*g0) - 1)*100
let lin_err_150mv_pct = ((ys[9] - ys[3])/(0.3*g0) - 1)*100
let preamp_gain = g0

* CLOCK TO Q, SAMPLER B GOING FROM LOW TO HIGH AT THE DECISION AT 260P
alterparam hold = 0
alterparam xa = 0.02
alterparam xb = 0.02
alterparam pre = 0.04
reset
tran 0.5p 0.6n
let vck = v(ckp) - v(ckn)
let vq = v(qbp) - v(qbn)
meas tran tck when vck=0 rise=3
meas tran tq when vq=0 cross=1 from=0.2n
meas tran isam avg i(vcca) from=0.3n to=0.55n
let clk_to_q_ps = (tq - tck)*1e12
let i_sampler_ma = -isam*1e3
print thresh_mv_c0 thresh_mv_c32 thresh_mv_c63 thresh_mv_h1 thresh_mv_h1_expect hyst_mv hyst_h1_mv gain_mv_per_ua gain_err_pct h1_err_pct trim_gain_at_h1_pct idac_c63_ua preamp_gain lin_err_150mv_pct lin_err_300mv_pct clk_to_q_ps i_sampler_ma
.endc
.end
