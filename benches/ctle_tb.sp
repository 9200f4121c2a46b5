* ctle_tb: CTLE through rx_pad, gain, boost, bias and calibration residual

* SUPPLIES AND BIAS
Vcc vcc 0 {vdd}
Vccc vccc 0 {vdd}                          $ CTLE alone, for its current
Vdd vdd 0 {vdd_cmos}
Iref vdd vbn 100u
Xmref vbn vbn 0 0 sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CAL_ZERO
* Low for the operating point and the AC run, asserted at 1 ns for the transient.
Vcal calsrc 0 pulse(0 {vdd_cmos} 1n 50p 50p 1 2)
Rcal calsrc cal 1k

* SOURCES
* Each side swings 0.8 Vpp behind 50 ohm, so the pad sees the transmitter's full 800 mVppd.
* The waveform starts at its mean to keep the 100 nF coupling capacitors balanced.
Vsp sp 0 dc 0 ac 0.5 pwl(0 0 0.49n 0 0.51n 0.4 0.99n 0.4 1.01n -0.4 1.49n -0.4 1.51n 0.4) r=0.51n
Vsn sn 0 dc 0 ac -0.5 pwl(0 0 0.49n 0 0.51n -0.4 0.99n -0.4 1.01n 0.4 1.49n 0.4 1.51n -0.4) r=0.51n
Rsp sp cp 50
Rsn sn cn 50
Ccp cp rxp 100n
Ccn cn rxn 100n

* DEVICE UNDER TEST
Xpad rxp rxn padp padn vcc 0 rx_pad
Xctle padp padn outp outn cal vbn vccc vdd 0 ctle

* SUMMER INPUT
* Two npn13G2 bases per side with 20 fF of wire, biased as the summer's main pair.
Xsa1 sca outp se vcc npn13G2 Nx=1
Xsb1 sca outp se vcc npn13G2 Nx=1
Xsa2 scb outn se vcc npn13G2 Nx=1
Xsb2 scb outn se vcc npn13G2 Nx=1
Xrsa vcc sca 0 rppd w=4u l=1.65u
Xrsb vcc scb 0 rppd w=4u l=1.65u
Xmst se vbn 0 0 sg13_hv_nmos w=5u l=0.5u m=30 as=1.45p ad=1.45p ps=10.58u pd=10.58u
Cwsp outp 0 20f                            $ CTLE to summer, about 100 um
Cwsn outn 0 20f

.control
op
let ivcc = -i(vccc) * 1000
let outcm = (v(outp) + v(outn)) / 2
let incm = (v(padp) + v(padn)) / 2
echo "ivcc_ma = $&ivcc"
echo "out_cm_v = $&outcm"
echo "in_cm_v = $&incm"

* GAIN
* Gain is referred to half the source voltage, the wave a matched pad would see.
ac dec 50 100e6 20e9
let gain = db(2 * (v(outp) - v(outn)))
let gain_dc = 0
let gain_8g = 0
meas ac gain_dc find gain at=100e6
meas ac gain_8g find gain at=8e9
let boost = gain_8g - gain_dc
echo "dc_gain_db = $&gain_dc"
echo "gain_8g_db = $&gain_8g"
echo "boost_db = $&boost"

* CALIBRATION RESIDUAL
tran 1p 16n
let vdiff = v(outp) - v(outn)
let dmax = 1
let dmin = -1
meas tran dmax max vdiff from=6n to=16n
meas tran dmin min vdiff from=6n to=16n
let residual = 1000 * max(abs(dmax), abs(dmin))
let pmax = 0
meas tran pmax max v(padp) from=6n to=16n
let pmin = 0
meas tran pmin min v(padp) from=6n to=16n
let padpp = 2 * (pmax - pmin)
let cmcal = 0
meas tran cmcal avg v(outp) from=6n to=16n
echo "calzero_residual_mv = $&residual"
echo "cal_input_vppd = $&padpp"
echo "cal_out_cm_v = $&cmcal"
.endc
.end
