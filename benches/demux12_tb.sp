* demux12, 8 to 4 to 2 Gb/s, PRBS7 with a clock phase scan

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vcc1 vcc1 0 {vdd}
Vcc2 vcc2 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias
* the operating point needs a start near the bias lines' level once latches hang on them
.nodeset v(iref)=0.75 v(vbn)=0.75 v(vbnc)=0.75

* DATA AT L1, 8 GB/S
* 96 bits of PRBS7 (x^7 + x^6 + 1, all ones seed), bit k centred at 262.5 ps + k 125 ps, 50 ohm, 20 ps edges
.param dhi={vdd} dlo={vdd-0.3}
Vdp dps 0 pwl(
+ 0 {dhi} 315.0p {dhi} 335.0p {dlo} 1065.0p {dlo} 1085.0p {dhi} 1190.0p {dhi} 1210.0p {dlo} 1815.0p {dlo}
+ 1835.0p {dhi} 2065.0p {dhi} 2085.0p {dlo} 2565.0p {dlo} 2585.0p {dhi} 2690.0p {dhi} 2710.0p {dlo} 2815.0p {dlo}
+ 2835.0p {dhi} 2940.0p {dhi} 2960.0p {dlo} 3315.0p {dlo} 3335.0p {dhi} 3815.0p {dhi} 3835.0p {dlo} 4065.0p {dlo}
+ 4085.0p {dhi} 4190.0p {dhi} 4210.0p {dlo} 4565.0p {dlo} 4585.0p {dhi} 4690.0p {dhi} 4710.0p {dlo} 4815.0p {dlo}
+ 4835.0p {dhi} 5065.0p {dhi} 5085.0p {dlo} 5315.0p {dlo} 5335.0p {dhi} 5690.0p {dhi} 5710.0p {dlo} 5815.0p {dlo}
+ 5835.0p {dhi} 5940.0p {dhi} 5960.0p {dlo} 6065.0p {dlo} 6085.0p {dhi} 6190.0p {dhi} 6210.0p {dlo} 6440.0p {dlo}
+ 6460.0p {dhi} 7065.0p {dhi} 7085.0p {dlo} 7190.0p {dlo} 7210.0p {dhi} 7315.0p {dhi} 7335.0p {dlo} 7815.0p {dlo}
+ 7835.0p {dhi} 8190.0p {dhi} 8210.0p {dlo} 8565.0p {dlo} 8585.0p {dhi} 8690.0p {dhi} 8710.0p {dlo} 8940.0p {dlo}
+ 8960.0p {dhi} 9065.0p {dhi} 9085.0p {dlo} 9315.0p {dlo} 9335.0p {dhi} 9565.0p {dhi} 9585.0p {dlo} 9690.0p {dlo}
+ 9710.0p {dhi} 9940.0p {dhi} 9960.0p {dlo} 10065.0p {dlo} 10085.0p {dhi} 10190.0p {dhi} 10210.0p {dlo} 10315.0p {dlo}
+ 10335.0p {dhi} 10565.0p {dhi} 10585.0p {dlo} 10690.0p {dlo} 10710.0p {dhi} 11190.0p {dhi} 11210.0p {dlo} 11315.0p {dlo}
+ 11335.0p {dhi} 11565.0p {dhi} 11585.0p {dlo} 11940.0p {dlo} 11960.0p {dhi}
+ )
Vdn dns 0 pwl(
+ 0 {dlo} 315.0p {dlo} 335.0p {dhi} 1065.0p {dhi} 1085.0p {dlo} 1190.0p {dlo} 1210.0p {dhi} 1815.0p {dhi}
+ 1835.0p {dlo} 2065.0p {dlo} 2085.0p {dhi} 2565.0p {dhi} 2585.0p {dlo} 2690.0p {dlo} 2710.0p {dhi} 2815.0p {dhi}
+ 2835.0p {dlo} 2940.0p {dlo} 2960.0p {dhi} 3315.0p {dhi} 3335.0p {dlo} 3815.0p {dlo} 3835.0p {dhi} 4065.0p {dhi}
+ 4085.0p {dlo} 4190.0p {dlo} 4210.0p {dhi} 4565.0p {dhi} 4585.0p {dlo} 4690.0p {dlo} 4710.0p {dhi} 4815.0p {dhi}
+ 4835.0p {dlo} 5065.0p {dlo} 5085.0p {dhi} 5315.0p {dhi} 5335.0p {dlo} 5690.0p {dlo} 5710.0p {dhi} 5815.0p {dhi}
+ 5835.0p {dlo} 5940.0p {dlo} 5960.0p {dhi} 6065.0p {dhi} 6085.0p {dlo} 6190.0p {dlo} 6210.0p {dhi} 6440.0p {dhi}
+ 6460.0p {dlo} 7065.0p {dlo} 7085.0p {dhi} 7190.0p {dhi} 7210.0p {dlo} 7315.0p {dlo} 7335.0p {dhi} 7815.0p {dhi}
+ 7835.0p {dlo} 8190.0p {dlo} 8210.0p {dhi} 8565.0p {dhi} 8585.0p {dlo} 8690.0p {dlo} 8710.0p {dhi} 8940.0p {dhi}
+ 8960.0p {dlo} 9065.0p {dlo} 9085.0p {dhi} 9315.0p {dhi} 9335.0p {dlo} 9565.0p {dlo} 9585.0p {dhi} 9690.0p {dhi}
+ 9710.0p {dlo} 9940.0p {dlo} 9960.0p {dhi} 10065.0p {dhi} 10085.0p {dlo} 10190.0p {dlo} 10210.0p {dhi} 10315.0p {dhi}
+ 10335.0p {dlo} 10565.0p {dlo} 10585.0p {dhi} 10690.0p {dhi} 10710.0p {dlo} 11190.0p {dlo} 11210.0p {dhi} 11315.0p {dhi}
+ 11335.0p {dlo} 11565.0p {dlo} 11585.0p {dhi} 11940.0p {dhi} 11960.0p {dlo}
+ )
Rdp dps dp 50
Rdn dns dn 50

* CLOCKS AT L2, 50 OHM, 20 PS EDGES
* ph moves both clocks. At ph = 0 the 4 GHz clock rises in the middle of the odd bits and the 2 GHz clock
* rises 20 ps after every second falling 4 GHz edge, where the first stage's outputs are centred.
.param ph=0 ckhi={vdd-0.9} cklo={vdd-1.2}
Vc4p c4ps 0 pulse({cklo} {ckhi} {377.5p+ph} 20p 20p 105p 250p)
Vc4n c4ns 0 pulse({ckhi} {cklo} {377.5p+ph} 20p 20p 105p 250p)
Rc4p c4ps ck4p 50
Rc4n c4ns ck4n 50
Vc2p c2ps 0 pulse({cklo} {ckhi} {272.5p+ph} 20p 20p 230p 500p)
Vc2n c2ns 0 pulse({ckhi} {cklo} {272.5p+ph} 20p 20p 230p 500p)
Rc2p c2ps ck2p 50
Rc2n c2ns ck2n 50

* STAGES
Xs1 dp dn ck4p ck4n ap an bp bn vbn vcc1 0 demux12
Xs2a ap an ck2p ck2n aap aan abp abn vbn vcc2 0 demux12
Xs2b bp bn ck2p ck2n bap ban bbp bbn vbn vcc2 0 demux12

* OUTPUT LOADS
* a cml2cmos input pair and 50 um of wire on each output
Claap aap 0 20f
Claan aan 0 20f
Clabp abp 0 20f
Clabn abn 0 20f
Clbap bap 0 20f
Clban ban 0 20f
Clbbp bbp 0 20f
Clbbn bbn 0 20f

.control
compose bits values 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1
let tstep = 1e-12
let t0 = 200e-12

* FULL RUN AT PH = 0
tran 1p 12.2n
meas tran i1 avg i(Vcc1) from=2n to=12n
meas tran i2 avg i(Vcc2) from=2n to=12n
meas tran vsup avg v(vcc) from=2n to=12n
meas tran swing pp v(ap) from=2n to=12n
let swing_mv = swing*1e3
let i_stage1_ma = -i1*1e3
let i_stage2_ma = -i2*1e3/2
let p_demux_mw = i_stage1_ma*vsup
print swing_mv i_stage1_ma i_stage2_ma p_demux_mw
linearize v(ap) v(an) v(bp) v(bn) v(aap) v(aan) v(abp) v(abn) v(bap) v(ban) v(bbp) v(bbn)

* first stage after the rising 4 GHz edge in bit k (odd): a carries bit k, b bit k - 1
* the clock starts low, so bit 0 is never sampled and the checks start one clock later
let errs1 = 0
let nchk1 = 0
let margin = 1
let k = 3
while k lt 94
  let idx = floor((t0 + 62.5e-12 + k*125e-12 + 145e-12)/tstep + 0.5)
  let va = v(ap)[idx] - v(an)[idx]
  let vb = v(bp)[idx] - v(bn)[idx]
  let errs1 = errs1 + ((va gt 0) ne bits[k]) + ((vb gt 0) ne bits[k - 1])
  let nchk1 = nchk1 + 2
  let margin = min(margin, min(abs(va), abs(vb)))
  let k = k + 2
end

* second stage after the rising 2 GHz edge m: aa, ba, ab, bb carry bits 4m+3, 4m+2, 4m+1, 4m
let errs2 = 0
let nchk2 = 0
let m = 1
while m lt 23
  let idx = floor((t0 + 852.5e-12 + m*500e-12)/tstep + 0.5)
  let vaa = v(aap)[idx] - v(aan)[idx]
  let vba = v(bap)[idx] - v(ban)[idx]
  let vab = v(abp)[idx] - v(abn)[idx]
  let vbb = v(bbp)[idx] - v(bbn)[idx]
  let errs2 = errs2 + ((vaa gt 0) ne bits[4*m + 3]) + ((vba gt 0) ne bits[4*m + 2])
  let errs2 = errs2 + ((vab gt 0) ne bits[4*m + 1]) + ((vbb gt 0) ne bits[4*m])
  let nchk2 = nchk2 + 4
  let margin = min(min(margin, min(abs(vaa), abs(vba))), min(abs(vab), abs(vbb)))
  let m = m + 1
end
let bit_errors = errs1 + errs2
let bits_checked = nchk1 + nchk2
let bit_errors_stage1 = errs1
let bit_errors_stage2 = errs2
let margin_mv = margin*1e3
print bit_errors bits_checked bit_errors_stage1 bit_errors_stage2 margin_mv

* PHASE SCAN
* eleven short runs, ph from -75 ps to +75 ps, 40 bits checked each
set lo_ok = 1
set hi_ok = -1
set run = 0
repeat 11
  let phs = -75e-12 + $run*15e-12
  alterparam ph = $&phs
  reset
  tran 1p 3.8n
  linearize v(ap) v(an) v(bp) v(bn) v(aap) v(aan) v(abp) v(abn) v(bap) v(ban) v(bbp) v(bbn)
  let phs = -75e-12 + $run*15e-12
  let e = 0
  let k = 3
  while k lt 23
    let idx = floor((t0 + 62.5e-12 + k*125e-12 + 145e-12 + phs)/tstep + 0.5)
    let e = e + ((v(ap)[idx] - v(an)[idx] gt 0) ne bits[k]) + ((v(bp)[idx] - v(bn)[idx] gt 0) ne bits[k - 1])
    let k = k + 2
  end
  let m = 1
  while m lt 6
    let idx = floor((t0 + 852.5e-12 + m*500e-12 + phs)/tstep + 0.5)
    let e = e + ((v(aap)[idx] - v(aan)[idx] gt 0) ne bits[4*m + 3]) + ((v(bap)[idx] - v(ban)[idx] gt 0) ne bits[4*m + 2])
    let e = e + ((v(abp)[idx] - v(abn)[idx] gt 0) ne bits[4*m + 1]) + ((v(bbp)[idx] - v(bbn)[idx] gt 0) ne bits[4*m])
    let m = m + 1
  end
  if e eq 0
    let lo = min($lo_ok, phs)
    let hi = max($hi_ok, phs)
    set lo_ok = "$&lo"
    set hi_ok = "$&hi"
  end
  let ph_ps = phs*1e12
  echo scan ph_ps $&ph_ps errors $&e
  let next = $run + 1
  set run = "$&next"
end
let phase_lo_ps = $lo_ok*1e12
let phase_hi_ps = $hi_ok*1e12
let phase_window_ps = ($hi_ok - $lo_ok)*1e12
print phase_lo_ps phase_hi_ps phase_window_ps
.endc
.end
