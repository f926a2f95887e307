#!/usr/bin/env bash
# first fast count after a change from precise mode against a steady fast count, two runs side by side
set -u
root=$PWD
run=${SIGNOFF_DIR:?}
make -s ctrl-vvp || exit 1
sed "s#\$ROOT#$root#g" top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"

# decks of the two runs
# The change run's legs follow the controller's mode_q, the steady run's a kit cell held high.
for case in change steady; do
  legs=$([ $case = change ] && echo mode_q || echo mode_fast)
  {
    sed -n 1p benches/mode_change.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    sed -e 1d -e "s#\$ROOT/top/ctrl_cosim.spice#$run/ctrl_cosim.spice#" -e "s#\$ROOT#$root#g" \
        -e "s#@LEGS@#$legs#" -e "s#@OPERATING_POINT@#$run/$case.ic#" benches/mode_change.sp
  } > "$run/$case.sp"
done

# operating points without bypass, ramp at 0
# Each transient starts clamped on the macro's nodes at this point, because its own operating point
# with bypass on converged to a state with pg near 0.6 V and tens of mA in the mirror.
failed=0
for case in change steady; do
  {
    sed -e "/^\.include .*$case\.ic$/d" -e '/^\.control/,$d' "$run/$case.sp"
    printf '%s\n' ".control" "set num_threads=1" "option bypass=0 reltol=1e-3 trtol=7" "tran 1p 2p" \
      "let core_ok_v = v(core_ok)[0]" "print core_ok_v" "set filetype=ascii" "write ${case}_op.raw" ".endc" ".end"
  } > "$run/${case}_op.sp"
  (cd "$run" && ngspice -b "${case}_op.sp" > "${case}_op.log" 2>&1) &
done
wait
for case in change steady; do
  awk '/^Variables:/ {names = 1; next}
       /^Values:/ {names = 0; values = 1; next}
       names {name[$1] = $2; type[$1] = $3; count++}
       values && NF == 2 {if ($1 > 0) exit; position = 0; value[0] = $2; next}
       values {position++; value[position] = $1}
       END {for (i = 0; i < count; i++)
              if (type[i] == "voltage" && name[i] ~ /^v\((xana\..*|osc_clk|core_ok)\)$/ && name[i] !~ /#/)
                printf ".ic %s=%s\n", name[i], value[i]}' "$run/${case}_op.raw" > "$run/$case.ic" 2>/dev/null
  ok=$(sed -n 's/^core_ok_v = \([0-9.e+-]*\)$/\1/p' "$run/${case}_op.log")
  if [ ! -s "$run/$case.ic" ] || [ -z "$ok" ] \
     || ! awk -v ok="$ok" -v vdd="${SIGNOFF_VDD:-1.8}" 'BEGIN {exit !(ok > 0.9 * vdd)}'; then
    echo "operating point of the $case run failed or has core_ok low, see $run/${case}_op.log" >&2
    failed=1
  fi
done

# transients
if [ $failed -eq 0 ]; then
  for case in change steady; do
    (cd "$run" && ngspice -b "$case.sp" > "$case.log" 2>&1) &
  done
  wait
fi

# figures, 1e6 for any failure
# The bisection on edge numbers past the last edge fails its measure by design.
figure() {
  sed -n "s/^$2 = \([0-9.e+-]*\)$/\1/p" "$run/$1.log" 2>/dev/null | tail -n 1
}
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
