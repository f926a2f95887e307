#!/usr/bin/env bash
# three fast-mode conversions at -20, 30 and 105 C, run side by side, then the calibrated reading
set -u
root=$PWD
run=${SIGNOFF_DIR:?}
sed "s#\$ROOT#$root#g" top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"

for celsius in -20 30 105; do
  {
    sed -n 1p benches/top_tt_conversion.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    sed -e 1d -e "s#\$ROOT/top/ctrl_cosim.spice#$run/ctrl_cosim.spice#" -e "s#\$ROOT#$root#g" \
        -e "s#@CELSIUS@#$celsius#" -e "s#@OPERATING_POINT@#$run/conversion_$celsius.ic#" \
        benches/top_tt_conversion.sp
  } > "$run/conversion_$celsius.sp"
done

# operating points without bypass: 30 C first, whose operating point seeds the other two side by side
. benches/whole_op.sh
nodes='^v\\((xana\\..*|osc_clk|core_ok)\\)$'
whole_op conversion_30 "$nodes" temp=30 || exit 1
op_lines nodeset "$run/conversion_30_op.raw" "$nodes" > "$run/seed_30.inc"
failed=0
pids=""
for celsius in -20 105; do
  whole_op "conversion_$celsius" "$nodes" "temp=$celsius" "$run/seed_30.inc" &
  pids="$pids $!"
done
for pid in $pids; do
  wait $pid || failed=1
done
[ $failed -eq 0 ] || exit 1

# transients, side by side
for celsius in -20 30 105; do
  (cd "$run" && ngspice -b "conversion_$celsius.sp" > "conversion_$celsius.log" 2>&1) &
done
wait

echo "temp count" > "$run/top_tt_counts.txt"
for celsius in -20 30 105; do
  log="$run/conversion_$celsius.log"
  count=$(sed -n 's/^count *= *\([0-9.e+-]*\)$/\1/p' "$log" | tail -n 1)
  if [ -z "$count" ] || grep -q "^Error\|simulation(s) aborted" "$log"; then
    echo "conversion at $celsius C failed, see $log" >&2
    exit 1
  fi
  echo "count_$(echo "$celsius" | tr - m) = $count"
  echo "$celsius $count" >> "$run/top_tt_counts.txt"
done
python3 benches/top_tt_post.py --dir "$run"
