# End flags shifted by leakage at ss

The first flag comparators ran their input pairs at 4 nA a side with rvt loads. At tt and ff the flags switched within 1 mV of their taps, but at ss 125 °C the high flag switched at 0.594 V against 0.540 V and the low flag at 0.074 V against 0.125 V (track_flags deck, vtrack swept through 1 kOhm). The first stage's output stayed near vdd until the input was 50 mV past the tap: leakage of the pair and of the loads at 125 °C, comparable to the 4 nA bias, and a pair with only 76 mV of drain voltage in the high flag.

Fix: about 100 nA in each comparator's tail and second stage, and lvt loads, which leave the pairs 0.2 V of drain voltage at ff -40 °C. The flags now switch 3.4 and -4.4 mV from their taps at ss, and within 0.5 mV at tt and ff (`signoff sim signoff/ronspire.toml track` at each corner). The two comparators add about 0.4 uA to the cell's supply.
