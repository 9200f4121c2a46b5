# Tail filter bank range compressed by fixed capacitance

The first cut of `tail_filter` gave time constants of 218, 288 and 462 ps at codes 0000, 1000 and 1111 in `filter_tb` at tt, against 167, 250 and 469 ps intended. The ratio between the end codes was 2.1 instead of 2.8, so the bank could not cover a resistor 50% high.

About 100 fF per side sat on the filter node at every code: the summer's six tap-slice bases (about 28 fF), the off bank switches and the buffer collector (about 40 fF), and the 500 k rhigh plate leaks (about 35 fF through the off plates, since a long rhigh carries about 0.1 fF per um).

The leaks were replaced by small dpantenna clamps from each plate to ground, which hold an unselected plate within a diode drop of ground while the supply comes up and add about 1 fF. The remaining fixed capacitance (70 fF) is taken from the two main plates, and the binary plates keep their nominal values. `filter_tb` at tt then gave 172, 251 and 459 ps.
