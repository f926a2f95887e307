#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work=$root/build/flow
design=sky130hd/skotem_ctrl/base
results=$work/results/$design
logs=$work/logs/$design
timing=$work/timing
start=$SECONDS

fail() {
  echo "flow: $*" >&2
  exit 1
}

# make runs in build/flow because the extraction in the final report writes into the working folder
flow_make() {
  (cd "$work" && timeout 2400 make --no-print-directory -f "$FLOW_HOME/Makefile" \
     DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@")
}

setting() {
  local value
  value=$(flow_make "print-$1" 2>/dev/null | sed -n "s/^$1: //p")
  [[ -s $value ]] || fail "$1 names no file: '$value'"
  echo "$value"
}

# fresh run
mkdir -p "$work"
for folder in logs objects reports results; do
  rm -rf "${work:?}/$folder/$design"
done
rm -rf "$timing"
mkdir -p "$timing"

# stock flow to a routed, filled layout
if ! flow_make finish > "$work/flow.log" 2>&1 < /dev/null; then
  tail -n 30 "$work/flow.log" >&2
  fail "the OpenROAD flow failed, see build/flow/flow.log"
fi
for file in 1_2_yosys.v 6_final.odb 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow left no $file"
done

# timing of the final database, one corner per session
for corner in slow fast; do
  upper=${corner^^}
  lib=$(setting "${upper}_LIB_FILES")
  rules=$(setting "${upper}_RCX_RULES")
  if ! (cd "$timing" && CORNER_LIB_FILE=$lib CORNER_RCX_RULES=$rules CORNER_SPEF=$timing/$corner.spef \
          FINAL_ODB=$results/6_final.odb CTRL_SDC_FILE=$root/flow/constraint.sdc \
          timeout 600 openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner_timing.tcl" < /dev/null) \
          > "$timing/$corner.log" 2>&1; then
    tail -n 20 "$timing/$corner.log" >&2
    fail "timing at the $corner corner failed, see build/flow/timing/$corner.log"
  fi
done

# figures
python3 "$root/scripts/flow_figures.py" --route-log "$logs/5_2_route.log" --metrics "$logs/6_report.json" \
  --timing slow="$timing/slow.log" --timing fast="$timing/fast.log" || fail "figures not read"
echo "flow_wall_s = $((SECONDS - start))"
