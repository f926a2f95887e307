#!/usr/bin/env bash
# model: block simulations of benches/model.sp, the model's parameters from them, then the model in Icarus
set -u
run=${SIGNOFF_DIR:?}
. benches/whole_op.sh
whole_deck benches/model.sp blocks

rm -f "$run/model_dc.txt" "$run/model_osc.txt"
(cd "$run" && ngspice -b blocks.sp > blocks.log 2>&1)
if grep -q "^Error\|simulation(s) aborted" "$run/blocks.log" || [ ! -s "$run/model_osc.txt" ]; then
  echo "block simulations failed, see $run/blocks.log" >&2
  exit 1
fi

python3 benches/model.py parameters --dir "$run" --vref "${SIGNOFF_VREF:-0.9}" || exit 1

iverilog -g2012 -Wall -Wno-timescale -o "$run/sweep.vvp" \
  rtl/skotem_ctrl.sv model/skotem_model.sv model/skotem_model_sweep.sv > "$run/sweep_build.log" 2>&1 || {
  cat "$run/sweep_build.log" >&2
  exit 1
}
(cd "$run" && vvp -n sweep.vvp > sweep.log 2>&1) && ! grep -q "FATAL\|fatal" "$run/sweep.log" || {
  echo "model sweep failed, see $run/sweep.log" >&2
  exit 1
}

python3 benches/model.py figures --dir "$run"
