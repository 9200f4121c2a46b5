# Tail filter switch widths rounded with nint

The bank switches were first written with their finger widths rounded in the cell, as `w={nl0*nint(cl0*kw/nl0/10n)*10n}`, so that each finger lands on the 10 nm on which the kit's nmos PCell draws its contacts. ngspice takes `nint`, but signoff's LVS could not size the devices (`cannot work out the size ... it needs plain arithmetic on parameters set in the schematic's files`).

Each finger width is now written in the cell as a number (`wl0 = {nl0*8.28u}`), with the width per farad of its plate kept in the comment beside the switches. A change of a plate's capacitance must now be followed by hand in its switch's finger width. The layout script reads the same lines.
