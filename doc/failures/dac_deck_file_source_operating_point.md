# DAC deck with a file source finds no operating point at ff

With its inputs read from a data file by the XSPICE `filesource` in place of PWL sources written into the deck, the DAC deck (`benches/dac.sp`) stopped before its transient at ff (0.735 V, -40 C): "Transient op failed, timestep too small", trouble at the bias node `xbias.vn`, singular matrix at the DAC's `disable` node in gmin stepping. It ran at tt and ss.

## Cause

The file source gives the right levels at time 0: a copy of the deck with its outputs replaced by DC sources at those levels converges at ff with dynamic gmin stepping. With the file source, gmin stepping under KLU meets a singular matrix at `xdac.disable`, and source stepping fails after it. The same deck converges with the default sparse solver, which the loop decks avoid for its cost.

## Fix

`.options rshunt=1e12` in the DAC deck: 0.7 pA a node at most, which moves no charge that the bench can see. With it the gain error is +0.919 / -0.834% at tt (out 0.2 / 0.42 V), -0.463 / -1.767% at ss and +1.732 / -0.528% at ff; the deck with PWL sources gave +0.920 / -0.835% at tt.
