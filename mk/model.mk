MODEL_SOURCES := $(wildcard model/*.sv)

.PHONY: model-smoke
TEST_TARGETS += model-smoke

build/model/Vmodel_smoke: $(MODEL_SOURCES) tests/logic/model_smoke.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -j 2 --top-module model_smoke --Mdir $(@D) $(MODEL_SOURCES) tests/logic/model_smoke.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

model-smoke: build/model/Vmodel_smoke
	$<
