#!/usr/bin/env bash
# logic_tb: the controller's self-checking bench and its reset test, on the real-number model
set -u
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1
sources="rtl/skotem_ctrl.sv model/skotem_model.sv"
failed=0

# print a bench's own list, then its figure, which must appear exactly once
report() {
  local log=$1 prefix=$2 figure=$3 lines
  grep "^$prefix " "$log" | head -40
  lines=$(grep -c "^$prefix " "$log")
  [ "$lines" -gt 40 ] && echo "$((lines - 40)) more $prefix lines in $log"
  if [ "$(grep -cE "^$figure = [0-9]+$" "$log")" -ne 1 ]; then
    echo "no single $figure line in $log" >&2
    return 1
  fi
  grep -E "^$figure = [0-9]+$" "$log"
}

# compiled from source on every run, each simulation ended after 90 s
for bench in logic_tb reset_tb; do
  log=$work/$bench.log
  if ! iverilog -g2012 -Wall -Wno-timescale -s $bench -o "$work/$bench.vvp" $sources \
       tests/logic/$bench.sv > "$work/$bench.build.log" 2>&1; then
    cat "$work/$bench.build.log" >&2
    echo "$bench: compilation failed" >&2
    exit 1
  fi
  timeout 90 vvp -n "$work/$bench.vvp" > "$log" 2>&1
  status=$?
  if [ $status -ne 0 ]; then
    grep -E "FATAL|watchdog|not set up" "$log" >&2
    echo "$bench: simulation failed with exit status $status, see $log" >&2
    failed=1
  fi
  case $bench in
    logic_tb) report "$log" FAIL failures || failed=1 ;;
    reset_tb) report "$log" UNKNOWN unknown_outputs || failed=1 ;;
  esac
done
exit $failed
