* trim_dac static transfer over every code, unit and x4 scale

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Xbias iref vdd vbn vbnc vcc vdd 0 bias

* OUTPUTS HELD AT THE SAMPLER LOAD LEVEL
Voutp outp 0 {vdd-0.2}
Voutn outn 0 {vdd-0.2}
Voutp4 outp4 0 {vdd-0.2}
Voutn4 outn4 0 {vdd-0.2}

* CODE
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vb5 b5 0 0

Xdac b0 b1 b2 b3 b4 b5 outp outn vbn vdd 0 trim_dac
Xdac4 b0 b1 b2 b3 b4 b5 outp4 outn4 vbn vdd 0 trim_dac m=4

.csparam vhi={vdd_cmos}

.control
let idiff = vector(64)*0
let isum = vector(64)*0
let idiff4 = vector(64)*0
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
  destroy
  let code = code + 1
end

* LINEARITY AGAINST THE END-POINT LINE
let lsb = (idiff[63] - idiff[0])/63
let k = 0
let dnl_lsb = 0
let inl_lsb = 0
while k < 64
  let inl = abs(idiff[k] - idiff[0] - k*lsb)/lsb
  if inl > inl_lsb
    let inl_lsb = inl
  end
  if k < 63
    let dnl = abs((idiff[k+1] - idiff[k])/lsb - 1)
    if dnl > dnl_lsb
      let dnl_lsb = dnl
    end
  end
  let k = k + 1
end

let idiff_c0_ua = idiff[0]*1e6
let idiff_c31_ua = idiff[31]*1e6
let idiff_c32_ua = idiff[32]*1e6
let idiff_c63_ua = idiff[63]*1e6
let idiff4_c0_ua = idiff4[0]*1e6
let idiff4_c63_ua = idiff4[63]*1e6
let lsb_ua = lsb*1e6
let isum_span_ua = (maximum(isum) - minimum(isum))*1e6
let isum_ua = mean(isum)*1e6
print idiff_c0_ua idiff_c31_ua idiff_c32_ua idiff_c63_ua idiff4_c0_ua idiff4_c63_ua lsb_ua dnl_lsb inl_lsb isum_ua isum_span_ua
.endc
.end
