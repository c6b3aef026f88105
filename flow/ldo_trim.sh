#!/usr/bin/env bash
# Route ldo_trim with the kit's stock flow and export its transistor-level netlist
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT="$PWD"

# Yosys's abc can hang with TERM unset and a long TMPDIR, as in CI.
export TMPDIR=/tmp
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
OUT="$PROJECT_ROOT/build/trim"

# A fresh run every time, so nothing from an older RTL or config survives.
rm -rf "$OUT/orfs"
mkdir -p "$OUT"

make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$PROJECT_ROOT/flow/ldo_trim/config.mk" \
    WORK_HOME="$OUT/orfs" \
    > "$OUT/flow.log" 2>&1 || { tail -n 40 "$OUT/flow.log" >&2; echo "trim: the flow failed, see $OUT/flow.log" >&2; exit 1; }

python3 -m nowcap.trimexport \
    --odb "$OUT/orfs/results/sky130hd/ldo_trim/base/6_final.odb" \
    --out "$OUT/ldo_trim.spice"
