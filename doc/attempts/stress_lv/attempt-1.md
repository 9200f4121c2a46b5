# stress_lv, attempt 1

## Design

The first lane's `demux18` and `word_div` were TSPC shift registers and dividers, chosen for speed at 2 GHz at the slow corner.

## Result

The stress bench (`signoff sim signoff/lane.toml stress --corner tt --at vdd=2.625 --at vdd_cmos=1.26 --at temp=T`, schematic, first lane's CI run of 2026-12-20) gave `lv_max_v` 1.57 V at 0 C and 1.50 V at 100 C, against 1.32 V. The worst nodes were floating TSPC nodes of `word_div` and `demux18`, lifted above `vdd` by clock coupling while they held their charge.

## Outcome

Missed. The floating nodes are the cause, so the next attempt removes them.
