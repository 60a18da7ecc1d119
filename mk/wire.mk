# every bench that a row reads, once more at twice the estimated wire load, outside CI; cwire also
# scales the spine's wire resistance and capacitance
WIRE_CORNER_BENCHES := lock settle osc divider model spine forced
WIRE_TYPICAL_BENCHES := spine_mc dac_mc pump
WIRE_RUNS := $(foreach bench,$(WIRE_CORNER_BENCHES),$(foreach corner,tt ss ff,wire-$(bench)-$(corner))) \
	$(foreach bench,$(WIRE_TYPICAL_BENCHES),wire-$(bench)-tt)

.PHONY: wire-loads $(WIRE_RUNS)
wire-loads: $(WIRE_RUNS)

# each run into its own folder, because signoff empties the folder it is given
define WIRE_RUN
wire-$(1)-$(2): all
	signoff sim $(CONFIG) $(1) --corner $(2) --at cwire=0.3e-15 --out build/signoff/wire_$(1)_$(2)
endef
$(foreach bench,$(WIRE_CORNER_BENCHES),$(foreach corner,tt ss ff,$(eval $(call WIRE_RUN,$(bench),$(corner)))))
$(foreach bench,$(WIRE_TYPICAL_BENCHES),$(eval $(call WIRE_RUN,$(bench),tt)))
