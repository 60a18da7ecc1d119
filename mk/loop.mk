SETTLE_COSIM_SOURCES := $(COSIM_SOURCES) model/ronspire_divider_count.sv benches/settle_cosim.sv

.PHONY: loop-step1 settle-cosim
TEST_TARGETS += loop-step1
all: build/settle_cosim/settle_cosim.so
settle-cosim: build/settle_cosim/settle_cosim.so

# the settle deck's one cosimulation library: modulator and divider count together, since ngspice
# crashes with two d_cosim libraries or instances in one deck; its own folder, because the
# modulator library's rule empties build/cosim
build/settle_cosim/settle_cosim.so: $(SETTLE_COSIM_SOURCES)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -- vlnggen -Wall --timescale 1ps/1fs --top-module settle_cosim $(abspath $(SETTLE_COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; echo "$@: vlnggen made no library"; exit 1; }
	mv $(@D)/.so $@

loop-step1: build/settle_cosim/settle_cosim.so
	python3 benches/settle.py --case tests/cases/loop_step1_behavioural.toml

.PHONY: divider-model
TEST_TARGETS += divider-model

# the bench's edge count is blocking and initialised in its declaration, as in the model bench's builds
build/divider_model/Vdivider_bench: model/ronspire_divider_count.sv model/ronspire_divider_model.sv model/ronspire_model_settings.sv tests/logic/divider_bench.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-BLKSEQ -Wno-PROCASSINIT --top-module divider_bench --Mdir $(@D) $^ > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

divider-model: build/divider_model/Vdivider_bench
	$<
