#!/usr/bin/env bash
# three fast-mode conversions at -20, 30 and 105 C, run side by side, then the calibrated reading
set -u
root=$PWD
run=${SIGNOFF_DIR:?}
sed "s#\$ROOT#$root#g" top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"

. benches/whole_op.sh
for celsius in -20 30 105; do
  whole_deck benches/top_tt_conversion.sp "conversion_$celsius" -e "s#@CELSIUS@#$celsius#"
done

# operating points without bypass: 30 C first, whose operating point seeds the other two side by side
nodes='^v\\((xana\\..*|osc_clk|core_ok)\\)$'
whole_op conversion_30 "$nodes" temp=30 || exit 1
op_lines nodeset "$run/conversion_30_op.raw" "$nodes" > "$run/seed_30.inc"
pids=""
for celsius in -20 105; do
  whole_op "conversion_$celsius" "$nodes" "temp=$celsius" "$run/seed_30.inc" &
  pids="$pids $!"
done
wait_all $pids || exit 1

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
