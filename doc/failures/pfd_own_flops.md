# PFD on own flops: lagging edge late, bench run twice

The PFD's kit flops were replaced by own static flops with an asynchronous reset, and the bench's kit input buffers by ckbufs. Three things went wrong before the bench measured what it should.

| What was seen (`signoff sim signoff/ronspire.toml pfd --corner tt`) | Cause | Fix |
|---|---|---|
| Every `.meas param` line failed with "insertnumber: fails", and the run took twice as long | A `.control` block with `run` and `rusage all`: ngspice in batch mode runs the control block and then the deck's `.tran` a second time, and the second pass cannot substitute the measured parameters | No `.control` block. `.options acct` prints the CPU seconds, time points and iterations at the end of the batch run |
| Gain error 12.3 ps, the lagging output about 6 ps later than the leading one, overlap pulse 30 ps | The reset NOR hung directly on `up_qn` and `dn_qn`, so its Miller load on one flop's output depended on the other's state. The 61 ps reset delay gave an overlap pulse too short to check for a dead zone | `up_q` and `dn_q` inverters feed a NAND, so the AND loads neither flop's output. Six 65 nm inverters give a 79 ps reset delay |
| With that fixed, the lagging output was still 2.5 to 2.9 ps later than the leading one at a 5 ps maximum step (gain error 6.1 ps) | Integration error. The merge gate and output drivers take 80 ps from `up_qn` to `up`. For a leading edge the rest of the cell is quiet, so the step grows to its 5 ps maximum on those slow edges. At a 1 ps step the two agree within 0.05 ps. `trtol=1` at 5 ps left 1.7 ps | The bench holds the step at 2 ps: lead and lag agree within 0.15 ps, and the gain error is within 0.12 ps of a 1 ps run. It costs 58,000 time points where 5 ps took 26,000 |

The remaining 2.7 ps, DN wider than UP at every offset, comes from the loads: the bench loads `up` with PMOS steering-switch gates and `dn` with NMOS gates, so the two outputs rise and fall differently.

The settle run went far over its CPU limit. Its time points come from the edges in the front end, and the two static flops with a six-inverter reset delay (94 devices) made many of them each reference cycle. The cell is now two true-single-phase flops with data tied high, held static by 40 nm keepers, a NOR with one 150 nm inverter as the reset delay, and the same forcing merge and aligned outputs (70 devices). `reset_delay` now runs from `both` rising to `reset` rising and does not compare with the old figure, which counted the six inverters; the width at zero offset is the comparable figure. The bench holds its step at 2 ps, so its time points hardly change.

| `signoff sim signoff/ronspire.toml pfd` | tt, old cell | tt | ss | ff |
|---|---|---|---|---|
| gain at ±5 ps | 1.05 | 1.03 | 1.05 | 1.03 |
| worst UP less DN error | 3.2 ps | 3.7 ps | 5.5 ps | 3.2 ps |
| UP / DN width at zero offset | 59 / 62 ps | 59 / 62 ps | 78 / 82 ps | 47 / 49 ps |
| ref to UP, div to DN | 93 / 92 ps | 37 / 35 ps | 50 / 46 ps | 30 / 29 ps |
| time points, Newton iterations | 58,422, 122,626 | 58,211, 120,958 | 57,456, 118,809 | 58,817, 126,526 |
