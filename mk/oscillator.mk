OSC_CORNERS := tt ss ff
OSC_TUNING = build/signoff/osc.$(1)/spec/osc/$(1)/tuning.csv
OSC_SOURCES := build/cells/ring_stage.spice build/cells/ckbuf.spice build/cells/spine_repeater.spice spice/ring.sp \
	benches/osc.sp benches/osc_loads.sp benches/osc.py benches/osc_measure.py benches/spice_run.py

PLOTS += doc/tuning.png

.PHONY: osc-corners
osc-corners: $(foreach corner,$(OSC_CORNERS),$(call OSC_TUNING,$(corner)))

# each corner runs into its own folder, because signoff empties the folder it is given
define OSC_RUN
$(call OSC_TUNING,$(1)): $(OSC_SOURCES)
	signoff sim --out build/signoff/osc.$(1) $(CONFIG) osc --corner $(1)
endef
$(foreach corner,$(OSC_CORNERS),$(eval $(call OSC_RUN,$(corner))))

doc/tuning.png: $(call OSC_TUNING,tt) benches/osc_plot.py
	python3 benches/osc_plot.py $@ $(sort $(wildcard $(foreach corner,$(OSC_CORNERS),$(call OSC_TUNING,$(corner)))) $<)
