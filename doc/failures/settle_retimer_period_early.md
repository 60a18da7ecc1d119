# Behavioural retimer fired a period early

The settle run's behavioural retimer fired 0.48 periods and sampled 2.48 periods after the divider edge at tt, where the transistor retimer fires at 1.53 and samples at 3.54 (retimer bench). Its fire was the AND of the first flop and the complement of the second, so it rose on the first clock edge after div, and the sample, two flops later, on the third. The cell and the real-number model register that edge detect in a third flop, `firing`, so fire starts on the second edge and sample on the fourth. The front-end charge-balance run used the same model.

The model now has the cell's five flops (captured, previous, firing, waited, sampling) and ANDs `firing` and `sampling` with `en`. Each output gate delays by the fire or sample delay from the retimer bench less 13 ps: the clock reaches the model 1 ps late (the ring model's opposite-phase inverter, or the front-end run's sensing bridge), the flop adds 2 ps and the output bridge crosses mid-supply halfway through its 20 ps ramp. The settle and lock benches run the retimer bench at their corner for those delays (34.53 and 37.66 ps at tt), and the settle bench prints its run's starts beside the bench's.

The retimer bench places div half a period ahead of the clock edge that captures it. In the loop the divider's 64.1 ps delay puts it 0.43 periods ahead, so the bench prints the starts from half a period before the capturing edge, as the retimer bench counts them, and the divider's lead as its own figure.

| Figure | Before | After | Retimer bench at the run's period |
|---|---|---|---|
| fire / sample start, every block behavioural, model delays 34 / 38 ps (`make loop-step1`, by hand) | 0.548 / 2.548 periods | 1.538 / 3.543 periods | 1.538 / 3.543 periods |
| settled to 10 ps, every block behavioural (same runs) | 1.07 us | 1.27 us | |
| front end's balance gap at tt, pump code 32 (before and the transistor retimer by hand) | 1,785.4 ps | 1,779.5 ps | 1,780.8 ps with the transistor retimer |
| fire / sample start after the divider's own edge, settle bench at tt | 0.48 / 2.48 periods (design review) | 1.47 / 3.47 periods | |
| fire / sample start as the retimer bench counts, settle bench at tt | | 1.5389 / 3.5425 periods | 1.5389 / 3.5424 periods |
| settled, settle bench at tt | 0.76 us | 0.88 us | |
| model's largest difference, settle bench at tt | 2.5% | 3.3% | |

Before is commit 7bf83bc, with the settle bench's tt figures from the CI run of 1549e56; after is commit d97a0ba, the settle bench's row from `signoff sim signoff/ronspire.toml settle --corner tt`. The front-end runs took the settle run's setup at tt; the transistor retimer ran at a 5 ps maximum step (78 CPU seconds), the model at 50 ps (32 CPU seconds), and at 5 ps the model gave 1,779.2 ps. With the forcing network on Cs and the leakage in the lock gap, the settle bench at tt on bb4299c and at ss and ff on d82574e gave starts of 1.5389 / 3.5425, 1.5528 / 3.5570 and 1.5297 / 3.5332 periods against the retimer bench's 1.5389 / 3.5424, 1.5528 / 3.5570 and 1.5297 / 3.5328, and the lock bench on d82574e met its rows at every corner (datasheet, Loop).

The sampled-loop model that the settle bench compares still waits the plan's three periods from the divider edge to the sample; the run now samples 3.47 periods after it. With 3.47 periods the model's largest difference from the same tt run would be 3.1% (by hand, from the run's phase error).
