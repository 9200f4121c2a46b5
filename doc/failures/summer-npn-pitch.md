# Summer npn13G2 pitch and the first DRC run

The first summer layout placed the npn13G2 PCells on a 7 um pitch. The kit's DRC reported pSD.b (minimum pSD space 0.31 um) eleven times, once between each pair of neighbours, because each PCell's pSD frame is 6.7 um wide and a 7 um pitch leaves 0.30 um between frames. The same run found V2.b at the main pair, where the collector's Via2 pair and the load's Via2 triple stood on the same spot at different offsets.

Every npn13G2 now sits on a 6.7 um pitch, where the pSD frames abut and merge, and the load and the collector share one Via2 pair. The Activ rings of neighbours are then 0.4 um apart, which the deck accepts (`signoff run signoff/summer.toml --only drc`, 2026-12-21).

The first LVS match also failed: the base risers of the outermost tap transistors lay 1.4 um beyond the ends of the fp and fn lines, so two bases were left on nets of their own. The tap lines now run 2.5 um past the outer collectors.
