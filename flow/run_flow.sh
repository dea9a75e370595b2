#!/bin/bash
# Controller through the stock OpenROAD flow
set -euo pipefail

# Work under build/flow/orfs of this tree
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow/orfs"
rm -rf "$work"
mkdir -p "$work"

# Run the flow to the final layout, then its DRC
for target in finish drc; do
  echo "run_flow: make $target"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$target" \
    > "$work/make_$target.log" 2>&1 || { tail -n 40 "$work/make_$target.log"; exit 1; }
done
echo "run_flow: done, results in $work"
