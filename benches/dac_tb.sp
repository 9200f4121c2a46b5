* trim_dac static transfer over every code, and its settling from the lane's start

* SUPPLIES AND BIAS
* The operating point (on = 1) gives the final currents and the bias lines' levels. The
* transient then starts as the lane does: supplies from zero in 0.3 ns, bias lines at their
* levels by .ic, everything else at zero.
.param on=1 l_iref=0 l_vbn=0 l_vbnc=0 l_pc=0 l_pd=0 l_vrefg=0 l_en_b=0
Vcc vcc 0 pwl(0 {vdd*on} 0.3n {vdd})
Vdd vdd 0 pwl(0 {vdd_cmos*on} 0.3n {vdd_cmos})
Iref 0 iref 100u
Vbias_en bias_en 0 {vdd_cmos}
Xbias iref bias_en vbn vbnc vcc vdd 0 bias
.ic v(iref)={l_iref} v(vbn)={l_vbn} v(vbnc)={l_vbnc} v(xbias.pc)={l_pc} v(xbias.pd)={l_pd}
.ic v(xbias.vrefg)={l_vrefg} v(xbias.en_b)={l_en_b}

* REST OF THE LANE ON VBN
* the lane hangs 652 tail units on vbn, 157 of them in this bench, so the line settles
* about as slowly as there
XMlane vcc vbn 0 0 sg13_hv_nmos w=5u l=0.5u m=495 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* one more unit tail, whose current shows how far the line itself has settled
Vmline line 0 pwl(0 {(vdd-1)*on} 0.3n {vdd-1})
XMline line vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CLOCK HELD WITH CKP LOW, 50 OHM, COMMON MODE RISING WITH VCC
* A running clock leaves about 1 mV of 8 GHz ripple on vbn, up to 13 uA on the DAC outputs, which
* the sampler sees at the same phase every bit. It is held here so the settling is read alone.
Vckcm ckcm 0 pwl(0 {0.76*vdd*on} 0.3n {0.76*vdd})
Vckp cksp ckcm -0.3
Vckn cksn ckcm 0.3
Rckp cksp ck8p 50
Rckn cksn ck8n 50
Xclk ck8p ck8n ckp ckn ckdp ckdn vbnc vcc 0 clk_buf

* SUMMER OUTPUT AT ITS COMMON MODE, 50 OHM
Vsum sums 0 pwl(0 {(vdd-0.4)*on} 0.3n {vdd-0.4})
Rsump sums sump 50
Rsumn sums sumn 50

* DATA SAMPLER WITH ITS TRIM AND +H1 DACS, ERROR SAMPLER WITH TRIM AND DLEV
* Codes put the whole current of each DAC on one output, where settling is slowest.
* Zero-volt sources in the DAC outputs measure each current.
Vhi hi 0 {vdd_cmos}
Xsd sump sumn thdp thdn ckp ckn sdp sdn vbn vcc 0 sampler
Vmtdp thdp tdp 0
Vmtdn thdn tdn 0
Xtd hi hi hi hi hi hi tdp tdn vbn vdd 0 trim_dac m=4
Vmhdp thdp hdp 0
Vmhdn thdn hdn 0
Xhd 0 0 0 0 0 0 hdp hdn vbn vdd 0 trim_dac m=4
Xse sump sumn thep then ckp ckn sep sen vbn vcc 0 error_sampler
Vmtep thep tep 0
Vmten then ten 0
Xte 0 0 0 0 0 0 tep ten vbn vdd 0 trim_dac m=4
Vmlep thep lep 0
Vmlen then len 0
Xle hi hi hi hi hi hi lep len vbn vdd 0 trim_dac m=8

* SAMPLER LOADS, SEL_MUX DATA INPUT AND WIRE
Clsdp sdp 0 10f
Clsdn sdn 0 10f
Clsep sep 0 10f
Clsen sen 0 10f

* TRANSFER DACS, OUTPUTS HELD AT THE SAMPLER LOAD LEVEL
Voutp outp 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Voutn outn 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Voutp4 outp4 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Voutn4 outn4 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Voutp8 outp8 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Voutn8 outn8 0 pwl(0 {(vdd-0.25)*on} 0.3n {vdd-0.25})
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0
Xdac b0 b1 b2 b3 b4 b5 outp outn vbn vdd 0 trim_dac
Xdac4 b0 b1 b2 b3 b4 b5 outp4 outn4 vbn vdd 0 trim_dac m=4
Xdac8 b0 b1 b2 b3 b4 b5 outp8 outn8 vbn vdd 0 trim_dac m=8

.csparam vhi={vdd_cmos}

.control
* TRANSFER OVER EVERY CODE
let idiff = vector(64)*0
let isum = vector(64)*0
let idiff4 = vector(64)*0
let idiff8 = vector(64)*0
let code = 0
while code < 64
  let v0 = vhi*(floor(code/1) - 2*floor(code/2))
  let v1 = vhi*(floor(code/2) - 2*floor(code/4))
  let v2 = vhi*(floor(code/4) - 2*floor(code/8))
  let v3 = vhi*(floor(code/8) - 2*floor(code/16))
  let v4 = vhi*(floor(code/16) - 2*floor(code/32))
  let v5 = vhi*(floor(code/32) - 2*floor(code/64))
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  alter vb4 dc = $&v4
  alter vb5 dc = $&v5
  op
  let idiff[code] = i(voutn) - i(voutp)
  let isum[code] = -i(voutn) - i(voutp)
  let idiff4[code] = i(voutn4) - i(voutp4)
  let idiff8[code] = i(voutn8) - i(voutp8)
  destroy
  let code = code + 1
end

* LINEARITY AGAINST THE END-POINT LINE, WORST OF THE THREE SCALES
let lsb = (idiff[63] - idiff[0])/63
let lsb4 = (idiff4[63] - idiff4[0])/63
let lsb8 = (idiff8[63] - idiff8[0])/63
let k = 0
let dnl_lsb = 0
let inl_lsb = 0
while k < 64
  let inl = abs(idiff[k] - idiff[0] - k*lsb)/lsb
  let inl4 = abs(idiff4[k] - idiff4[0] - k*lsb4)/lsb4
  let inl8 = abs(idiff8[k] - idiff8[0] - k*lsb8)/lsb8
  let inl_lsb = (inl_lsb + inl + abs(inl_lsb - inl))/2
  let inl_lsb = (inl_lsb + inl4 + abs(inl_lsb - inl4))/2
  let inl_lsb = (inl_lsb + inl8 + abs(inl_lsb - inl8))/2
  if k < 63
    let dnl = abs((idiff[k+1] - idiff[k])/lsb - 1)
    let dnl4 = abs((idiff4[k+1] - idiff4[k])/lsb4 - 1)
    let dnl8 = abs((idiff8[k+1] - idiff8[k])/lsb8 - 1)
    let dnl_lsb = (dnl_lsb + dnl + abs(dnl_lsb - dnl))/2
    let dnl_lsb = (dnl_lsb + dnl4 + abs(dnl_lsb - dnl4))/2
    let dnl_lsb = (dnl_lsb + dnl8 + abs(dnl_lsb - dnl8))/2
  end
  let k = k + 1
end

* FINAL CURRENTS AND START LEVELS
* carried out of the operating point's plot by variables, into the constant plot
op
set f1 = "$&i(vmtdp)"
set f2 = "$&i(vmhdn)"
set f3 = "$&i(vmten)"
set f4 = "$&i(vmlep)"
set f5 = "$&i(vmline)"
set l1 = "$&v(iref)"
set l2 = "$&v(vbn)"
set l3 = "$&v(vbnc)"
set l4 = "$&v(xbias.pc)"
set l5 = "$&v(xbias.pd)"
set l6 = "$&v(xbias.vrefg)"
set l7 = "$&v(xbias.en_b)"
destroy
setplot const
let fin_td = $f1
let fin_hd = $f2
let fin_te = $f3
let fin_le = $f4
let fin_line = $f5
let half_lsb = abs(fin_hd)/126
let band = half_lsb/abs(fin_le)
alterparam on = 0
alterparam l_iref = $l1
alterparam l_vbn = $l2
alterparam l_vbnc = $l3
alterparam l_pc = $l4
alterparam l_pd = $l5
alterparam l_vrefg = $l6
alterparam l_en_b = $l7
reset

* SETTLING FROM THE LANE'S START
* Each output is compared with its final current, against half an LSB of the h1 DAC. The
* untouched outputs of each DAC carry only leakage and are left out.
tran 2p 12n 0 5p uic
let err = abs(i(vmtdp) - fin_td)
let err = (err + abs(i(vmhdn) - fin_hd) + abs(err - abs(i(vmhdn) - fin_hd)))/2
let err = (err + abs(i(vmten) - fin_te) + abs(err - abs(i(vmten) - fin_te)))/2
let err = (err + abs(i(vmlep) - fin_le) + abs(err - abs(i(vmlep) - fin_le)))/2
let rel_line = abs(i(vmline)/fin_line - 1)
* the last instant outside the band, so a run that never settles prints its own length
let settle_ns = maximum((err gt half_lsb)*time)*1e9
let line_settle_ns = maximum((rel_line gt band)*time)*1e9

let idiff_c0_ua = idiff[0]*1e6
let idiff_c31_ua = idiff[31]*1e6
let idiff_c32_ua = idiff[32]*1e6
let idiff_c63_ua = idiff[63]*1e6
let idiff4_c63_ua = idiff4[63]*1e6
let idiff8_c63_ua = idiff8[63]*1e6
let lsb_ua = lsb*1e6
let isum_span_ua = (maximum(isum) - minimum(isum))*1e6
let isum_ua = mean(isum)*1e6
let half_lsb_h1_ua = half_lsb*1e6
print idiff_c0_ua idiff_c31_ua idiff_c32_ua idiff_c63_ua idiff4_c63_ua idiff8_c63_ua lsb_ua dnl_lsb inl_lsb isum_ua isum_span_ua
print settle_ns line_settle_ns half_lsb_h1_ua
.endc
.end
