MODEL_SOURCES := $(wildcard model/*.sv)

.PHONY: model-smoke
TEST_TARGETS += model-smoke

build/model/Vmodel_smoke: $(MODEL_SOURCES) tests/logic/model_smoke.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -j 2 --top-module model_smoke --Mdir $(@D) $(MODEL_SOURCES) tests/logic/model_smoke.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

model-smoke: build/model/Vmodel_smoke
	$<

# the model bench runs these binaries at each corner; a fault's copy keeps them, since no fault touches the logic
MODEL_BENCH_SOURCES := $(MODEL_SOURCES) $(shell cat rtl/ronspire.f) rtl/ronspire.f benches/loop_harness.sv benches/model_bench.sv benches/verilate_loop.sh
all: build/model_bench/ratios/Vmodel_bench build/model_bench/spread/Vmodel_bench

build/model_bench/ratios/Vmodel_bench: $(MODEL_BENCH_SOURCES)
	sh benches/verilate_loop.sh model_bench benches/model_bench.sv $(@D) -GSpreadRun=0

build/model_bench/spread/Vmodel_bench: $(MODEL_BENCH_SOURCES)
	sh benches/verilate_loop.sh model_bench benches/model_bench.sv $(@D) -GSpreadRun=1
