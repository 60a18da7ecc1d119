# UP source matched to its replica by 40 nm devices

With the DAC's units made long, the mismatch bench gave a gain error of the DAC against the pump with a sigma of 6.8% over 30 seeds and -15.4% at worst (`signoff sim` of `dac_mc` at tt on aa02676, with DAC units of 6 fins at 1.2 um), where the budget's line for the DAC gain error assumes 3%. The DAC's units and DN, all of the long unit, matched to about 2%, and most of the gain error came from UP.

Cause: the replica loop sets the UP gate so that its quarter-size replica carries DN's replica current, and the UP source (128 fins of 40 nm) and its replica (32 fins of 40 nm) had a threshold sigma between them of 2.8 mV, at a gm/Id near 25 per volt.

Fix: both at 160 nm, with twice the fins (256 and 64), so that the UP source keeps its compliance. The gain error's sigma over the seeds is 2.2% (-4.98% at worst), and at ss UP still matches DN within 1.52% at code 215 and 0.5 V, where 128 fins of 160 nm lost 9.6% there (pump bench). 400 nm brought the sigma to 1.3%, but lost 52% at that point at ss.

| UP source and replica | gain error sigma over 30 seeds (dac_mc, tt) | worst UP to DN mismatch at ss (pump bench) |
|---|---|---|
| 128 and 32 fins, 40 nm | 6.8% | 0.45% |
| 128 and 32 fins, 160 nm | 2.5% | -9.58% |
| 128 and 32 fins, 400 nm | 1.3% | -52.4% |
| 256 and 64 fins, 160 nm | 2.2% | -1.51% |

The first three rows ran with DAC units of 6 fins at 1.2 um, the last with both those and the final 12 fins at 2.4 um (2.2% and -1.52% again, on the cells of 578eb1d).
