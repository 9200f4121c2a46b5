# LMS: the first counted word of a dwell decided on the previous class's level

A dwell's class changed on the clock that ended the dwell, `dlev` left the logic one clock later, and the bench's harness decided the next word on it one clock after that. `DWELL_SETTLE` was 3, so the first word counted in every dwell had been decided on the previous class's level. Those votes lean one way (a word of class 11 judged against L00 votes up), and they pulled h1 up. The harness also gave the model the codes of the clock before, where the lane takes five word clocks from a code output to the first word decided wholly on it: the DAC settling, the decision, the 1:2 tree and the CMOS 1:8, and the word register.

Fix: the harness decides each word on the codes of the lane's latency before (`LANE_LATENCY` in `igura/train.py`, 5 word clocks, derived in doc/logic.md from `dac_tb`, `cmos_tb` and the lane bench at slow). `DWELL_SETTLE` now counts from the change of `dlev` to the first counted word at the word register, and its reset value is 6, one word above the latency. The case `counted_words_see_their_own_level` records, for every counted word of a 120-dwell training, the `dlev`, error trim and `cal_zero` that the model decided it on, and compares them with the codes the logic showed for that word's dwell. At the reset value none of 3840 counted words differed. With `DWELL_SETTLE` written to 4, one word short, 48 of 1920 did, about one a dwell once the three levels had parted (logic bench, `build/lms_run`, 2026-12-21).
