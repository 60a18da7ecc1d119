LOGIC_SOURCES := $(shell cat rtl/ronspire.f)
# the modulator bench and the cosimulation wrapper hold the modulator alone
MODULATOR_SOURCES := rtl/ronspire_mash.sv rtl/ronspire_requantiser.sv rtl/ronspire_modulator.sv
COSIM_SOURCES := $(MODULATOR_SOURCES) rtl/ronspire_cosim.sv

.PHONY: cosim logic-lint logic-modulator logic-modulator-codes logic-trim logic-reset logic-cosim logic-bench
all: build/cosim/ronspire_cosim.so
cosim: build/cosim/ronspire_cosim.so
TEST_TARGETS += logic-lint logic-modulator logic-modulator-codes logic-trim logic-reset logic-cosim

logic-lint:
	verilator --lint-only -Wall --top-module ronspire_ctrl $(LOGIC_SOURCES)
	verilator --lint-only -Wall --top-module ronspire_cosim $(COSIM_SOURCES)

# vlnggen names its output after a .v source, so a build from .sv files comes out as .so and is renamed
build/cosim/ronspire_cosim.so: $(COSIM_SOURCES)
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice -b -- vlnggen -Wall --top-module ronspire_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -s $(@D)/.so || { cat $(@D)/vlnggen.log; echo "$@: vlnggen made no library"; exit 1; }
	mv $(@D)/.so $@

build/logic/modulator/Vmodulator_bench: $(MODULATOR_SOURCES) tests/logic/bench_checks.sv tests/logic/modulator_bench.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-DECLFILENAME --top-module modulator_bench --Mdir $(@D) $(MODULATOR_SOURCES) tests/logic/bench_checks.sv tests/logic/modulator_bench.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

logic-modulator: build/logic/modulator/Vmodulator_bench
	$<

build/logic/modulator_codes/Vmodulator_codes: $(MODULATOR_SOURCES) tests/logic/modulator_codes.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-DECLFILENAME --top-module modulator_codes --Mdir $(@D) $(MODULATOR_SOURCES) tests/logic/modulator_codes.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

# the RTL's moduli and codes against the Python model that the DAC mismatch bench runs
logic-modulator-codes: build/logic/modulator_codes/Vmodulator_codes
	rm -f build/logic/modulator_codes.txt
	$< +verilator+quiet +printout=build/logic/modulator_codes.txt
	python3 tests/logic/modulator_codes.py build/logic/modulator_codes.txt

TRIM_SOURCES := rtl/ronspire_calibration.sv rtl/ronspire_window_counter.sv rtl/ronspire_serial_multiplier.sv \
  rtl/ronspire_long_division.sv rtl/ronspire_trim.sv

# the trim bench holds the trim alone, so the calibration package's other constants go unused there
build/logic/trim/Vtrim_bench: $(TRIM_SOURCES) tests/logic/bench_checks.sv tests/logic/trim_bench.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDPARAM --timescale 1ps/1ps --top-module trim_bench --Mdir $(@D) $(TRIM_SOURCES) tests/logic/bench_checks.sv tests/logic/trim_bench.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

logic-trim: build/logic/trim/Vtrim_bench
	$<

logic-reset:
	sh benches/logic_reset.sh

logic-cosim: build/cosim/ronspire_cosim.so
	@mkdir -p build/logic
	ngspice -b tests/cases/logic_cosim_smoke.cir > build/logic/cosim_smoke.log 2>&1 || { cat build/logic/cosim_smoke.log; exit 1; }
	@grep -E '^(edge|miss)|passed' build/logic/cosim_smoke.log

logic-bench:
	sh benches/logic_bench.sh
