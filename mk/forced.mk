.PHONY: forced-crossings

# the forcing network's off leakage at the specification's crossings, run outside CI
forced-crossings: cells
	signoff sim $(CONFIG) forced --corner ss --at temp=-40 --out build/signoff/forced_slow_cold
	signoff sim $(CONFIG) forced --corner ff --at temp=125 --at vdd=0.665 --out build/signoff/forced_fast_hot_low
