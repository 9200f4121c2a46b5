# Tail filter plates float across the lv bank switches

The lane's stress bench (2.625 V, 100 C, tt, supplies ramped in 0.3 ns, measured after 3.5 ns) found 2.05 V active and 2.15 V idle across the lv bank switches of `tail_filter` (`xfilt.xshn0`, `xfilt.xshp0`), against the 1.32 V limit for an sg13_lv device.

An unselected plate had no DC path. At power-up it followed its top plate, the filter node at about 2.2 V, and only junction leakage brought it down again. The power-up check in `filter_tb` showed the plates still at 1.8 V after 11.5 ns.

Each plate now leaks to gnd through a short rhigh sized for a time constant of about 8 ns with its cap (25 k on the main low plate, at most 100 k on the small ones). rhigh was chosen over rppd because it is five times shorter, so its body adds about 1 fF per plate. The dpantenna clamps were removed, since the switch's drain junction already holds a plate above ground less a diode drop. An unselected bank now loads the filter node with up to 7% of its conductance at 0000, which shows as a slow settling of the last few percent of the step over about 10 ns. The fixed capacitance taken from the main plates went from 70 fF to 77 fF.

`filter_tb` at tt now gives plate voltages under 1.32 V from about 4.5 ns and under 1 V from about 8.5 ns after the ramp. The lv measurement in the stress bench must start later to match (see the `tail_filter` report).
