* two levels of subcircuits, for the netlist walker
.subckt inner a b vcc gnd
XQ1 vcc a mid gnd npn13G2 Nx=1
XM1 mid b gnd gnd sg13_lv_nmos w=1u l=0.13u
+ as=0.29p ad=0.29p
R1 mid b 1k
.ends inner
.subckt outer in out vcc gnd
Xi1 in node vcc gnd inner
Xi2 node out vcc gnd inner
.ends outer
