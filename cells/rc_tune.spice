.subckt rc_tune rc_reset rc_integrate rc_tap0 rc_tap1 rc_tap2 rc_tap3 rc_tap4 rc_cmp vbn vdd gnd

* BIAS
* One narrow hv unit on vbn gives about 5 uA, mirrored into pb and nb.
XMb0 pb vbn gnd gnd sg13_hv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMb1 pb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb2 nb pb vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMb3 nb nb gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* REFERENCE LADDER
* Every piece has the same length, and a piece of k bases is drawn at (wb + xw)/k - xw wide, so
* its body and its heads both scale as 1/k and the ratios hold at every rppd corner. A threshold
* depends only on the resistance above its tap over that of the vref piece, so the middle piece
* only sets the common mode. kref puts the typical replica where the tail filter meets its target.
.param wb = 6u
.param xw = 0.006u
.param lb = 10.6u
.param kref = 35.561
.param kmid = 54
XRt0a vdd ta gnd rppd w={(wb+xw)/7.56-xw} l=lb
XRt0b ta t0 gnd rppd w={(wb+xw)/7.56-xw} l=lb   $ flag low, 30.24/96 of full scale
XRt1 t0 t1 gnd rppd w={(wb+xw)/1.38-xw} l=lb
XRt2 t1 t2 gnd rppd w=wb l=lb
XRt3 t2 t3 gnd rppd w=wb l=lb
XRt4 t3 t4 gnd rppd w=wb l=lb
XRt5 t4 t5 gnd rppd w=wb l=lb
XRt6 t5 t6 gnd rppd w=wb l=lb
XRt7 t6 t7 gnd rppd w=wb l=lb
XRt8 t7 t8 gnd rppd w=wb l=lb
XRt9 t8 t9 gnd rppd w={(wb+xw)/2-xw} l=lb
XRt10 t9 t10 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt11 t10 t11 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt12 t11 t12 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt13 t12 t13 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt14 t13 t14 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt15 t14 t15 gnd rppd w={(wb+xw)/3-xw} l=lb
XRt16 t15 t16 gnd rppd w={(wb+xw)/2.1-xw} l=lb   $ flag high, 91.2/96
XRm1 t16 m1 gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRm2 m1 m2 gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRm3 m2 m3 gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRm4 m3 m4 gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRm5 m4 m5 gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRm6 m5 vref gnd rppd w={(wb+xw)/(kmid/6)-xw} l=lb
XRr1 vref r1 gnd rppd w={(wb+xw)/(kref/3)-xw} l=lb
XRr2 r1 r2 gnd rppd w={(wb+xw)/(kref/3)-xw} l=lb
XRr3 r2 gnd gnd rppd w={(wb+xw)/(kref/3)-xw} l=lb
Cwref vref gnd 10f   $ vref line to the amplifier, about 50 um

* REPLICA
* Sixteen tail-resistor segments, each exactly the tail filter's XRp, in series with a switch that
* is always on. The switch makes 1.14% of the replica's resistance, the share that the bank's main
* switch has of the tail filter's time constant at code 1000, so the replica follows Ron/R. That
* share is about Ron/R times the square of the main plate's share of C at 1000, and it was measured
* by halving the main switch's Ron in filter runs at tt.
XRs1 a s1 gnd rppd w=2u l=4.71u
XRs2 s1 s2 gnd rppd w=2u l=4.71u
XRs3 s2 s3 gnd rppd w=2u l=4.71u
XRs4 s3 s4 gnd rppd w=2u l=4.71u
XRs5 s4 s5 gnd rppd w=2u l=4.71u
XRs6 s5 s6 gnd rppd w=2u l=4.71u
XRs7 s6 s7 gnd rppd w=2u l=4.71u
XRs8 s7 s8 gnd rppd w=2u l=4.71u
XRs9 s8 s9 gnd rppd w=2u l=4.71u
XRs10 s9 s10 gnd rppd w=2u l=4.71u
XRs11 s10 s11 gnd rppd w=2u l=4.71u
XRs12 s11 s12 gnd rppd w=2u l=4.71u
XRs13 s12 s13 gnd rppd w=2u l=4.71u
XRs14 s13 s14 gnd rppd w=2u l=4.71u
XRs15 s14 s15 gnd rppd w=2u l=4.71u
XRs16 s15 s16 gnd rppd w=2u l=4.71u
XSr s16 vdd gnd gnd sg13_lv_nmos w=5.2u l=0.13u as=1.508p ad=1.508p ps=10.98u pd=10.98u   $ about 119 ohm
Cwa a gnd 8f   $ replica string and amplifier input, about 40 um

* REPLICA AMPLIFIER
* Two stages, pmos input, holding a at vref through the follower Mf. Input a is the inverting side.
* Random offset about 1.6 mV (sigma, 80 kit mismatch samples at tt), 0.5% of the replica current.
* The pair is wide for gm, which divides the mirror's share, and the mirror is kept short because a
* longer one put its pole under the loop's crossover and the loop rang for 40 ns after power-up.
XMat oa pb vdd vdd sg13_lv_pmos w=4u l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u        $ 10 uA
XMa1 xa a oa vdd sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u     $ pair 0.8 mV sigma
XMa2 ya vref oa vdd sg13_lv_pmos w=16u l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMa3 xa xa gnd gnd sg13_lv_nmos w=1u l=3u as=0.29p ad=0.29p ps=2.58u pd=2.58u       $ mirror 3.2 mV sigma, about 1.4 mV at the input
XMa4 ya xa gnd gnd sg13_lv_nmos w=1u l=3u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMa5 ga ya gnd gnd sg13_lv_nmos w=4u l=3u as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ 20 uA at balance
XMa6 ga pb vdd vdd sg13_lv_pmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XRz ya za gnd rppd w=0.5u l=38.4u   $ 20 k, moves the Miller zero into the left half-plane and damps the start-up
XCc za ga cap_cmim w=11.3u l=11.3u   $ about 200 fF, Miller compensation with the follower inside the loop
XMf d ga a gnd sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* INTEGRATING CAPACITOR
* Three units of the tail filter's main plate, charged to vdd in reset and pulled down by the replica
* current while rc_integrate is high. Three of the 586 fF plates keep the integrator within 10% of
* its size for the 250 ps target, so vref and the held range stay where the amplifier and the
* comparator were sized.
XCi1 p gnd cap_cmim w=19.58u l=19.58u
XCi2 p gnd cap_cmim w=19.58u l=19.58u
XCi3 p gnd cap_cmim w=19.58u l=19.58u

* The filter node carries capacitance that is not cmim and does not follow the cmim corner. This
* gate capacitor gives the integrator the same share, so the replica follows the filter at the cap
* corners. It is sized so that the held level moves by the ratios of the filter's tau at code 1000,
* 1.0765 at cap wcs and 0.9229 at bcs (tt, 25 C), with the comparator's pair on p. That takes more
* than the filter's fixed allowance (116 fF in 703 fF when it was sized) suggests. The drawn filter
* carries 163 fF, and the tuned tau moved by under half a point at every corner, so it was kept
* (doc/layout.md). It is a thick-oxide device because
* an lv gate of the same capacitance leaks about 0.1 uA at ff, 1.2 V and 100 C. It is in inversion
* over the whole held range of p.
XCf gnd p gnd gnd sg13_hv_nmos w=9u l=4u m=3 as=2.61p ad=2.61p ps=18.58u pd=18.58u   $ about 470 fF
Cwp p gnd 8f   $ integrator node to the comparator and switches, about 40 um

* STEERING AND RESET
* The replica current always flows, into vdd outside the integration, so the amplifier never leaves
* its loop. The steering pair acts as a cascode on Mf, so the step between its branches is clean.
XMir rb rc_reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMin rb rc_reset gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMjr ib rc_integrate vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMjn ib rc_integrate gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMsi p rc_integrate d gnd sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ long, to hold p within 0.1 mV through the search
XMsd vdd ib d gnd sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpre p rb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ settles p from 0 V within the reset at slow and 100 C

* TAP SELECT
* A binary tree of pmos switches, since every tap sits between 0.6 and 1.1 V. Code k selects tap k.
XMk0p k0b rc_tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk0n k0b rc_tap0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMk1p k1b rc_tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk1n k1b rc_tap1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMk2p k2b rc_tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk2n k2b rc_tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMk3p k3b rc_tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk3n k3b rc_tap3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMk4p k4b rc_tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk4n k4b rc_tap4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XP0 t0 rc_tap0 u0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP1 t1 k0b u0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP2 t2 rc_tap0 u1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP3 t3 k0b u1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP4 t4 rc_tap0 u2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP5 t5 k0b u2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP6 t6 rc_tap0 u3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP7 t7 k0b u3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP8 t8 rc_tap0 u4 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP9 t9 k0b u4 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP10 t10 rc_tap0 u5 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP11 t11 k0b u5 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP12 t12 rc_tap0 u6 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP13 t13 k0b u6 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP14 t14 rc_tap0 u7 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP15 t15 k0b u7 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XQ0 u0 rc_tap1 v0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ1 u1 k1b v0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ2 u2 rc_tap1 v1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ3 u3 k1b v1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ4 u4 rc_tap1 v2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ5 u5 k1b v2 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ6 u6 rc_tap1 v3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XQ7 u7 k1b v3 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XW0 v0 rc_tap2 w0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XW1 v1 k2b w0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XW2 v2 rc_tap2 w1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XW3 v3 k2b w1 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XY0 w0 rc_tap3 y0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XY1 w1 k3b y0 vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

XZ0 y0 rc_tap4 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XZ1 t16 k4b tap vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Cwt tap gnd 5f   $ tree output to the comparator, about 25 um

* COMPARATOR
* Two resistor-loaded pairs ahead of a mirror-loaded one. The first two pairs take their tails from
* nr, a current set by an rppd resistor, so a load drop is set by a ratio of rppd values and grows
* by under 20% where the sheet resistance doubles. The first loads drop 0.20 to 0.24 V with the pair
* fully switched over the corners and 0 to 100 C, so the pair on p stays saturated while p
* integrates down from vdd. With deeper loads that device went into triode near vdd, and its channel
* loaded p by a share that changed along the held range. The first switch to a tap kicks p up by
* about 2.2 mV at tt. The loads are rppd because rhigh falls at the fast corner and 100 C. rc_cmp is
* high when p is below the tap, which is a held level above the tap's threshold.
* Random offset about 2.2 mV at tt and 27 C, 2.5 mV at slow and 100 C and 2.7 mV at fast and 100 C
* with the inputs near the low flag's tap (sigma, 160 kit mismatch samples each). With the amplifier
* that is 3.4%, 4.6% and 3.4% of tau at 3 sigma.
* The first pair adds about 19 fF to p, 0.75 to 0.87% of the integrator's capacitance at a level of
* 0.5 at tt, slow and fast, and 1.1 to 1.2% at levels of 0.4 and 0.8 at tt. None of it follows the
* cmim corner, so XCf must give up the same amount.
XMct ct nr gnd gnd sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u    $ 12 uA
XMc1 xc tap ct gnd sg13_lv_nmos w=16u l=0.75u as=4.64p ad=4.64p ps=32.58u pd=32.58u   $ 12 um2 each, 1.6 mV sigma for the pair
XMc2 yc p ct gnd sg13_lv_nmos w=16u l=0.75u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XRc1 vdd xc gnd rppd w=0.5u l=23.3u   $ 12 k
XRc2 vdd yc gnd rppd w=0.5u l=23.3u

* The second tail is 1.75 times nr. This pair's inputs sit near vdd, and at twice nr it went into
* triode at fast and 100 C, where its gate-source voltage is least.
XMdt dt nr gnd gnd sg13_lv_nmos w=3.5u l=1u as=1.015p ad=1.015p ps=7.58u pd=7.58u    $ 7 uA
XMd1 xd xc dt gnd sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u    $ 2.3 mV sigma for the pair
XMd2 yd yc dt gnd sg13_lv_nmos w=6u l=1u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XRd1 vdd xd gnd rppd w=0.5u l=116.5u   $ 60 k
XRd2 vdd yd gnd rppd w=0.5u l=116.5u

XMet et nb gnd gnd sg13_lv_nmos w=8u l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u    $ 20 uA, for a fast output node
XMe1 xe xd et gnd sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMe2 ze yd et gnd sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMe3 xe xe vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMe4 ze xe vdd vdd sg13_lv_pmos w=8u l=0.5u as=2.32p ad=2.32p ps=16.58u pd=16.58u

XMo1p ob ze vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMo1n ob ze gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMo2p rc_cmp ob vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMo2n rc_cmp ob gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* tail line of the first two stages
* The current is (vdd - Vgs)/R, so the drops follow vdd and Vgs but not the sheet. The resistor is
* long enough that the first loads drop no more at fast and 100 C than they did on nb, because a
* deeper drop there puts the device on p into triode and moves the held level. These two devices
* are placed last so that every other device keeps its mismatch draw.
XRb vdd nr gnd rppd w=0.5u l=400u   $ about 4 uA at tt
XMb4 nr nr gnd gnd sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends rc_tune
