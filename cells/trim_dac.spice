.subckt trim_dac b0 b1 b2 b3 b4 b5 outp outn vbn vdd gnd

* REFERENCE
* One unit tail at vbn sets the 100 uA full scale. The pmos mirror and the nmos gate line
* are kept small so the reference follows vbn within about 2 ns of power-up: the line
* holds 126 fingers of 0.5 um2, charged by 100 uA.
XMref pr vbn gnd gnd sg13_hv_nmos w=5u l=0.5u as=1.45p ad=1.45p ps=10.58u pd=10.58u
XMpr pr pr vdd vdd sg13_lv_pmos w=40u ng=8 l=0.3u as=11.6p ad=11.6p ps=80.58u pd=80.58u   $ Vsg 0.5 V, the unit tail keeps 0.6 V at 1.14 V
XMpm nr pr vdd vdd sg13_lv_pmos w=40u ng=8 l=0.3u as=11.6p ad=11.6p ps=80.58u pd=80.58u

* UNIT SOURCES
* 63 unit fingers (0.5 um by 1 um) in the diode, so the six bits always sum to the reference
* current. Fingers of one unit width, not m, scale the devices: an m on a device line is
* lost once any instance of this cell carries its own m (the x4 and x8 DACs), and unequal
* finger widths break the ratios. The 1 um length keeps the drain-voltage error between
* the diode and the sources at the cascode level small at the corners.
XMnr nr nr gnd gnd sg13_lv_nmos w=31.5u ng=63 l=1u as=9.135p ad=9.135p ps=63.58u pd=63.58u
XMs0 s0 nr gnd gnd sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMs1 s1 nr gnd gnd sg13_lv_nmos w=1u ng=2 l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMs2 s2 nr gnd gnd sg13_lv_nmos w=2u ng=4 l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs3 s3 nr gnd gnd sg13_lv_nmos w=4u ng=8 l=1u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMs4 s4 nr gnd gnd sg13_lv_nmos w=8u ng=16 l=1u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMs5 s5 nr gnd gnd sg13_lv_nmos w=16u ng=32 l=1u as=4.64p ad=4.64p ps=32.58u pd=32.58u

* BIT INVERTERS
XMi0p c0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi0n c0 b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi1p c1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1n c1 b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi2p c2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi2n c2 b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi3p c3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi3n c3 b3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi4p c4 b4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi4n c4 b4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi5p c5 b5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi5n c5 b5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* STEERING SWITCHES
* a set bit steers its current to outp, a clear one to outn, and switch widths
* follow the bit so every source sees the same drop
XMp0 cp b0 s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMn0 cn c0 s0 gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMp1 cp b1 s1 gnd sg13_lv_nmos w=1u ng=2 l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMn1 cn c1 s1 gnd sg13_lv_nmos w=1u ng=2 l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMp2 cp b2 s2 gnd sg13_lv_nmos w=2u ng=4 l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMn2 cn c2 s2 gnd sg13_lv_nmos w=2u ng=4 l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMp3 cp b3 s3 gnd sg13_lv_nmos w=4u ng=8 l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMn3 cn c3 s3 gnd sg13_lv_nmos w=4u ng=8 l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMp4 cp b4 s4 gnd sg13_lv_nmos w=8u ng=16 l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMn4 cn c4 s4 gnd sg13_lv_nmos w=8u ng=16 l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMp5 cp b5 s5 gnd sg13_lv_nmos w=16u ng=32 l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u
XMn5 cn c5 s5 gnd sg13_lv_nmos w=16u ng=32 l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u

* CASCODES
* hv devices take the 2.3 V of the load nodes. They are kept small because their
* drains load the sampler preamp (an x4 DAC is four of them). That leaves cp and cn
* near 0.25 V at full current in the slow corner, which the 2 um unit fingers need.
XMcp outp vdd cp gnd sg13_hv_nmos w=20u ng=4 l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
XMcn outn vdd cn gnd sg13_hv_nmos w=20u ng=4 l=0.5u as=5.8p ad=5.8p ps=40.58u pd=40.58u
.ends trim_dac
