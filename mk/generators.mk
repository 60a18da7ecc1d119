.PHONY: schematics

# cp and qnc_dac are written by their generators, and the schematics are committed
schematics:
	python3 cells/generators/cp.py cells/cp.sch
	python3 cells/generators/qnc_dac.py cells/qnc_dac.sch
