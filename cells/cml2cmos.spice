.subckt cml2cmos inp inn out vbn vcc vdd gnd
* EMITTER FOLLOWERS AND DIVIDERS
* Each follower runs about 100 uA into a 5.3k and 10.3k rppd divider, which
* puts the lv pair at about 1.0 V common mode. A divider holds that level
* within about 50 mV over the corners, where a shift by a fixed current
* followed vcc and Vbe and starved the pair at slow. The cap_cmim across the
* upper resistor passes the full swing at 2 GHz.
XQ1 vcc inp ep gnd npn13G2 Nx=1
XQ2 vcc inn en gnd npn13G2 Nx=1
XR1 ep sp gnd rppd w=0.5u l=10.06u
XR2 en sn gnd rppd w=0.5u l=10.06u
XR3 sp gnd gnd rppd w=0.5u l=19.7u
XR4 sn gnd gnd rppd w=0.5u l=19.7u
XC1 ep sp cap_cmim w=6u l=6u
XC2 en sn cap_cmim w=6u l=6u

* GAIN STAGE
* 200 uA into 2.5 kohm loads, so the second pair is fully switched
XM1 on sp tail1 gnd sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XM2 op sn tail1 gnd sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XRL1 vdd op gnd rppd w=0.5u l=4.67u
XRL2 vdd on gnd rppd w=0.5u l=4.67u
XMT1 tail1 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* DIFFERENTIAL TO SINGLE ENDED
XM3 mir on tail2 gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM4 amp op tail2 gnd sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM5 mir mir vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XM6 amp mir vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMT2 tail2 vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=2 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* OUTPUT INVERTERS
* The first inverter is sized so that the clock duty cycle stays within 46 to
* 52% over the corners. The last one is sized for the clock instance, which
* drives nine demux18 and word_div, about 200 fF. The second drives the last at
* a fan-out of four. At 2.4 its edge was so sharp that a data instance, which
* drives only one pin and its wire, kicked its output 65 mV past the rails.
XI1N b1 amp gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XI1P b1 amp vdd vdd sg13_lv_pmos w=2.75u l=0.13u as=0.7975p ad=0.7975p ps=6.08u pd=6.08u
XI2N b2 b1 gnd gnd sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XI2P b2 b1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XI3N out b2 gnd gnd sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XI3P out b2 vdd vdd sg13_lv_pmos w=12u l=0.13u as=3.48p ad=3.48p ps=24.58u pd=24.58u
.ends cml2cmos
