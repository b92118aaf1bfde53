#!/usr/bin/env bash
#-------------------------------------------------------------------------------
# ctrl_bench.sh  controller bench and reset test in Icarus
#-------------------------------------------------------------------------------
set -euo pipefail

PDK_ROOT=${PDK_ROOT:-/opt/pdk}
out=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$out"

stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

#-------------------------------------------------------------------------------
# Gate netlist
#-------------------------------------------------------------------------------
# The Makefile's controller synthesis, written as Verilog under a second module
# name so that the reset test can run it beside the RTL.
make -s ctrl
TMPDIR=/tmp yosys -q -l "$out/yosys.log" -p "read_json build/ctrl/pumod_ctrl.json; \
  rename pumod_ctrl pumod_ctrl_gates; write_verilog -noattr $out/pumod_ctrl_gates.v"

#-------------------------------------------------------------------------------
# Benches
#-------------------------------------------------------------------------------
# run BENCH FIGURE SOURCES...: compile, run, and insist on one figure line
run() {
  local bench=$1 figure=$2
  shift 2
  iverilog -g2012 -o "$out/$bench.vvp" "$@" 2> "$out/$bench.compile.log" || {
    cat "$out/$bench.compile.log" >&2
    echo "ctrl_bench: $bench does not compile" >&2
    exit 1
  }
  vvp -n "$out/$bench.vvp" > "$out/$bench.log" || {
    cat "$out/$bench.log" >&2
    echo "ctrl_bench: $bench stopped" >&2
    exit 1
  }
  if [ "$(grep -c -E "^$figure = [0-9]+\$" "$out/$bench.log")" != 1 ]; then
    cat "$out/$bench.log" >&2
    echo "ctrl_bench: $bench did not print its figure $figure once" >&2
    exit 1
  fi
  grep -v -E "^$figure = " "$out/$bench.log" || true
  grep -E "^$figure = " "$out/$bench.log"
}

run pumod_ctrl_tb failures \
  model/pumod_model.sv rtl/pumod_ctrl.sv model/pumod_ctrl_tb.sv

# The cells' specify blocks draw 'sorry' notes from Icarus, which ignores them.
run pumod_ctrl_reset_tb unknown_outputs \
  rtl/pumod_ctrl.sv "$out/pumod_ctrl_gates.v" \
  "$stdcell/verilog/sg13g2_stdcell.v" "$stdcell/verilog/sg13g2_udp.v" \
  model/pumod_ctrl_reset_tb.sv
