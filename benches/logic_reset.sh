#!/bin/sh
set -e
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
iverilog -g2012 -Wall -o "$work/reset_bench.vvp" -c rtl/ronspire.f tests/logic/bench_checks.sv tests/logic/reset_bench.sv
vvp -n "$work/reset_bench.vvp"
