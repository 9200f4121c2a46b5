* rc_tune replica, ladder and comparator at the corner: one integration and four taps

* SUPPLIES AND BIAS
Vcc vcc 0 pwl(0 0 0.3n {vdd})
Vdd vdd 0 pwl(0 0 0.3n {vdd_cmos})
Iref 0 iref 100u
Ven en 0 pwl(0 0 0.3n {vdd_cmos})
Xbias iref en vbn vbnc vcc vdd 0 bias

* LOGIC OUTPUTS
* Eight word clocks of reset, one idle, four of integration, then taps 16, 8, 9 and 0 for three
* clocks each, as rc_tune_ctrl times them. 1 k and 50 ps edges stand for the logic's drivers.
* Each comparator output is printed as a fraction of vdd_cmos.
Vrst rsts 0 pwl(0 0 12n 0 12.05n {vdd_cmos} 44n {vdd_cmos} 44.05n 0)
Vint ints 0 pwl(0 0 48n 0 48.05n {vdd_cmos} 64n {vdd_cmos} 64.05n 0)
Vtp0 tp0s 0 pwl(0 0 88n 0 88.05n {vdd_cmos} 100n {vdd_cmos} 100.05n 0)
Vtp1 tp1s 0 0
Vtp2 tp2s 0 0
Vtp3 tp3s 0 pwl(0 0 76n 0 76.05n {vdd_cmos} 100n {vdd_cmos} 100.05n 0)
Vtp4 tp4s 0 pwl(0 {vdd_cmos} 76n {vdd_cmos} 76.05n 0)
Rrst rsts rst 1k
Rint ints int 1k
Rtp0 tp0s tp0 1k
Rtp1 tp1s tp1 1k
Rtp2 tp2s tp2 1k
Rtp3 tp3s tp3 1k
Rtp4 tp4s tp4 1k

* CELL AND ITS LOAD
Xtune rst int tp0 tp1 tp2 tp3 tp4 cmp vbn vdd 0 rc_tune
Ccmp cmp 0 3f   $ the logic's input flop

.control
tran 10p 112n 0 50p uic
meas tran p_held find v(xtune.p) at=68n
meas tran tap_low find v(xtune.t0) at=68n
meas tran tap_high find v(xtune.t16) at=68n
meas tran c16 find v(cmp) at=75.9n
meas tran c8 find v(cmp) at=87.9n
meas tran c9 find v(cmp) at=99.9n
meas tran c0 find v(cmp) at=111.9n
meas tran idd avg i(vdd) from=100n to=112n
let level = 0.315 + (tap_low - p_held)/(tap_low - tap_high)*0.635
meas tran rail find v(vdd) at=111n
let cmp_tap16 = c16/rail
let cmp_tap8 = c8/rail
let cmp_tap9 = c9/rail
let cmp_tap0 = c0/rail
let supply_ua = -idd*1e6
print level cmp_tap16 cmp_tap8 cmp_tap9 cmp_tap0 supply_ua
.endc
.end
