# Real-number ring latched past its fitted curve's turning point

On the fully starved ring the model bench at ss never declared lock at N = 9.95 with the spread off, so `cold_start` read the run's full 300 us. Calibration had picked band 6 at level 22, the bottom of the level window, with the lock point 7 mV below it at 0.222 V, where the band's gain is 0.49 GHz/V. The bench writes each band as a quadratic fitted over the level window, and band 6's quadratic turns at 0.165 V: below that point the model's frequency rose again as `vctrl` fell. The close's transient carried `vctrl` past the turn, where the loop's correction has the wrong sign, and it stayed there. Holding the tracking path still or taking out vtrack's gain in the model changed nothing.

The ring model now holds a fitted curve at its value at the turning point beyond it, so the model's frequency never moves against the control voltage. With the same curves and block fits the case locks at 164.6 us and the other five cases within 0.3 us of before (the model bench's ratios binary by hand on the ss run's files).
