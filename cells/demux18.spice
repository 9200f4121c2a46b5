.subckt demux18_flop d q ck ckb vdd gnd
* Takes d on the falling ck. Every node is driven in both clock phases, so none can be
* lifted above vdd by clock coupling as the dynamic nodes of a TSPC flop were. Each latch
* holds its node with a weak inverter straight onto it, which the open gate overdrives. A
* clocked keeper needs a node of its own, loaded by little more than its diffusion, and
* that node overshot the rails by 130 mV on every edge of the latch's output.
* MASTER, OPEN WHILE CK IS HIGH
Xm1n m1 ck d gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xm1p m1 ckb d vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xm2n m2 m1 gnd gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xm2p m2 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xm3n m1 m2 gnd gnd sg13_lv_nmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ W/L a thirtieth of the open gate's
Xm3p m1 m2 vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* SLAVE, OPEN WHILE CK IS LOW
Xs1n s1 ckb m2 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xs1p s1 ck m2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xs2n q s1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ next flop, a word-register input and wire
Xs2p q s1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xs3n s1 q gnd gnd sg13_lv_nmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
Xs3p s1 q vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends demux18_flop

.subckt demux18 d ck ckw q0 q1 q2 q3 q4 q5 q6 q7 vdd gnd
* SHIFT CLOCK
* Six stages on ck delay the shift by about as much as word_div and the word clock
* buffer delay the load, so the load stays between two shifts at every corner.
Xc1n c1 ck gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ the pin is shared by nine 1:8s, so its gate is kept small
Xc1p c1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc2n c2 c1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xc2p c2 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc3n c3 c2 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc3p c3 c2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xc4n c4 c3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc4p c4 c3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xc5n ckbs c4 gnd gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ 8 flops, 14 um of clocked gate on each phase
Xc5p ckbs c4 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
Xc6n cks ckbs gnd gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xc6p cks ckbs vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
Cwcks cks gnd 12f     $ clock wire along eight flops, about 60 um
Cwckbs ckbs gnd 12f

* DATA DELAY
* One small inverter into a capacitor delays d by about 110 ps at tt, so the first flop
* samples it in the later half of the bit, as the chain of six equal inverters before it
* did. Its slow edge replaces that chain, each inverter of which kicked the next past the
* rails.
Xd1n d1 d gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small against its load, so the pin's sharp edge hardly kicks d1
Xd1p d1 d vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XCd1 d1 gnd cap_cmim w=3u l=3u   $ about 14 fF, as 0.3/0.6 um into 4 by 4 um left no setup margin at slow
Xd6n d6 d1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xd6p d6 d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* WORD CLOCK
* Sized like the shift clock, so the load edge is as sharp as a shift.
Xw1n w1 ckw gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xw1p w1 ckw vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xw2n w2 w1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xw2p w2 w1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xw3n ckwbs w2 gnd gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xw3p ckwbs w2 vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
Xw4n ckws ckwbs gnd gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
Xw4p ckws ckwbs vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
Cwckws ckws gnd 12f   $ clock wire along eight flops, about 60 um
Cwckwbs ckwbs gnd 12f

* SHIFT REGISTER AT 2 GHZ
* r8 holds the earliest bit of the word
Xs1 d6 r1 cks ckbs vdd gnd demux18_flop
Xs2 r1 r2 cks ckbs vdd gnd demux18_flop
Xs3 r2 r3 cks ckbs vdd gnd demux18_flop
Xs4 r3 r4 cks ckbs vdd gnd demux18_flop
Xs5 r4 r5 cks ckbs vdd gnd demux18_flop
Xs6 r5 r6 cks ckbs vdd gnd demux18_flop
Xs7 r6 r7 cks ckbs vdd gnd demux18_flop
Xs8 r7 r8 cks ckbs vdd gnd demux18_flop

* WORD REGISTER
* loads on the falling ckw, between two shifts
Xw0 r8 q0 ckws ckwbs vdd gnd demux18_flop
Xw1 r7 q1 ckws ckwbs vdd gnd demux18_flop
Xw2 r6 q2 ckws ckwbs vdd gnd demux18_flop
Xw3 r5 q3 ckws ckwbs vdd gnd demux18_flop
Xw4 r4 q4 ckws ckwbs vdd gnd demux18_flop
Xw5 r3 q5 ckws ckwbs vdd gnd demux18_flop
Xw6 r2 q6 ckws ckwbs vdd gnd demux18_flop
Xw7 r1 q7 ckws ckwbs vdd gnd demux18_flop
.ends demux18
