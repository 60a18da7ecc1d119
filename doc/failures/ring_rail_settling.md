# Starved rails settle slower than the ring counts

With the ring current all on the rails, the first starved ring kept the first cut's 800 fF on each rail. The rails are then high-impedance nodes, a current source on one side and the stages on the other, and after the start or a step they settled over about 10 ns: band 12 at tt, 0.28 V, counted 1.125 GHz from 0.5 to 4.5 ns and 1.106 GHz from 12.5 ns on. The counts of the logic's searches, which start half a nanosecond after the ring, were therefore 1.7% fast, and the lock voltage solved from them put the ring 1.2% below 1.125 GHz in the model bench's noise run. There the kicks, 4.075 expected periods apart, landed only 0.006 of a cycle later each instead of 0.075, so the 20 kicks on p0 sampled a tenth of the cycle, and the ring's phase noise came out at -72.4 dBc/Hz at 1 MHz (`signoff sim signoff/ronspire.toml model --corner tt` on 9f8d3ae).

Fix: 200 fF on each rail, with which the same run settled within 0.1% by 2.5 ns, and every count of the ring (the searches' counts and the reach bench's points) starts 2.5 ns after its step. The kick transient starts its kicks 24 periods in, and a rail kick is 2.5 fC, which moves the smaller rail capacitor by the same 12 mV as 10 fC moved 800 fF.
