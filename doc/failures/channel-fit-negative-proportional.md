# Channel generator dropped poles on a dielectric-heavy line

With the same 16 dB at 8 GHz but more of it in the dielectric (loss tangent 0.022, Rs = 3.0 mohm/m/sqrt(Hz)) and a smaller connector (0.12 pF, 0.4 nH), vector fitting at 4 and 3 real poles returned a small negative proportional term on both the series and the shunt response. The generator took that as unrealisable and fell back to 2 poles, whose start fits had an RMS error of 4.3 % (series) and 4.7 % (shunt) against a tolerance of 2 %.

Cause: the ladder is fitted with the bulk delay taken out, so what remains is a small inductance and capacitance per meter that still fall with frequency at the top of the fit band, from the skin reactance and the dielectric's dispersion. On the lossier laminate they fall faster there (4.13 against 4.28 nH/m at 30 GHz, with both at 5.40 nH/m at 20 GHz), and vector fitting reaches that slope with a small negative constant L and C beneath positive branches. Dropping a pole removes a branch that the shape needs.

Fix: a negative proportional term or branch no longer drops a pole. The same poles are fitted again by bounded least squares, starting from the vector fit's poles and branches, with every pole, branch and proportional term held positive. The split keeps 4 poles at 1.2 % and 1.3 % RMS, and its refined ladder matches the target pulse within the pulse test's tolerance. The main line never takes this path, and its netlist is unchanged. The split is kept as a test case.
