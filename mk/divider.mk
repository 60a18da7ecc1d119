DIVIDER_SOURCES := $(addprefix build/cells/,tspc23.spice ckbuf.spice pfd.spice) spice/divider.sp \
  benches/divider_steps.sp benches/divider.py benches/divider_measure.py
DIVIDER_PARTS := 1 2 3 4 5 6 7 8

.PHONY: divider-sweep

# every ordered pair of moduli 6 to 16, the steps to and from 4, and 31 to and from 4 and 16, run outside CI;
# split in eight runs of at most 205 cycles, fewer than the CI run's, so each fits the bench's time limit
divider-sweep: $(DIVIDER_SOURCES)
	status=0; for part in $(DIVIDER_PARTS); do \
	  DIVIDER_SWEEP_PART=$$part signoff sim --out build/signoff/divider_sweep.$(CORNER).$$part $(CONFIG) divider --corner $(CORNER) || status=1; \
	done; exit $$status
