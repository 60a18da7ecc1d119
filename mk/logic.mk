LOGIC_SOURCES := $(shell cat rtl/ronspire.f)
# the cosimulation wrapper holds the modulator alone
COSIM_SOURCES := rtl/ronspire_mash.sv rtl/ronspire_requantiser.sv rtl/ronspire_modulator.sv rtl/ronspire_cosim.sv

.PHONY: cosim logic-lint logic-modulator logic-reset logic-cosim logic-bench
all: build/cosim/ronspire_cosim.so
cosim: build/cosim/ronspire_cosim.so
TEST_TARGETS += logic-lint logic-modulator logic-reset logic-cosim

logic-lint:
	verilator --lint-only -Wall --top-module ronspire_ctrl $(LOGIC_SOURCES)
	verilator --lint-only -Wall --top-module ronspire_cosim $(COSIM_SOURCES)

# vlnggen names its output after a .v source, so a build from .sv files comes out as .so and is renamed
build/cosim/ronspire_cosim.so: $(COSIM_SOURCES)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -- vlnggen -Wall --top-module ronspire_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; echo "$@: vlnggen made no library"; exit 1; }
	mv $(@D)/.so $@

build/logic/modulator/Vmodulator_bench: $(LOGIC_SOURCES) tests/logic/modulator_bench.sv rtl/ronspire.f
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-DECLFILENAME --top-module modulator_bench --Mdir $(@D) $(LOGIC_SOURCES) tests/logic/modulator_bench.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

logic-modulator: build/logic/modulator/Vmodulator_bench
	$<

logic-reset:
	sh benches/logic_reset.sh

logic-cosim: build/cosim/ronspire_cosim.so
	@mkdir -p build/logic
	ngspice -b tests/cases/logic_cosim_smoke.cir > build/logic/cosim_smoke.log 2>&1 || { cat build/logic/cosim_smoke.log; exit 1; }
	@grep -E '^(edge|miss)|passed' build/logic/cosim_smoke.log

logic-bench:
	sh benches/logic_bench.sh
