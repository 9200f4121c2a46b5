# Lane: an error bit against its summer sample at slow after the logic's repairs

In the CI run of 2026-12-21 on commit ca8ac30 the lane bench at slow read `error_pair_mismatches = 1` against the row's 0 (`error_pairing`), with no bit error in 164 bits. The same row read 0 at every corner in the CI run of 4c3234e, before the logic's repairs. The run of ca8ac30 trained, at slow, h1 37, tail 12 and dlev 52, against h1 40, tail 17 and dlev 53 before, and the model eye at the trained codes fell from 128.9 to 122.4 mV (best codes 130.0 mV in both).

## The tail's training

Scratch trainings of the slow front of that CI run (`igura.train.train`, the model bench's held level, 2026-12-21) took the logic's changes back in turn, and the longer dwell settling of TR-4 was what moved the tail (12 with `DWELL_SETTLE` 6, 16 with 3). Its stale votes had covered a bias of the tail's vote on PRBS7. With the host sending PRBS31 the same RTL trained the tail to 21, 20 and 19 (seeds 1 to 3, model eye 129.7 to 130.0 mV) where PRBS7 trained 12, 13 and 15. The lane and model benches now train on PRBS31 (doc/logic.md, Training).

The lane at slow on the PRBS31 codes (h1 38, tail 21, dlev 52; `signoff sim signoff/lane.toml lane --corner slow --out build/lane_slow31`, schematic summer and filter) still read one mismatch, on the same bit, so the training was not the whole cause.

## The error sampler

The slow PRBS deck of that run was run again with every sampler's output and the error sampler's DAC currents probed (scratch runs of 2026-12-21). Over all 82 even bits, not only the quarter of them that reaches the error branch, 3 of the 63 error decisions more than 20 mV from the level disagreed with the summer at the sampling instant:

- Bits 42 and 62 (24 and 21 mV under the level, read 1) came while the dlev DAC was still rising. Its differential current, averaged over 0.5 ns, was 306 of its final 432 uA at 5 ns and 392 at 6 ns, so the error threshold sat 34 and 11 mV under the settled level that the check used. Bit 62 is the one that the error branch carries, and the lane judged error bits from bit 32 on.
- Bit 152 (21 mV above the level, read 0) came after the DACs settle, and with the summer read 3 to 9 ps before the clock's crossing so did bits 168 and 188 (20 to 23 mV above, read 0). All three are class-11 bits after lower samples. The error sampler's preamp loads carry the error level's x8 DAC, ten cascode drains against a data sampler's six, and at 200 ohm the load voltage still held much of the bit before.

## Fix

- The lane judges error bits only after every DAC has settled (`DAC_SETTLED`, 8 ns), as the settled PRBS count does, because the level it compares with is the settled one. The judged bits run on into the pattern's tail as far as the run has their sampling instants, so 10 or 11 bits are judged at each corner.
- That alone was not enough. The CI run of bf62b18 (2026-12-22) read one mismatch at slow again, on bit 126, a class-11 bit before a falling edge: 22 mV under the level at the sampling instant, 4 mV over it 20 ps before, after two error decisions of 1. The error sampler's memory and the lag of its preamp were what the check met.
- `cells/error_sampler.spice`: the sampler with 100 ohm preamp loads under a shared 50 ohm, which halves the loads' time constant and keeps their common mode. In the probed slow deck none of its 41 decisions after the DACs settle disagreed with the summer, read at the sampling instant or 3 to 9 ps before it. The lower loads also halve the preamp's gain, and with the gain stage as in a data sampler the latch's offset and memory referred to the input doubled: the offset bench at tt failed on 2 of its 20 seeds, whose error sampler's latch offset lay beyond the bench's search, and a wider search then showed the error sampler deciding wrong on the summer held 4 mV from its threshold (`mux_decisions`, 3 of 4 seeds). The gain stage's tail is therefore doubled, which doubles its gain at the same load time constant and restores the gain ahead of the master. With the pair left at Nx=1, seed 11 of the offset bench at tt put the error sampler's threshold near +66 mV, beyond the sweep, and its gain stage's output drifted by 50 mV while the input was held (`signoff sim signoff/lane.toml offset --corner tt`, 2026-12-22). We take that to be the pair's self-heating at twice a data sampler's current density, and the pair is Nx=2.
