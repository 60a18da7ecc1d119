SETTLE_DIGITAL_SOURCES := spice/behavioural/settle_digital.v spice/behavioural/divider_model.v $(COSIM_SOURCES)

.PHONY: loop-step1
all: build/loop/settle_digital.so
TEST_TARGETS += loop-step1

# vlnggen names the library after the first .v source and builds in the current directory
build/loop/settle_digital.so: $(SETTLE_DIGITAL_SOURCES)
	rm -rf build/loop/settle_digital_obj_dir && mkdir -p $(@D)
	cd $(@D) && ngspice -b -- vlnggen -Wno-fatal --top-module settle_digital $(abspath $(SETTLE_DIGITAL_SOURCES)) > settle_digital.log 2>&1
	@test -s $@ || { cat $(@D)/settle_digital.log; echo "$@: vlnggen made no library"; exit 1; }

loop-step1: build/loop/settle_digital.so
	python3 benches/settle.py --case tests/cases/loop_step1_behavioural.toml
