.subckt tail_filter dp dn fp fn rc0 rc1 rc2 rc3 vbn vcc vdd gnd

* TIME CONSTANT
* Nominal tail time constant at code 1000, set here and only here from the summer's tail after the
* CTLE at tt. The study bench target (signoff sim signoff/studies/studies.toml target --corner tt,
* schematic, 2026-12-21) fits 445 ps to the cursors h3 to h16, and with its tap record stretched the
* model's eye stays within 0.6 mV of its 159.4 mV peak from 450 to 600 ps, against 144.3 mV at 250 ps.
* 450 ps is the short end of that plateau, where the losses against the fixed code at slow and fast
* were smallest together (doc/equalisation.md).
.param tau_tail = 450p
.param rfilt = 640      $ XRp, XRn below
.param cnom = {tau_tail/rfilt}
.param cdens = 1.53e-3  $ cap_cmim F/m2 with its fringe, at 5 to 20 um sides

* The tap bases, the buffer collector, the off switches and the plate leaks add to every code, so
* this fixed capacitance is taken from the two main plates. The unselected low bank carries twice
* the off-state capacitance of the unselected high bank, so each bank has its own allowance.
* An off switch also keeps about 7% of its plate, and an unselected bank's leaks shunt the filter
* resistor, which both shorten every binary step. The binary plates are drawn kbin over their nominal
* values, which puts codes 1001 and 1010 at 1.117 and 1.234 times code 1000 in filter runs at tt.
* The drawn filter node carries wire that the schematic lacks: 27 fF a side in the extracted layout,
* 16 fF to gnd, mostly the TopMetal1 spine, and 10.5 fF to the bank's own bottom plates. The off
* plates' bottom nodes gain wire too. Extracted, filter_tb at tt runs 30 ps slower than this schematic
* at codes 1000 and 0000, 47 and 48 fF at the filter resistor, so both allowances carry that much.
.param cpar_low = {116.4f + 47f} $ at codes 1000 to 1111
.param cpar_high = {137f + 48f} $ at codes 0000 to 0111
.param kbin = 1.06
.param cl0 = {cnom - cpar_low}
.param cl1 = {kbin*cnom/2}
.param cl2 = {kbin*cnom/4}
.param cl3 = {kbin*cnom/8}
.param ch0 = {cnom*2/3 - cpar_high}
.param ch1 = {kbin*cnom/6}
.param ch2 = {kbin*cnom/12}
.param ch3 = {kbin*cnom/24}

* BUFFER
* dp high pulls fn low, so fp-fn follows the decided data.
XQ1 fn dp et gnd npn13G2 Nx=1
XQ2 fp dn et gnd npn13G2 Nx=1
XMt et vbn gnd gnd sg13_hv_nmos w=5u l=0.5u m=3 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* FILTER RESISTORS
* 300 uA through 640 ohm gives 190 mV of swing a side. The shared 350 ohm drops the common
* mode by 105 mV, which splits the forward Vbc evenly between this pair and the tap pair.
XRp fp cm gnd rppd w=2u l=4.71u
XRn fn cm gnd rppd w=2u l=4.71u
XRcm vcc cm gnd rppd w=2u l=2.45u

* LOW-RC BANK
XClp0 fp blp0 cap_cmim w={sqrt(cl0/cdens)} l={sqrt(cl0/cdens)}
XClp1 fp blp1 cap_cmim w={sqrt(cl1/cdens)} l={sqrt(cl1/cdens)}
XClp2 fp blp2 cap_cmim w={sqrt(cl2/cdens)} l={sqrt(cl2/cdens)}
XClp3 fp blp3 cap_cmim w={sqrt(cl3/cdens)} l={sqrt(cl3/cdens)}
XCln0 fn bln0 cap_cmim w={sqrt(cl0/cdens)} l={sqrt(cl0/cdens)}
XCln1 fn bln1 cap_cmim w={sqrt(cl1/cdens)} l={sqrt(cl1/cdens)}
XCln2 fn bln2 cap_cmim w={sqrt(cl2/cdens)} l={sqrt(cl2/cdens)}
XCln3 fn bln3 cap_cmim w={sqrt(cl3/cdens)} l={sqrt(cl3/cdens)}

* HIGH-RC BANK
XChp0 fp bhp0 cap_cmim w={sqrt(ch0/cdens)} l={sqrt(ch0/cdens)}
XChp1 fp bhp1 cap_cmim w={sqrt(ch1/cdens)} l={sqrt(ch1/cdens)}
XChp2 fp bhp2 cap_cmim w={sqrt(ch2/cdens)} l={sqrt(ch2/cdens)}
XChp3 fp bhp3 cap_cmim w={sqrt(ch3/cdens)} l={sqrt(ch3/cdens)}
XChn0 fn bhn0 cap_cmim w={sqrt(ch0/cdens)} l={sqrt(ch0/cdens)}
XChn1 fn bhn1 cap_cmim w={sqrt(ch1/cdens)} l={sqrt(ch1/cdens)}
XChn2 fn bhn2 cap_cmim w={sqrt(ch2/cdens)} l={sqrt(ch2/cdens)}
XChn3 fn bhn3 cap_cmim w={sqrt(ch3/cdens)} l={sqrt(ch3/cdens)}

* BANK SWITCHES
* lv switches for their low Ron*Coff, which the tau range needs. An off switch's drain junction holds
* its plate above -0.6 V, and the plate leaks below hold it near gnd. The width is 92 um per pF
* of its plate, Ron*C about 7.5 ps, twice what the range needed at 250 ps, so Ron*C is under 2% of tau
* at code 1000, and the main switch makes 1.1% of tau there. Ron rises about 25% from 0 to 100 C,
* which a frozen code cannot follow.
* Each switch is drawn as ng fingers of 9 um at most, which the plates beside them allow. A finger is
* that width over ng, rounded to the 10 nm on which the kit's PCell draws contacts.
.param nl0 = 6
.param nl1 = 4
.param nl2 = 2
.param nl3 = 2
.param nh0 = 4
.param nh1 = 2
.param nh2 = 1
.param nh3 = 1
.param wl0 = {nl0*8.28u}
.param wl1 = {nl1*8.57u}
.param wl2 = {nl2*8.57u}
.param wl3 = {nl3*4.29u}
.param wh0 = {nh0*6.53u}
.param wh1 = {nh1*5.71u}
.param wh2 = {nh2*5.71u}
.param wh3 = {nh3*2.86u}
XSlp0 blp0 sl0 gnd gnd sg13_lv_nmos w={wl0} l=0.13u ng={nl0} as={wl0*0.29u} ad={wl0*0.29u} ps={2*(wl0+0.29u)} pd={2*(wl0+0.29u)}
XSlp1 blp1 sl1 gnd gnd sg13_lv_nmos w={wl1} l=0.13u ng={nl1} as={wl1*0.29u} ad={wl1*0.29u} ps={2*(wl1+0.29u)} pd={2*(wl1+0.29u)}
XSlp2 blp2 sl2 gnd gnd sg13_lv_nmos w={wl2} l=0.13u ng={nl2} as={wl2*0.29u} ad={wl2*0.29u} ps={2*(wl2+0.29u)} pd={2*(wl2+0.29u)}
XSlp3 blp3 sl3 gnd gnd sg13_lv_nmos w={wl3} l=0.13u ng={nl3} as={wl3*0.29u} ad={wl3*0.29u} ps={2*(wl3+0.29u)} pd={2*(wl3+0.29u)}
XSln0 bln0 sl0 gnd gnd sg13_lv_nmos w={wl0} l=0.13u ng={nl0} as={wl0*0.29u} ad={wl0*0.29u} ps={2*(wl0+0.29u)} pd={2*(wl0+0.29u)}
XSln1 bln1 sl1 gnd gnd sg13_lv_nmos w={wl1} l=0.13u ng={nl1} as={wl1*0.29u} ad={wl1*0.29u} ps={2*(wl1+0.29u)} pd={2*(wl1+0.29u)}
XSln2 bln2 sl2 gnd gnd sg13_lv_nmos w={wl2} l=0.13u ng={nl2} as={wl2*0.29u} ad={wl2*0.29u} ps={2*(wl2+0.29u)} pd={2*(wl2+0.29u)}
XSln3 bln3 sl3 gnd gnd sg13_lv_nmos w={wl3} l=0.13u ng={nl3} as={wl3*0.29u} ad={wl3*0.29u} ps={2*(wl3+0.29u)} pd={2*(wl3+0.29u)}
XShp0 bhp0 sh0 gnd gnd sg13_lv_nmos w={wh0} l=0.13u ng={nh0} as={wh0*0.29u} ad={wh0*0.29u} ps={2*(wh0+0.29u)} pd={2*(wh0+0.29u)}
XShp1 bhp1 sh1 gnd gnd sg13_lv_nmos w={wh1} l=0.13u ng={nh1} as={wh1*0.29u} ad={wh1*0.29u} ps={2*(wh1+0.29u)} pd={2*(wh1+0.29u)}
XShp2 bhp2 sh2 gnd gnd sg13_lv_nmos w={wh2} l=0.13u ng={nh2} as={wh2*0.29u} ad={wh2*0.29u} ps={2*(wh2+0.29u)} pd={2*(wh2+0.29u)}
XShp3 bhp3 sh3 gnd gnd sg13_lv_nmos w={wh3} l=0.13u ng={nh3} as={wh3*0.29u} ad={wh3*0.29u} ps={2*(wh3+0.29u)} pd={2*(wh3+0.29u)}
XShn0 bhn0 sh0 gnd gnd sg13_lv_nmos w={wh0} l=0.13u ng={nh0} as={wh0*0.29u} ad={wh0*0.29u} ps={2*(wh0+0.29u)} pd={2*(wh0+0.29u)}
XShn1 bhn1 sh1 gnd gnd sg13_lv_nmos w={wh1} l=0.13u ng={nh1} as={wh1*0.29u} ad={wh1*0.29u} ps={2*(wh1+0.29u)} pd={2*(wh1+0.29u)}
XShn2 bhn2 sh2 gnd gnd sg13_lv_nmos w={wh2} l=0.13u ng={nh2} as={wh2*0.29u} ad={wh2*0.29u} ps={2*(wh2+0.29u)} pd={2*(wh2+0.29u)}
XShn3 bhn3 sh3 gnd gnd sg13_lv_nmos w={wh3} l=0.13u ng={nh3} as={wh3*0.29u} ad={wh3*0.29u} ps={2*(wh3+0.29u)} pd={2*(wh3+0.29u)}

* PLATE LEAKS
* An off switch leaves its plate with no DC path, so at power-up the plate follows the filter node to
* about 2 V and holds it across an lv device. Each plate leaks to gnd through rhigh with a time
* constant near tleak, which puts a plate under 1 V about 8.5 ns after a 0.3 ns supply ramp. The
* leaks of the unselected plates take up to 12% of the filter conductance, so the last tenth of a
* step settles over about 10 ns. tleak cannot grow with tau, since the plates must be under the lv
* limit 8 ns after power-up. rhigh is five times shorter than rppd and adds about 1 fF a plate.
.param tleak = 8n
.param rmax = 100k
.param rsq = 1360     $ rhigh ohm/sq at typ, 0.46 um wide as drawn at 0.5 um
.param rl0 = {min(tleak/cl0, rmax)}
.param rl1 = {min(tleak/cl1, rmax)}
.param rl2 = {min(tleak/cl2, rmax)}
.param rl3 = {min(tleak/cl3, rmax)}
.param rh0 = {min(tleak/ch0, rmax)}
.param rh1 = {min(tleak/ch1, rmax)}
.param rh2 = {min(tleak/ch2, rmax)}
.param rh3 = {min(tleak/ch3, rmax)}
XRlp0 blp0 gnd gnd rhigh w=0.5u l={rl0/rsq*0.46u}
XRlp1 blp1 gnd gnd rhigh w=0.5u l={rl1/rsq*0.46u}
XRlp2 blp2 gnd gnd rhigh w=0.5u l={rl2/rsq*0.46u}
XRlp3 blp3 gnd gnd rhigh w=0.5u l={rl3/rsq*0.46u}
XRln0 bln0 gnd gnd rhigh w=0.5u l={rl0/rsq*0.46u}
XRln1 bln1 gnd gnd rhigh w=0.5u l={rl1/rsq*0.46u}
XRln2 bln2 gnd gnd rhigh w=0.5u l={rl2/rsq*0.46u}
XRln3 bln3 gnd gnd rhigh w=0.5u l={rl3/rsq*0.46u}
XRhp0 bhp0 gnd gnd rhigh w=0.5u l={rh0/rsq*0.46u}
XRhp1 bhp1 gnd gnd rhigh w=0.5u l={rh1/rsq*0.46u}
XRhp2 bhp2 gnd gnd rhigh w=0.5u l={rh2/rsq*0.46u}
XRhp3 bhp3 gnd gnd rhigh w=0.5u l={rh3/rsq*0.46u}
XRhn0 bhn0 gnd gnd rhigh w=0.5u l={rh0/rsq*0.46u}
XRhn1 bhn1 gnd gnd rhigh w=0.5u l={rh1/rsq*0.46u}
XRhn2 bhn2 gnd gnd rhigh w=0.5u l={rh2/rsq*0.46u}
XRhn3 bhn3 gnd gnd rhigh w=0.5u l={rh3/rsq*0.46u}

* CODE DECODE
* sl0 = rc3, sh0 = not rc3, slk = rc3 and rc(3-k), shk = not rc3 and rc(3-k)
XMi3p rb3 rc3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMi3n rb3 rc3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi2p rb2 rc2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi2n rb2 rc2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi1p rb1 rc1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi1n rb1 rc1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMi0p rb0 rc0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMi0n rb0 rc0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XMl0p sl0 rb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl0n sl0 rb3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMh0p sh0 rc3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh0n sh0 rc3 gnd gnd sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* NOR2 gates, series pmos then parallel nmos
XMl1pa xl1 rb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl1pb sl1 rb2 xl1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl1na sl1 rb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMl1nb sl1 rb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMl2pa xl2 rb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl2pb sl2 rb1 xl2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl2na sl2 rb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMl2nb sl2 rb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMl3pa xl3 rb3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl3pb sl3 rb0 xl3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMl3na sl3 rb3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMl3nb sl3 rb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

XMh1pa xh1 rc3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh1pb sh1 rb2 xh1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh1na sh1 rc3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMh1nb sh1 rb2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMh2pa xh2 rc3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh2pb sh2 rb1 xh2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh2na sh2 rc3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMh2nb sh2 rb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMh3pa xh3 rc3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh3pb sh3 rb0 xh3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMh3na sh3 rc3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMh3nb sh3 rb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends tail_filter
