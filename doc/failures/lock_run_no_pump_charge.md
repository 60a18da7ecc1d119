# Whole-IP lock run finishes, but gives no figure

With the lighter front end, `xtrtol=7` and the spine as single cells, the lock bench's whole-IP run reached its end for the first time in the CI run: 1,939 CPU seconds at tt (388,405 Newton iterations, 123,515 time points), 1,607 at ss and 2,567 at ff. All three then stopped in the measurement with "too few divider edges in the ten cycles". Two faults:

- Measurement. `measure_lock` looks for eleven divider edges between the divider edge after the first counted reference edge and half a reference period after the divider edge of the tenth; a locked run puts ten there. The window must reach the divider edge after the eleventh reference edge, which the run holds (it stops six periods after that reference edge). The function has no test; one with a synthetic locked run would have caught it.
- Pump. After the enable the PFD works (at tt UP 1.81 ns wide from the first counted reference edge, DN and reset about 60 ps, from a by-hand rerun of the first 42 ns that saved the PFD nodes), and the DAC sinks its code's charge (92 fC at code 112), but `in` moved by only about 1 mV during the first UP pulse, where 53 uA for 1.8 ns should lift the 3 pF sampling capacitor by 32 mV. So the net charge on Cs was minus the DAC's every cycle, `vctrl` fell by 55 mV in ten cycles at tt (28 mV at ss, 55 mV at ff) and at tt the ring slowed by 3%. The settle run, whose front end starts from an operating point, has the same pump delivering its charge. Cause, from a by-hand rerun of the first 21 ns at tt that saved the pump's nodes: under `uic` the UP source's gate `vbp`, held by the 2 pF `Creplica` to vdd, starts at the supply (0.699 V at 0.1 ns), and the replica amplifier, whose output stages are 4-fin devices, pulls it down by only about 2 mV a nanosecond (0.659 V at 20.5 ns), so the UP source stays off for the whole run. `vbn`, `pgate` and `dump` settle within 5 ns. Fix: the lock bench reads `vbp` at the front-end charge-balance run's operating point (same corner and pump code) and the lock deck presets it. The 2 pF hangs from the supply, which `uic` takes at 0 V when it sets initial charges, so the preset is that voltage less vdd; a 0.3 ns run of the deck showed `vbp` at 0.350 V for a 0.35 V preset. The measurement now takes the divider edge after each of the eleven reference edges (`divider_edges_after`, with tests); on the CI run's tt data it gives 0 count errors and, with the pump off, correction sign -1.

With both mended the CI run gave 0 count errors and correction sign +1 at tt, ss and ff, 1.24 mW at tt, and a first-cycle net charge on Cs of +11.8 fC at tt. The power row then failed on the tool's unit check (1.24 against at most 50 mW looks like a missing prefix); the lock bench lists `power_mw` as printed in mW.
