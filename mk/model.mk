MODEL_SOURCES := $(wildcard model/*.sv)

.PHONY: model-smoke model-curves
TEST_TARGETS += model-smoke model-curves

build/model/Vmodel_smoke: $(MODEL_SOURCES) tests/logic/bench_checks.sv tests/logic/model_smoke.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -j 2 --timescale 1ps/1fs --top-module model_smoke --Mdir $(@D) $(MODEL_SOURCES) tests/logic/bench_checks.sv tests/logic/model_smoke.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

model-smoke: build/model/Vmodel_smoke
	$<

build/model/curves/Vring_curves: model/ronspire_ring_model.sv model/ronspire_model_settings.sv tests/logic/ring_curves.sv
	@mkdir -p $(@D)
	verilator --binary --timing -Wall -Wno-BLKSEQ -j 2 --top-module ring_curves --Mdir $(@D) model/ronspire_model_settings.sv model/ronspire_ring_model.sv tests/logic/ring_curves.sv > $(@D).log 2>&1 || { cat $(@D).log; exit 1; }

model-curves: build/model/curves/Vring_curves
	sh tests/logic/ring_curves.sh $< build/model/curves/files

# the model bench runs these binaries at each corner; a fault's copy keeps them, since no fault touches the logic
MODEL_BENCH_SOURCES := $(MODEL_SOURCES) $(shell cat rtl/ronspire.f) rtl/ronspire.f benches/loop_harness.sv benches/model_bench.sv benches/verilate_loop.sh
all: build/model_bench/ratios/Vmodel_bench build/model_bench/spread/Vmodel_bench

build/model_bench/ratios/Vmodel_bench: $(MODEL_BENCH_SOURCES)
	sh benches/verilate_loop.sh model_bench benches/model_bench.sv $(@D) -GSpreadRun=0

build/model_bench/spread/Vmodel_bench: $(MODEL_BENCH_SOURCES)
	sh benches/verilate_loop.sh model_bench benches/model_bench.sv $(@D) -GSpreadRun=1

# phase noise by source from the model bench's noise budget at tt
PLOTS += doc/phase_noise.png
MODEL_NOISE := build/signoff/model.tt/spec/model/tt/phase_noise.csv

$(MODEL_NOISE): build/model_bench/ratios/Vmodel_bench build/model_bench/spread/Vmodel_bench cells \
		benches/model.py benches/noise_budget.py benches/noise_ring.py benches/noise_front.py \
		benches/noise_quantisation.py benches/ring_isf.sp benches/ring_noise.sp benches/front_noise.sp \
		benches/filter_noise.sp
	signoff sim --out build/signoff/model.tt $(CONFIG) model --corner tt

doc/phase_noise.png: $(MODEL_NOISE) benches/noise_plot.py
	python3 benches/noise_plot.py $@ $<

# one state a run: the model bench starts it in lock at each snapshot of its temperature study
all: build/model_bench/snapshot/Vsnapshot_bench

build/model_bench/snapshot/Vsnapshot_bench: $(MODEL_BENCH_SOURCES) benches/snapshot_bench.sv
	sh benches/verilate_loop.sh snapshot_bench benches/snapshot_bench.sv $(@D)
