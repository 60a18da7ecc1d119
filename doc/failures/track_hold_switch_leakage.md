# Leakage of the hold switch onto vtrack

The hold path must settle 150 pF from 0 V to half the supply within about 2 us, so its switch needs about 1 kOhm at mid-supply, and with hold low the same switch must leak under about 20 pA into vtrack at ss 125 °C (0.5 mV of c1 at 40 nS). The first path was a transmission gate of two stacked rvt devices of 16 fins at 40 nm each side, the middle nodes tied to the far rail with hold low. It settled with a time constant of 0.85 us at ss (3.5 kOhm) and still leaked 49 pA at vtrack 12/64 of the supply and 176 pA at 52/64, where one of its inner devices is reverse-biased by only 0.125 V. An NMOS-only inner switch of 256 sram fins at 40 nm, sized for 1 kOhm, leaked 113 pA of GIDL from the vtrack side to the body and 217 pA of gate current already at mid-supply, with its gate 0.33 V below its source (operating point at ss, ids, igidl, igisl and igtot of the device).

Fix: the inner switch is a PMOS alone, 128 sram fins at 40 nm, with its middle node tied to vss while hold is low, so its gate sits vdd less vtrack above its source and it leaks under 1 pA up to vtrack at 0.4 V at ss. A 16-fin sram NMOS in parallel, tied off the same way to vdd, gives the first volts of the hold, which the PMOS alone slewed at under 0.3 V a microsecond; its GIDL is about 9 pA at mid-supply. The divider is tied to vss with hold low so that no node sits between off devices alone. The track bench gives a settling time of 1.84, 2.35 and 1.28 us to within 1 mV at tt, ss and ff, and an input error at the calibration value under 0.11 mV at every corner. What remains is the PMOS's leakage near the high flag: at ss the input error is 12.3 mV with vtrack one level inside the high flag (51/64 of the supply), against 1.5 mV at tt and 1.4 mV at ff.
