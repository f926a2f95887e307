#!/usr/bin/env bash
# power: the operating point without bypass, then the transient of benches/power.sp clamped on it
set -u
run=${SIGNOFF_DIR:?}
. benches/whole_op.sh
whole_deck benches/power.sp power

# every node of the macro and the controller, so that no flip-flop starts at mid-supply
whole_op power '^v\\((xana\\..*|xctl\\..*|osc_clk|core_ok|mode_q|count_mode|valid|count[0-9]+)\\)$' || exit 1
(cd "$run" && ngspice -b power.sp > power.log 2>&1)

figure() {
  sed -n "s/^$1 = \([0-9.e+-]*\)$/\1/p" "$run/power.log" | tail -n 1
}
if grep -q "^Error\|simulation(s) aborted" "$run/power.log" || [ -z "$(figure p_uw)" ]; then
  echo "power run failed, see $run/power.log" >&2
  exit 1
fi
echo "stretch_us = $(figure stretch_us)"
echo "p_uw = $(figure p_uw)"
