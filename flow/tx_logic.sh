#!/usr/bin/env bash
# tx_logic through the stock flow
#
# The flow is OpenROAD-flow-scripts as installed in $FLOW_HOME, platform
# sky130hd, driven by flow/config.mk with no edit of the flow itself. Its
# make lvs fails as installed, so it is not run.
#
# sky130_fd_sc_hd's Liberty covers the slow corner at 1.60 V (100 and -40 C) and
# the fast corner at 1.95 V (-40 and 100 C), and no Liberty lies at the lane's
# 1.71 V and -50 C, so the flow repairs and flow/report.tcl judges both slow
# files, each of which bounds its own end of the lane. By the Liberty's own
# tables (inv_2, nand2_1, buf_2, clkbuf_16 and dfrtp_1, middle of each table,
# the voltage interpolated between ss_n40C_1v60 and ss_n40C_1v76), a cell at
# -40 C is 28 to 50 % slower at 1.60 V than at 1.71 V, while -40 to -50 C,
# extrapolated from the two 1.60 V files, slows it by at most 1.3 % and 100 to
# 125 C by at most 3.1 %. 1.95 V is 3.0 to 5.0 % faster than 1.89 V at -40 C,
# while -40 to -50 C speeds a cell by at most 1.4 % and 100 to 125 C by at most
# 2.9 %, so ff_n40C_1v95 and ff_100C_1v95, both repaired and judged, stand for
# 1.89 V at both ends.
#
# Usage: flow/tx_logic.sh [--update]
# Run as signoff's bench flow it works in $SIGNOFF_DIR and checks that the
# committed delays match its own. With --update (make flow) it rewrites them.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
committed="$root/flow/tx_logic_delays.spice"
update=0
[ "${1:-}" = "--update" ] && update=1
out=${SIGNOFF_DIR:-$root/build/flow}
work="$out/orfs"

# Check the tools
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold the flow's Makefile"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: sky130_fd_sc_hd is missing under PDK_ROOT"; exit 1; }

# Run the flow
# Four threads for placement and routing, so that the run is the same on any
# machine with that many cores or more. make flow on this tree took 11.5
# minutes, 5.2 of them in detailed routing and 2.2 in global routing with its
# repair, and left 0.206 ns of setup slack (ss_n40C_1v60) and 0.126 ns of hold
# slack (ff_n40C_1v95).
rm -rf "$work"
mkdir -p "$work"
echo "flow: tx_logic from rtl to a routed block, logs in $work/logs"
export TMPDIR=/tmp
(cd "$work" && make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    RIBTX4_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=4 \
    finish) > "$out/flow.log" 2>&1 || { tail -n 40 "$out/flow.log"; echo "flow: the flow stopped, see $out/flow.log"; exit 1; }
results="$work/results/sky130hd/tx_logic/base"
logs="$work/logs/sky130hd/tx_logic/base"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || { echo "flow: the flow wrote no $file"; exit 1; }
done
echo "flow: routed, final database in $results"

# Count what the router left
# Detailed routing reports its last violation count, and the antenna check its
# nets in violation; a log without either line is a failure.
drc_line=$(grep -h "Number of violations = " "$logs/5_2_route.log" | tail -n 1 || true)
[ -n "$drc_line" ] || { echo "flow: the detailed router's log has no violation count"; exit 1; }
drc_violations=$(sed 's/.*Number of violations = \([0-9]*\).*/\1/' <<<"$drc_line")
antenna_line=$(grep -h "ANT-0002" "$logs/5_2_route.log" "$logs"/6_*.log 2>/dev/null | tail -n 1 || true)
[ -n "$antenna_line" ] || { echo "flow: no antenna check found in the routing logs"; exit 1; }
antenna_violations=$(sed 's/.*Found \([0-9]*\) net violations.*/\1/' <<<"$antenna_line")
echo "flow: $drc_violations routing violations, $antenna_violations nets in antenna violation"

# Time the routed block
echo "flow: timing the routed block at the slow, fast and typical Liberty"
delays="$out/tx_logic_delays.spice"
FLOW_RESULTS="$results" FLOW_SDC="$root/flow/tx_logic.sdc" DELAYS_FILE="$delays" \
    LIBERTY_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$out/report.log" 2>&1 \
    || { tail -n 20 "$out/report.log"; echo "flow: timing stopped, see $out/report.log"; exit 1; }
grep '^flow:' "$out/report.log"
[ -s "$delays" ] || { echo "flow: timing wrote no delays"; exit 1; }

# Keep or check the committed delays
if [ "$update" = 1 ]; then
    cp "$delays" "$committed"
    echo "flow: delays written to flow/tx_logic_delays.spice"
elif ! diff -q <(grep '^.param' "$delays") <(grep '^.param' "$committed" 2>/dev/null) >/dev/null; then
    diff <(grep '^.param' "$committed" 2>/dev/null) <(grep '^.param' "$delays") || true
    echo "flow: flow/tx_logic_delays.spice differs from this run's delays; run make flow and commit it"
    exit 1
fi

# Figures
grep -E '^(setup|hold)_slack_ns = ' "$out/report.log"
echo "route_violations = $((drc_violations + antenna_violations))"
