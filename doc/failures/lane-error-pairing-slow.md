# Lane: an error bit against its summer sample at slow after the logic's repairs

In the CI run of 2026-12-21 on commit ca8ac30 the lane bench at slow read `error_pair_mismatches = 1` against the row's 0 (`error_pairing`), with no bit error in 164 bits. The same row read 0 at every corner in the CI run of 4c3234e, before the logic's repairs. The run of ca8ac30 trained, at slow, h1 37, tail 12 and dlev 52 with the trims 29, 31, 29, 31 and 27, against h1 40, tail 17 and dlev 53 before, and the model eye at the trained codes fell from 128.9 to 122.4 mV (best codes 130.0 mV in both). An earlier run of the same day with the serial LMS trained tail 4 at slow and also read one mismatch.

What changed in the training between the two runs: the harness now decides each word on the codes of 5 word clocks before (TR-4), `DWELL_SETTLE` and `TRIM_SETTLE` reset to 6, the dwell's counter adds the clocks of the `dlev` output and the word register, the judges count a word a clock later and hold at a step's start, and the trim search tries code 0 once more. On the tt front the parallel vote still trained the tail to 22 against a best of 23 (scratch training of 2026-12-21), so the slow corner's front is where the training moved.

Not repaired in this session. The next step is to train the slow front with each of those changes taken back in turn, find which one moves the tail, and read the mismatching error bit's margin against its level in the lane bench's record.
