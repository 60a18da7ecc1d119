.PHONY: spine-wide-wire

spine-wide-wire: cells
	signoff sim $(CONFIG) spine --corner tt,ss,ff --at cwire=0.3e-15 --out build/signoff/spine_wire_load
