# Forcing network's leakage into the filter at ss

The settle run at ss settled in 1.55 us with an 8.5 ps phase offset at the end (CI run of 1549e56), where the same run before the forcing network became a 6-bit DAC settled in 0.91 us with 6.2 ps (`signoff sim` of the settle bench at ss on the tree without the DAC, same band 4, lock voltage 0.266 V and pump code 35). In the CI run of 7bf83bc the coherent 100 MHz part of `vctrl` over the settle run's last 50 reference cycles gave a reference spur of -55.4 dBc at ss, against -74.1 dBc at tt and -69.1 dBc at ff.

Cause: with `cal_force` low both drivers of every bit are off, but at 125 °C their leakage does not cancel. The forced bench gave 215 nA into the filter node at ss (-9.2 nA at tt, -5.1 nA at ff). The loop holds that current as a static offset of the pump's pulse, but between samples it ramps C2, which Cs does not see: `vctrl` rose about 0.1 mV/ns between samples and dropped at each sample, 0.65 mV peak to peak at ss.

Fix: the bit and unit resistors end on Cs (`in`) instead of the R1/C2 node. `sample` is held closed while `cal_force` is high, so the forcing still reaches C2 and C1; the pump and the forcing network meet on one node and no current crosses the sample switch in steady state, so the forced step stays Icp R1/8. In lock what the drivers leak lands on Cs, where it is sampled with the pump's charge once a cycle instead of ramping C2 between samples. A series switch was not used: within 2% of R1/8 it would need to be 8 to 10 Ohm at a gate drive near threshold at ss, several times the width of all the drivers, with its own leakage. The drivers stay stacked, because what still leaks offsets the pulse.

Figures of the forced bench after the change (`signoff sim` at each corner on 627b643, and `make forced-crossings`, transistors at operating points, leakage positive into the node):

| Corner | into Cs | into the R1/C2 node | forcing resistance | forced step |
|---|---|---|---|---|
| tt | -8.8 nA | -0.40 nA | +0.01% | +0.01% |
| ss | 215.2 nA | -0.34 nA | +0.37% | +0.33% |
| ff | -4.6 nA | -0.52 nA | -0.19% | -0.15% |
| ss, -40 °C | -2.2 nA | -0.31 nA | -0.04% | -0.03% |
| ff, 0.665 V, 125 °C | 150.0 nA | -0.44 nA | +0.25% | +0.25% |

What remains on the R1/C2 node is about what the forcing deck's `rshunt` adds at the holding sources (about 0.4 nA).
