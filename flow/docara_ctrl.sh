#!/usr/bin/env bash
# Runs the kit's stock OpenROAD flow on docara_ctrl and times the routed design
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad sta; do
  command -v "$tool" >/dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

# place and route from a clean work folder
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" DOCARA_ROOT="$root" WORK_HOME="$work" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "flow failed, see $work/flow.log" >&2; exit 1; }

results="$work/results/sky130hd/docara_ctrl/base"
logs="$work/logs/sky130hd/docara_ctrl/base"

cp "$logs/5_2_route.log" "$work/route.log"

# derated slack, one corner loaded at a time
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  LIBERTY="$lib/sky130_fd_sc_hd__${corner#*:}.lib" RESULTS="$results" \
    sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_${corner%%:*}.rpt" 2>&1 \
    || { cat "$work/slack_${corner%%:*}.rpt" >&2; exit 1; }
done
