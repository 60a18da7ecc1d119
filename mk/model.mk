MODEL_SOURCES := $(wildcard model/*.sv)

.PHONY: model-smoke
TEST_TARGETS += model-smoke

build/model/Vmodel_smoke: $(MODEL_SOURCES) tests/logic/model_smoke.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -j 2 --top-module model_smoke --Mdir $(@D) $(MODEL_SOURCES) tests/logic/model_smoke.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

model-smoke: build/model/Vmodel_smoke
	$<

# the model bench runs this binary at each corner; a fault's copy keeps it, since no fault touches the logic
all: build/model_bench/Vmodel_bench

build/model_bench/Vmodel_bench: $(MODEL_SOURCES) $(shell cat rtl/ronspire.f) rtl/ronspire.f benches/loop_harness.sv benches/model_bench.sv benches/verilate_loop.sh
	sh benches/verilate_loop.sh model_bench benches/model_bench.sv $(@D)
