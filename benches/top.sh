#!/usr/bin/env bash
# top: the operating point without bypass, then one conversion of benches/top.sp clamped on it
set -u
run=${SIGNOFF_DIR:?}
sed "s#\$ROOT#$PWD#g" top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"

. benches/whole_op.sh
whole_deck benches/top.sp conversion
whole_op conversion '^v\\((xana\\..*|osc_clk|core_ok)\\)$' || exit 1
(cd "$run" && ngspice -b conversion.sp > conversion.log 2>&1)

# a failed edge search is expected where an edge is missing, so only an aborted run or a missing
# count stops the bench
if grep -q "simulation(s) aborted" "$run/conversion.log" || [ -z "$(figure conversion count_err_lsb)" ]; then
  echo "conversion failed, see $run/conversion.log" >&2
  exit 1
fi
for name in count edges window_us count_err_lsb; do
  echo "$name = $(figure conversion $name)"
done
