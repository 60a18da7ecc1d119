#!/bin/sh
set -e
work="${SIGNOFF_DIR:-build/logic/bench}"
sh benches/verilate_loop.sh logic_bench tests/logic/logic_bench.sv "$work/obj" tests/logic/bench_checks.sv \
  tests/logic/loop_checks.sv
sh benches/verilate_loop.sh restart_bench tests/logic/restart_bench.sv "$work/restart" tests/logic/bench_checks.sv \
  tests/logic/loop_checks.sv
"$work/obj/Vlogic_bench"
"$work/restart/Vrestart_bench"
