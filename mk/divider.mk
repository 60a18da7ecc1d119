DIVIDER_SOURCES := build/cells/tspc23.spice build/cells/ckbuf.spice spice/divider.sp benches/divider.py benches/divider_measure.py
DIVIDER_PARTS := 1 2 3 4

.PHONY: divider-sweep

# every ordered pair of moduli 6 to 16 and the steps to and from 4, run outside CI;
# split in four runs of about 375 cycles so each fits the bench's time limit
divider-sweep: $(DIVIDER_SOURCES)
	status=0; for part in $(DIVIDER_PARTS); do \
	  DIVIDER_SWEEP_PART=$$part signoff sim --out build/signoff/divider_sweep.$(CORNER).$$part $(CONFIG) divider --corner $(CORNER) || status=1; \
	done; exit $$status
