* summer gain, bandwidth, linearity and IIR tap gain

* SUPPLIES AND BIAS
* The bias cell is not drawn, so signoff/summer.toml leaves it out and the deck reads it here.
* signoff/lane.toml lists it, and there signoff drops this copy for its own.
.include ../cells/bias.spice
Vcc vcc 0 {vdd}
Vccs vccs 0 {vdd}
Vdd vdd 0 {vdd_cmos}
Iref 0 iref 100u
Ven en 0 {vdd_cmos}
Xbias iref en vbn vbnc vcc vdd 0 bias

* CTLE OUTPUT
* The CTLE's 125 ohm loads are the source impedance, common mode 0.3 V under vcc.
Vicm icm 0 {vdd-0.3}
Vid vid 0 dc 0 ac 1
Einp inps icm vid 0 0.5
Einn inns icm vid 0 -0.5
Rinp inps inp 125
Rinn inns inn 125

* FILTER OUTPUT
* The tail filter's 640 ohm resistors are the source impedance, common mode 0.23 V under vcc.
Vfcm fcm 0 {vdd-0.23}
Vfd vfd 0 dc 0 ac 0
Efp fps fcm vfd 0 0.5
Efn fns fcm vfd 0 -0.5
Rfp fps fp 640
Rfn fns fn 640

* TAIL CODE
Vt0 tail0 0 {vdd_cmos}
Vt1 tail1 0 {vdd_cmos}
Vt2 tail2 0 {vdd_cmos}
Vt3 tail3 0 {vdd_cmos}
Vt4 tail4 0 {vdd_cmos}
Vt5 tail5 0 {vdd_cmos}

X1 inp inn fp fn outp outn tail0 tail1 tail2 tail3 tail4 tail5 vbn vccs vdd 0 summer

* SAMPLER INPUTS
* five npn13G2 preamp bases at about 15 fF each
Csp outp 0 75f
Csn outn 0 75f
* the wire to them, about 200 um: an estimate, not extracted
Cwp outp 0 40f
Cwn outn 0 40f

.control
* operating point and currents at full tail code
op
let ivcc_ma = -i(Vccs)*1e3
let ivdd_ma = -i(Vdd)*1e3
let vcm_out = v(vccs) - (v(outp)+v(outn))/2
let out_cm_drop_mv = vcm_out*1e3
print ivcc_ma ivdd_ma out_cm_drop_mv

* main path small signal
ac dec 40 1e7 100e9
let gd = mag(v(outp)-v(outn))
meas ac gain_main find gd at=1e8
let g3 = gain_main/sqrt(2)
meas ac bw3 when gd=g3 fall=1
let bw_ghz = bw3/1e9
print gain_main bw_ghz

* main path large signal
dc Vid -0.3 0.3 0.005
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
meas dc vo_pos find vout when vin=0.25
meas dc vo_neg find vout when vin=-0.25
meas dc vo_pos_s find vout when vin=0.025
let compression_pct = 100*(1 - (vo_pos-vo_neg)/(20*vo_pos_s))
let out_at_500mvppd_in = (vo_pos-vo_neg)*1e3
print out_at_500mvppd_in compression_pct

* tap gain at full code, signed so a negative figure subtracts
dc Vfd -0.25 0.25 0.005
let vf = v(fp)-v(fn)
let vout = v(outp)-v(outn)
meas dc to_pos find vout when vf=0.19
meas dc to_neg find vout when vf=-0.19
meas dc to_pos_s find vout when vf=0.02
meas dc to_neg_s find vout when vf=-0.02
let tap_gain = (to_pos_s-to_neg_s)/0.04
let tap_compression_pct = 100*(1 - (to_pos-to_neg)/(9.5*(to_pos_s-to_neg_s)))
print tap_gain tap_compression_pct

* tap gain at code 32 and code 0
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=0
alter Vt3 dc=0
alter Vt4 dc=0
dc Vfd -0.25 0.25 0.005
let vf = v(fp)-v(fn)
let vout = v(outp)-v(outn)
meas dc t32_pos find vout when vf=0.02
meas dc t32_neg find vout when vf=-0.02
let tap_gain_32 = (t32_pos-t32_neg)/0.04
print tap_gain_32
alter Vt5 dc=0
dc Vfd -0.25 0.25 0.005
let vf = v(fp)-v(fn)
let vout = v(outp)-v(outn)
meas dc t0_pos find vout when vf=0.19
meas dc t0_neg find vout when vf=-0.19
let tap_gain_0 = (t0_pos-t0_neg)/0.38
print tap_gain_0
.endc
.end
