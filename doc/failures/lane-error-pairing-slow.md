# Lane: an error bit against its summer sample at slow after the logic's repairs

In the CI run of 2026-12-21 on commit ca8ac30 the lane bench at slow read `error_pair_mismatches = 1` against the row's 0 (`error_pairing`), with no bit error in 164 bits. The same row read 0 at every corner in the CI run of 4c3234e, before the logic's repairs. The run of ca8ac30 trained, at slow, h1 37, tail 12 and dlev 52 with the trims 29, 31, 29, 31 and 27, against h1 40, tail 17 and dlev 53 before, and the model eye at the trained codes fell from 128.9 to 122.4 mV (best codes 130.0 mV in both). An earlier run of the same day with the serial LMS trained tail 4 at slow and also read one mismatch.

What changed in the training between the two runs: the harness now decides each word on the codes of 5 word clocks before (TR-4), `DWELL_SETTLE` and `TRIM_SETTLE` reset to 6, the dwell's counter adds the clocks of the `dlev` output and the word register, the judges count a word a clock later and hold at a step's start, and the trim search tries code 0 once more. On the tt front the parallel vote still trained the tail to 22 against a best of 23 (scratch training of 2026-12-21), so the slow corner's front is where the training moved.

Scratch trainings of the slow front of that CI run (`igura.train.train`, seed 1, the model bench's held level, 2026-12-21) took the changes back in turn:

| Logic | h1 | tail | dlev | model eye (mV) |
|---|---|---|---|---|
| as committed | 37 | 12 | 52 | 122.4 |
| harness deciding on the codes of 2 word clocks before | 37 | 12 | 52 | 122.4 |
| `TRIM_SETTLE` reset to 4 | 38 | 12 | 53 | 122.4 |
| `DWELL_SETTLE` reset to 3 | 41 | 16 | 54 | 128.0 |
| both reset values as before | 41 | 16 | 54 | 128.0 |
| the RTL and harness of 2971041 | 40 | 17 | 53 | 128.9 |
| the model's best codes | 36 | 20 | 52 | 130.0 |

The longer dwell settling is what moves the training. It takes h1 toward the model's best, as TR-4 foresaw, but it takes the tail further from it, so the stale votes that TR-4 removed were covering another bias of the tail's vote at slow. Not repaired in this session. The next step is to find that bias in the tail's vote with the stale votes gone, and to read the mismatching error bit's margin against its level in the lane bench's record.
