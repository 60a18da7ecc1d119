.PHONY: pump-crossings

# the specification's crossings on the shortest pump bench, run outside CI
pump-crossings: cells
	signoff sim $(CONFIG) pump --corner ss --at temp=-40
	signoff sim $(CONFIG) pump --corner ff --at temp=125 --at vdd=0.665
