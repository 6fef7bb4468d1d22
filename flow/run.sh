#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh   place, route and time the sequencer
# ----------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
orfs=$work/orfs
lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() { echo "flow: $*" >&2; exit 1; }

for tool in make openroad yosys sta python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || fail "no Makefile in $FLOW_HOME"

# ---- flow ------------------------------------------------------------

# Start from an empty work folder, so that no earlier result is read.
rm -rf "$orfs"
mkdir -p "$orfs"

# yosys-abc can hang under a long TMPDIR, so a short one is given.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
      NUM_CORES="${NUM_CORES:-4}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow failed, see $work/flow.log"
fi

results=$orfs/results/sky130hd/bsram_sequencer/base
route_log=$orfs/logs/sky130hd/bsram_sequencer/base/5_2_route.log
for file in "$results/6_final.v" "$results/6_final.spef" "$route_log"; do
  [ -s "$file" ] || fail "$file is missing"
done

# ---- route violations ------------------------------------------------

violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $route_log"

# ---- timing ----------------------------------------------------------

# Each corner is timed alone on the routed netlist and its extracted
# parasitics. The 5% derate is set here as well as in the constraints,
# so that the figures never depend on what the constraints say.
declare -A views=([slow]=sky130_fd_sc_hd__ss_n40C_1v60.lib
                  [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
setup=()
hold=()
for corner in slow fast; do
  script=$work/timing_$corner.tcl
  report=$work/timing_$corner.rpt
  cat > "$script" <<TCL
read_liberty $lib/${views[$corner]}
read_verilog $results/6_final.v
link_design bsram_sequencer
read_sdc $root/flow/bsram_sequencer.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew capacitance} -digits 4
report_checks -path_delay min -group_path_count 5 -fields {slew capacitance} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL
  sta -no_init -no_splash -exit "$script" > "$report" 2>&1 || fail "OpenSTA failed at $corner, see $report"

  # Only the tree's dummy loads, buffers or inverters whose outputs are
  # open, may lack parasitics
  grep -qx 'Found 0 partially unannotated drivers.' "$report" \
    || fail "partly unannotated nets at $corner, see $report"
  awk '/unannotated drivers\.$/ && !/partially/ {listed = 1; next}
       /partially unannotated/ {listed = 0}
       listed && $1 !~ /^clkload[0-9]+\/[XY]$/ {bad = 1}
       END {exit bad}' "$report" || fail "unannotated nets at $corner, see $report"

  worst_setup=$(sed -n 's/^worst slack max \([-0-9.]*\)$/\1/p' "$report")
  worst_hold=$(sed -n 's/^worst slack min \([-0-9.]*\)$/\1/p' "$report")
  [ -n "$worst_setup" ] && [ -n "$worst_hold" ] || fail "no worst slack in $report"

  # An unconstrained design reports a slack of about 1e30
  python3 -c 'import sys; sys.exit(any(abs(float(v)) > 1e3 for v in sys.argv[1:]))' \
    "$worst_setup" "$worst_hold" || fail "no constrained path at $corner, see $report"
  setup+=("$worst_setup")
  hold+=("$worst_hold")
done

# ---- figures ---------------------------------------------------------

worst() { python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"; }
echo "route_violations = $violations"
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
