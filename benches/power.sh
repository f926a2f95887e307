#!/usr/bin/env bash
# power: the operating point without bypass, then the transient of benches/power.sp clamped on it
set -u
run=${SIGNOFF_DIR:?}
. benches/whole_op.sh
whole_deck benches/power.sp power

# every node of the macro and the controller, so that no flip-flop starts at mid-supply
whole_op power '^v\\((xana\\..*|xctl\\..*|osc_clk|core_ok|mode_q|count_mode|valid|count[0-9]+)\\)$' || exit 1
(cd "$run" && ngspice -b power.sp > power.log 2>&1)

if grep -q "^Error\|simulation(s) aborted" "$run/power.log" || [ -z "$(figure power p_uw)" ]; then
  echo "power run failed, see $run/power.log" >&2
  exit 1
fi
echo "stretch_us = $(figure power stretch_us)"
echo "p_uw = $(figure power p_uw)"
