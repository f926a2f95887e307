#!/usr/bin/env bash
# first fast count after a change from precise mode against a steady fast count, two runs side by side
set -u
root=$PWD
run=${SIGNOFF_DIR:?}
make -s ctrl-vvp || exit 1
sed "s#\$ROOT#$root#g" top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"

# decks of the two runs
. benches/whole_op.sh
# The change run's legs follow the controller's mode_q, the steady run's a kit cell held high.
for case in change steady; do
  legs=$([ $case = change ] && echo mode_q || echo mode_fast)
  whole_deck benches/mode_change.sp $case -e "s#@LEGS@#$legs#"
done

# operating points without bypass, ramp at 0, side by side
failed=0
pids=""
for case in change steady; do
  whole_op $case '^v\\((xana\\..*|osc_clk|core_ok)\\)$' &
  pids="$pids $!"
done
wait_all $pids || failed=1

# transients
if [ $failed -eq 0 ]; then
  for case in change steady; do
    (cd "$run" && ngspice -b "$case.sp" > "$case.log" 2>&1) &
  done
  wait
fi

# figures, 1e6 for any failure
# The bisection on edge numbers past the last edge fails its measure by design.
for case in change steady; do
  log="$run/$case.log"
  if [ $failed -eq 0 ] && { [ ! -f "$log" ] || grep "^Error" "$log" | grep -vq "^Error: measure" \
       || grep -q "simulation(s) aborted" "$log" || [ -z "$(figure $case broken)" ]; }; then
    echo "$case run failed, see $log" >&2
    failed=1
  fi
done

if [ $failed -eq 0 ] && awk -v a="$(figure change broken)" -v b="$(figure steady broken)" 'BEGIN {exit !(a == 0 && b == 0)}'; then
  awk -v first="$(figure change count)" -v steady="$(figure steady count)" \
      -v edges_first="$(figure change edges)" -v edges_steady="$(figure steady edges)" \
      -v f_first="$(figure change f_mhz)" -v f_steady="$(figure steady f_mhz)" \
      -v f_start="$(figure change f_start_mhz)" -v settle="$(figure change settle_us)" \
      'BEGIN {
         printf "count_first = %d\ncount_steady = %d\n", first, steady
         printf "edges_first = %d\nedges_steady = %d\n", edges_first, edges_steady
         printf "f_first_mhz = %.5f\nf_steady_mhz = %.5f\n", f_first, f_steady
         printf "f_step_pct = %.4f\nf_start_pct = %.4f\n", 100 * (f_first / f_steady - 1), 100 * (f_start / f_steady - 1)
         printf "settle_us = %.3f\n", settle
         printf "first_err_lsb = %d\n", first - steady
       }'
else
  echo "first_err_lsb = 1e6"
fi
exit $failed
