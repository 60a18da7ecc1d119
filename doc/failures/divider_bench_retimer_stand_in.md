# Divider bench cost with the whole retimer as load

The divider bench loaded div with the whole retimer: five TSPC flops clocked at the oscillator rate through their own clock buffer on the opposite phase, and the DAC and filter gates on its outputs. The divider sees only the retimer's first stage, yet the retimer's flops and clock buffer switched every oscillator period, and with the gates on its outputs they made 73 of the deck's 369 devices. The bench took 593, 485 and 612 CPU seconds at tt, ss and ff, over the 4 minutes a corner that the plan gives it.

The bench now keeps the PFD whole, with the pump's switch gates on its outputs, and stands in for the retimer by its capture stage: the PMOS and NMOS that div drives, the PMOS between them with its clock pin tied low, and the gate of the next stage on the node they switch, each node with its wire load. The retimer's clock is low whenever div moves, so the stage is an inverter as the divider sees it. The p5 clock, its buffers and the DAC and filter gate loads go with the retimer (300 devices).

Against the whole-retimer deck, both run by hand through `benches/divider.py 8,16` at tt (transistors):

| deck | delay_ps | div 20-80% rise | div 80-20% fall | CPU s | time points | Newton iterations |
|---|---|---|---|---|---|---|
| whole retimer | 64.77, 64.85, 64.86 | 3.14 to 3.17 ps | 2.95 to 2.97 ps | 118.5 | 9,623 | 31,220 |
| capture stage | 64.77, 64.66, 64.64 | 3.17 to 3.27 ps | 2.92 to 2.95 ps | 83.4 | 8,747 | 28,449 |

The output edge moves by at most 0.22 ps and its slope by at most 0.11 ps. The cost falls by 30%, mostly from the cost of each iteration (2.9 ms against 3.8 ms).

The full bench through `signoff sim signoff/ronspire.toml divider`, before with the whole retimer and now with the capture stage (transistors):

| corner | deck | count_errors | delay_ps | power_uw | CPU s | time points | Newton iterations |
|---|---|---|---|---|---|---|---|
| tt | whole retimer | 0 | 64.74 | 4.29 | 593 | 45,742 | 149,000 |
| tt | capture stage | 0 | 64.63 | 4.28 | 375 | 42,186 | 138,000 |
| ss | whole retimer | 0 | 83.57 | 3.79 | 485 | 40,312 | 131,001 |
| ss | capture stage | 0 | 83.52 | 3.79 | 389 | 37,603 | 122,000 |
| ff | whole retimer | 0 | 53.25 | 5.30 | 612 | 51,689 | 168,664 |
| ff | capture stage | 0 | 53.16 | 5.29 | 462 | 46,338 | 151,000 |

The stand-in cuts the bench by 20 to 37% (389 s at ss to 462 s at ff, 7.8 minutes of wall time at ff) and leaves it over its 4 minutes a corner. What is left serves the count:

| cost | share | kept because |
|---|---|---|
| divider, 186 devices | 62% of devices | the device under test; the 2/3 cells' stack nodes set half the time points |
| PFD, 70 devices | 23% of devices | the divider's real next stage |
| pump switch gates, 8 devices | 3% of devices | they load the PFD's outputs as in the core |
| clock, modulus and reference buffers, 32 devices | 11% of devices | no source drives a cell input directly |
| 218 clock periods in the transitions run | 95% of points | the cycles of the 20 steps, with 1 ns after the last edge |
| 11 clock periods in the start run | 5% of points | the phase of the first output edges |

A 50 ps maximum step would save about 6% of the iterations (Divider bench on its own loads over its CPU share) and was not rerun against the edge.
