# the specification's crossings on each block's shortest bench, run outside CI; settle, lock, model,
# spine_mc, dac_mc and the logic are no block's shortest bench and do not run here
CROSSING_BENCHES := bias pfd retimer filter pump dac forced divider osc spine
CROSSING_SETTINGS := slow_cold fast_hot_low slow_low_passives fast_high_passives

CROSSING_slow_cold := --corner ss --at temp=-40
CROSSING_fast_hot_low := --corner ff --at temp=125 --at vdd=0.665
CROSSING_slow_low_passives := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_fast_high_passives := --corner ff --at rscale=1.2 --at cscale=1.2

# run the plain corner as the passives settings of pfd and retimer: they scale no resistor or
# capacitor, and signoff refuses an --at parameter that a deck never names; bias keeps its settings
# and fails there, since its cell scales a resistor that its deck does not name
CROSSING_pfd_slow_low_passives := --corner ss
CROSSING_pfd_fast_high_passives := --corner ff
CROSSING_retimer_slow_low_passives := --corner ss
CROSSING_retimer_fast_high_passives := --corner ff

.PHONY: crossings $(CROSSING_BENCHES:%=%-crossings)
crossings: $(CROSSING_BENCHES:%=%-crossings)

# one core a run, since make -j runs them side by side; each run has its own folder, because
# signoff empties the folder it is given
define CROSSING_RUN
.PHONY: crossing-$(1)-$(2)
$(1)-crossings: crossing-$(1)-$(2)
crossing-$(1)-$(2): cells
	signoff sim -j 1 --out build/signoff/$(1)_$(2) $(CONFIG) $(1) $(or $(CROSSING_$(1)_$(2)),$(CROSSING_$(2)))
endef
$(foreach bench,$(CROSSING_BENCHES),$(foreach setting,$(CROSSING_SETTINGS),$(eval $(call CROSSING_RUN,$(bench),$(setting)))))
