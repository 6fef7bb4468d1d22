#!/usr/bin/env bash
# ----------------------------------------------------------------------
# logic_bench.sh   sequencer bench and reset test, as figures
# ----------------------------------------------------------------------
# Runs the self-checking bench and the reset test on the RTL and on the
# mapped netlist with the kit's models, and prints the summed counts.
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic/bench}
mkdir -p "$work"
models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
gates=build/logic/bsram_sequencer_gates.v
[ -f "$gates" ] || { echo "logic_bench: $gates is missing; run make" >&2; exit 1; }

failures=0
unknown=0
for design in rtl/bsram_sequencer.sv "$gates"; do
  for bench in bsram_sequencer_tb bsram_sequencer_reset_tb; do
    log=$work/$bench.$(basename "$design" .v).log
    iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s "$bench" -o "$work/$bench.vvp" \
      "tests/logic/$bench.sv" "$design" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"
    vvp -n "$work/$bench.vvp" > "$log"
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log")
    [ -n "$count" ] || { echo "logic_bench: $log has no failure count" >&2; exit 1; }
    failures=$((failures + count))
    if [ "$bench" = bsram_sequencer_reset_tb ]; then
      count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$log")
      [ -n "$count" ] || { echo "logic_bench: $log has no unknown-output count" >&2; exit 1; }
      unknown=$((unknown + count))
    fi
  done
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
