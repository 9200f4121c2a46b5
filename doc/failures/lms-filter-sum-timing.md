# LMS: the tail filter's sum took more than a word clock

The serial LMS formed the tail filter's sum of eight signed weight pairs in one clock, from the window register to `filtered`. After the clock tree the path took 4.8 ns at slow with the derate (`training.window0[13]` to `training.filtered[11]`, -1.15 ns of slack, flow bench of 2026-12-21 on the merged RTL), and the repair after global routing could not mend it.

Fix: the two halves of the sum are formed and registered in one clock and added in the next, and the pattern match, the error bits and the dwell's count and last-word flags are held in the same stage, so every vote still pairs with its own word. The logic bench passed all 20 cases with the same logged codes and counts as before (`signoff sim signoff/lane.toml logic --out build/logic_pipe`, 2026-12-21).

The same run then showed the first tap's and the common offset's averages at -0.71 ns after the clock tree (`training.level11[1]` to `training.common[13]`): the targets, the difference and the average were formed in one clock. The targets are now registered, and the averages and the dwell's done flag follow a clock later. The logic bench logged the same codes and counts again (`--out build/logic_pipe2`).

Both repairs belonged to the serial LMS, which was taken out again because it trained the tail far below the widest eye on the lane's fronts (`doc/logic.md`, Training).
