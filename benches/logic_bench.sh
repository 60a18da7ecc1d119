#!/bin/sh
set -e
work="${SIGNOFF_DIR:-build/logic/bench}"
sh benches/verilate_loop.sh logic_bench tests/logic/logic_bench.sv "$work/obj" tests/logic/bench_checks.sv
"$work/obj/Vlogic_bench"
