# Trim search railed at an end code it had reached

`trim_search` flagged every search that ended on code 0 or 63 as railed and put the trim back to 32. Code 0 is never tried by the six bits, and code 63 is kept whenever its trial gives a bare majority of ones, so a sampler cancelled at either end was sent to mid-scale. In `trim_in_range_at_both_end_codes` on the old RTL (2026-12-21), offsets a fifth of a code inside both ends railed to 32.

## Fix

A search that ends on 0 tries code 0 once more, and `trim_judge` reports whether three quarters of the bits or more fell on the side of its vote. An end code is railed only when its own trial still leans outward that strongly. The case then gives trims 63 and 0 with no railed bit, and offsets a code beyond the ends still rail. The trim search's own bench (`tests/rtl/trim_search_tb.sv`) models a slicer that splits its decisions within a quarter step of its balance and checks all 274 searches against the rule.
