#!/bin/sh
set -e
work="${SIGNOFF_DIR:-build/logic/bench}"
mkdir -p "$work"

# the benches' measurements are blocking, initialised in their declarations and wait for computed
# times, so those style warnings are off for this build only
verilator --binary --timing -Wall -Wno-DECLFILENAME -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-ZERODLY \
  --timescale 1ps/1fs --build-jobs 2 --top-module logic_bench --Mdir "$work/obj" \
  $(cat rtl/ronspire.f) model/*.sv benches/loop_harness.sv tests/logic/logic_bench.sv \
  > "$work/build.log" 2>&1 || { cat "$work/build.log"; exit 1; }
"$work/obj/Vlogic_bench"
