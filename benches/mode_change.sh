#!/usr/bin/env bash
# one whole-circuit run from precise to fast mode, with the short-window controller of make ctrl-vvp-mode
set -u
root=$PWD
run=${SIGNOFF_DIR:?}
make -s ctrl-vvp-mode || exit 1
sed -e "s#\$ROOT/build/rtl/skotem_ctrl_cosim.vvp#$root/build/rtl/skotem_ctrl_mode.vvp#" -e "s#\$ROOT#$root#g" \
    top/ctrl_cosim.spice > "$run/ctrl_cosim.spice"
grep -q "skotem_ctrl_mode.vvp" "$run/ctrl_cosim.spice" || { echo "ctrl_cosim.spice names no model to replace" >&2; exit 1; }

{
  sed -n 1p benches/mode_change.sp
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  echo ".include ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  sed -e 1d -e "s#\$ROOT/top/ctrl_cosim.spice#$run/ctrl_cosim.spice#" -e "s#\$ROOT#$root#g" benches/mode_change.sp
} > "$run/mode_change.sp"

(cd "$run" && ngspice -b mode_change.sp > mode_change.log 2>&1)
log="$run/mode_change.log"
# the bisection on edge numbers past the last edge fails its measure by design
if grep "^Error" "$log" | grep -vq "^Error: measure" || grep -q "simulation(s) aborted" "$log" \
   || ! grep -q "^first_err_lsb" "$log"; then
  echo "mode-change run failed, see $log" >&2
  exit 1
fi
grep -E "^(count_first|count_steady|edges_first|edges_steady|first_err_lsb|f_first_mhz|f_steady_mhz|f_step_pct|settle_us|precise_window_us|fast_window_us) = " "$log"
