.PHONY: spine-crossings spine-wide-wire

# the specification's crossings: slow and cold, fast and hot at low supply
spine-crossings: cells
	signoff sim $(CONFIG) spine --corner ss --at temp=-40 --out build/signoff/spine_slow_cold
	signoff sim $(CONFIG) spine --corner ff --at temp=125 --at vdd=0.665 --out build/signoff/spine_fast_hot_low

spine-wide-wire: cells
	signoff sim $(CONFIG) spine --corner tt,ss,ff --at cwire=0.3e-15 --out build/signoff/spine_wire_load
