# LMS: tail trained to the least-squares code, past the widest eye

The logic bench's case `training_over_swept_fronts` trained the tail to code 34 on the example front read at 0.55 ps with the tap at 0.7. The model's widest eye there is at code 26 (190.6 mV at 1e-12, 1 mV rms noise, no jitter), and code 34 gives 182.5 mV, so the case failed its tolerance of 4 codes.

The tail voted against the sign of the filtered decided data, an IIR of d[n-2], d[n-3], ... that weighs d[n-2] most. Its loop therefore settles near the least-squares code of the tail cursors, which is 33 on this front. The RC pulse is exponential from its second cursor on, but the channel's h2 still sits on the main lobe and is nearly twice what the exponential through h3 and h4 would give. Cancelling h2 would overcancel every later cursor. At 1e-12 the eye is set by the sum of the residual cursors' magnitudes, so the widest eye cancels h3 onwards and leaves the rest of h2.

Fix: the tail's filter starts at d[n-3], so only the cursors that the RC pulse can follow drive the tail. The filter keeps its 16 taps and `TAIL_DECAY`, and nothing else in the sequence changed. The bench then trained the tail to 25 on that front (best 26) and to 12 on the front read at 0.45 ps with the tap at 1.4 (best 13), with every other case passing. We also ran `igura.train.train` with the lane's seed on the front that the lane bench at tt saved from the schematic blocks on 2026-12-20. The tail trained to 17, against 13 before the fix and the model's best of 19, and the model's eye at 1e-12 (1 mV rms noise, no jitter) went from 150.5 to 155.5 mV, with 155.9 mV at the best code.

