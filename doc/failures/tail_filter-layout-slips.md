# Tail filter drawing: decoder ground and main plate strap

Two slips of the first drawings of `layout/tail_filter.py`, each found by `signoff run signoff/tail_filter.toml --only drc,lvs`.

- The decoder's nmos ground rail stopped 1.2 um short of the metal that joins it to the ptap and the ground track. DRC passed, and the LVS check refused the layout because the decoder's sources reached gnd only through the substrate. The rail now runs to the first nmos slot.
- After the main plates were trimmed, the main low plate (18.73 um) was left open from its spine and DRC found a TopMetal1 notch beside it (TM1.b). The kit's cmim PCell draws its top plate's TopMetal1 0.04 um outside the MIM at 10 um, but 0.585 um inside it at this size, and the strap from the spine reached only 0.5 um past the MIM's edge. Each strap now runs to the middle of its plate.
