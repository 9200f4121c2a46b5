# stress_lv, attempt 3

## Design

We loaded or removed the gate outputs that attempt 2 found past the rails, and slowed the edges that need not be sharp.

- Each latch of `demux18`'s flop holds its node with a weak inverter (0.15/1 um) straight onto it, which the open transmission gate overdrives. The clocked keeper and its own node, which carried little more than its diffusion, are gone.
- The six equal inverters of `demux18`'s data delay are replaced by one small inverter (0.5/1.2 um) into a 3 by 3 um `cap_cmim` and the 1/2 um driver of the first flop. The delay from `d` to the first flop is about 110 ps at tt, against about 150 ps before, and the shift clock's six stages are unchanged.
- The second output inverter of `cml2cmos` is 1.5/3 um instead of 2.5/5 um, so it drives the last stage at a fan-out of four and a data instance's output edge starts less abruptly.
- The lane deck carries an estimated 20 fF of wire on each branch from its converter to its 1:8 (`b0` to `b7`, `berr`, set in `igura/decks.py`).

Several variants were tried on a deck of the converters, `word_div` and one `demux18` with the lane's loads at tt, 2.625 V, 1.26 V and 0 C, and were dropped:

- A weak keeper in `word_div`'s flop fights its reset NAND. With it, `signoff sim signoff/lane.toml cmos_tb --corner slow` (2026-12-20) moved the word boundary by one clock (`word_load_edges` 6).
- Long-channel stages in the clock chains skewed the duty cycle at slow. In `cmos_tb`'s deck at slow, run to 22 ns with every node saved, the shift clock was high for 177 ps of 500 and the master latch was no longer written, and `cmos_tb` gave 128 bit errors.
- A long-channel last stage of the data delay, driving only the first flop's input, was kicked to 1.426 V by the stress bench at 0 C (same command as below).
- Weak cross-coupled inverters between the two phases of each clock left the 40 ps skew between them as it was.
- A 0.3/0.6 um inverter into a 4 by 4 um capacitor gave the same stress figures (1.372 V at 0 C, 1.375 V at 100 C, same command as below), but `cmos_tb`'s setup margin at slow fell from 225 ps to under 12.5 ps, its bisection step. The inverter's slow edge and the weak keeper's fight slowed the write of the first flop's master at slow.

## Result

`signoff sim signoff/lane.toml stress --corner tt --at vdd=2.625 --at vdd_cmos=1.26 --at temp=T --out build/lv_stressT`, schematic, 2026-12-20, with the shortened runs (active to 12.3 ns, idle to 10 ns):

| Figure | 0 C | 100 C | Attempt 2, 0 C | Attempt 2, 100 C |
|---|---|---|---|---|
| `lv_active_v` (V) | 1.372 | 1.375 | 1.396 | 1.377 |
| `lv_idle_v` (V) | 1.356 | 1.356 | 1.349 | 1.343 |
| `lv_max_v` (V) | 1.372 | 1.375 | 1.396 | 1.377 |
| `vce_max_v` (V) | 1.508 | 1.454 | 1.508 | 1.454 |
| lv devices over 1.32 V, active | 220 | 186 | 317 | 271 |

`signoff sim signoff/lane.toml cmos_tb --corner slow` and `--corner fast` (2026-12-20) met both rows with 0 bit errors in 16 words and 5 word load edges, with a setup margin of 212.5 ps at slow (225 ps before) and 225 ps at fast (200 ps before). The lane bench was not run on this design.

The worst device active is `xw0.xs7.xm1p` at both temperatures: the master node `m1` of the seventh shift flop falls to -0.111 V when the master closes on the falling shift clock. In idle it is the same node in the word register (`xw0.xw3`), -0.096 V on a word clock edge. The data delay and the converters' outputs are now within the limit (1.314 V at most, active at 0 C). What remains is in the flops of the shift and word registers (up to 1.372 V), the third and fourth inverters of the shift clock and `word_div` (1.348 V each).

## Outcome

Missed by 52 mV at 0 C and 55 mV at 100 C, and out of reach after three attempts. What is left is on the internal nodes of the static transmission-gate flops in `demux18` and `word_div`, which pass a rail by 90 to 115 mV on clock and data edges:

- The complementary clock of each flop is made by one more inverter, so it follows the true clock by 40 to 60 ps. The two halves of a transmission gate then couple their gate edges into the stored node one after the other instead of cancelling, and a latch node that holds its value through a weak keeper has nothing to stop the first kick.
- `m2` and `s1` drive the next latch's gate diffusion only while that latch is closed, so each is loaded by less than its own driver's channel.

Bringing every one of several hundred nodes within 60 mV of the rails needs another flop, with clock phases generated with matched edges at every corner and every internal node loaded several times its driver's channel, and then a new timing of the 1:8 and `word_div` at slow. That is a redesign of the CMOS block rather than a repair. The row stands pending as out of reach, with `doc/failures/cmos-miller-overshoot.md`.
