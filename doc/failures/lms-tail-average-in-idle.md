# LMS: the tail moved to its average in an idle during training

The tail was set to its running average on every fall of the sequencer's training state. An idle request during training is taken at the end of a dwell and leaves training too, so the tail moved to its average in idle although training resumed afterwards from the dithering code. The codes held in idle were then not those training had reached.

Fix: the tail takes its average only in data, which the sequencer reaches after the last dwell, directly or through an idle requested at that dwell. In an idle during training the tail holds with every other code. The case `idle_late_in_training_holds_codes` requests idle after 200 dwells, at a moment when the tail is off its average, and checks every code through 50 word clocks of idle and at the return to training, and the levels at the return. With the old rule planted back in the logic the case failed with the tail moving from 18 to 16 in idle.
