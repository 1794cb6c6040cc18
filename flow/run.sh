#!/usr/bin/env bash
# ============================================================================
# run.sh                OpenROAD flow of csdac_logic and its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
out=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cores=${NUM_CORES:-2}

# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------
for tool in openroad yosys make python3; do
  command -v "$tool" >/dev/null || { echo "error: missing tool $tool" >&2; exit 1; }
done
[ -f "$flow_home/Makefile" ] || { echo "error: no OpenROAD flow in $flow_home" >&2; exit 1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "error: no sky130A in PDK_ROOT" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Synthesis, placement, clock tree, routing and final report
# ----------------------------------------------------------------------------
# The flow runs in the run folder, so that nothing it writes lands in the
# project or in the flow's own installation.
work="$out/orfs"
rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

start=$(date +%s)
if ! (cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" finish > "$out/flow.log" 2>&1); then
  tail -n 30 "$out/flow.log" >&2
  echo "error: the flow failed (log in $out/flow.log)" >&2
  exit 1
fi
echo "flow_minutes = $(( ($(date +%s) - start + 59) / 60 ))"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
python3 "$root/flow/figures.py" \
  "$work/reports/sky130hd/csdac_logic/base" "$work/logs/sky130hd/csdac_logic/base"
