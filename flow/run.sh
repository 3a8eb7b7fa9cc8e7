#!/usr/bin/env bash
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow (ORFS) folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for file in "$lib/sky130_fd_sc_hd__ss_100C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
  [ -f "$file" ] || { echo "flow: no Liberty $file" >&2; exit 1; }
done
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
# finish, never the flow's own make lvs, which fails as installed
exec make --no-print-directory -C "$FLOW_HOME" \
  DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  FLOW_DIR="$here" RTL_DIR="$root/rtl" LIB_DIR="$lib" \
  NUM_CORES="${FLOW_CORES:-2}" finish
