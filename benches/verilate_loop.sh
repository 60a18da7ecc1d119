#!/bin/sh
# usage: verilate_loop.sh TOP BENCH_SOURCE OBJECT_DIR [VERILATOR_OPTION...], from the project's root
set -e
top="$1"
bench="$2"
objects="$3"
shift 3
mkdir -p "$objects"

# the benches' measurements are blocking, initialised in their declarations and wait for computed
# times, so those style warnings are off for these builds only
verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-ZERODLY \
  --timescale 1ps/1fs --build-jobs 2 --top-module "$top" --Mdir "$objects" "$@" \
  $(cat rtl/ronspire.f) model/*.sv benches/loop_harness.sv "$bench" \
  > "$objects/build.log" 2>&1 || { cat "$objects/build.log"; exit 1; }
