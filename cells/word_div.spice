.subckt word_div_flop d q ck ckb rst rstb vdd gnd
* Takes d on the rising ck. Every node is driven in both clock phases. The NAND in the
* master and the NOR in the slave hold q low during rst whether the clock runs or not.
* MASTER, OPEN WHILE CK IS LOW
Xm1n m1 ckb d gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xm1p m1 ck d vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xm2a m2 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xm2b m2 rstb vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xm2c m2 m1 m2x gnd sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xm2d m2x rstb gnd gnd sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
Xm3n m3 m2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xm3p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xm4n m1 ck m3 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xm4p m1 ckb m3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* SLAVE, OPEN WHILE CK IS HIGH
Xs1n s1 ck m2 gnd sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xs1p s1 ckb m2 vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
Xs2a s2x rst vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xs2b q s1 s2x vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xs2c q s1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xs2d q rst gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xs3n s3 q gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xs3p s3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xs4n s1 ckb s3 gnd sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xs4p s1 ck s3 vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends word_div_flop

.subckt word_div ck ckw rst vdd gnd
* CLOCK AND RESET BUFFERS
Xc1n ckb ck gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc1p ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xc2n ckl ckb gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xc2p ckl ckb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xr1n rstb rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xr1p rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DIVIDE BY 8
* Twisted ring of four flops on the rising ck. rst clears every flop, so q1 and ckw rise on
* the first rising ck after rst falls and fall on the fifth.
Xf1 q4b q1 ckl ckb rst rstb vdd gnd word_div_flop
Xf2 q1 q2 ckl ckb rst rstb vdd gnd word_div_flop
Xf3 q2 q3 ckl ckb rst rstb vdd gnd word_div_flop
Xf4 q3 q4 ckl ckb rst rstb vdd gnd word_div_flop
Xt4n q4b q4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xt4p q4b q4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* WORD CLOCK DRIVER
* nine demux18 word-clock pins and their wires, about 110 fF
Xo1n o1 q1 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xo1p o1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xo2n ckw o1 gnd gnd sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xo2p ckw o1 vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
.ends word_div
