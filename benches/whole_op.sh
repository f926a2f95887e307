# Shared parts of the whole-circuit benches, sourced by them: their decks, and their operating point
# without device bypass, written as .ic lines. With bypass on, the whole circuit's operating point has
# converged to a false state: pg near 0.6 V, core_ok low and tens of mA in the mirror at tt, and the
# kit-cell controller's flip-flops at mid-supply in the power bench. Without bypass it lands on the
# running state, and each transient then starts clamped on that state and keeps bypass for its speed.

# whole_deck SOURCE CASE [SED_ARGS...]
#   writes $run/CASE.sp: the title line of the deck SOURCE, signoff's header and netlist, the kit's
#   cell library, then SOURCE's body with SED_ARGS applied, the controller's cosimulation wrapper
#   taken from $run, $ROOT set to the project's root and @OPERATING_POINT@ to $run/CASE.ic
whole_deck() {
  local source=$1 case=$2
  shift 2
  {
    sed -n 1p "$source"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include ${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    sed -e 1d "$@" -e "s#\$ROOT/top/ctrl_cosim.spice#$run/ctrl_cosim.spice#" -e "s#\$ROOT#$PWD#g" \
        -e "s#@OPERATING_POINT@#$run/$case.ic#" "$source"
  } > "$run/$case.sp"
}

# figure CASE NAME
#   prints the last value that $run/CASE.log printed as "NAME = value", or nothing
figure() {
  sed -n "s/^$2 = \([0-9.e+-]*\)$/\1/p" "$run/$1.log" 2>/dev/null | tail -n 1
}

# wait_all PID...
#   waits for each background job and fails when any of them failed
wait_all() {
  local pid failed=0
  for pid in "$@"; do
    wait "$pid" || failed=1
  done
  return $failed
}

# op_lines KIND RAW NODES
#   prints ".KIND name=value" (KIND is ic or nodeset) for each node voltage at the first point of the
#   ascii raw file RAW whose name matches the awk pattern NODES
op_lines() {
  awk -v kind="$1" -v nodes="$3" '
       /^Variables:/ {names = 1; next}
       /^Values:/ {names = 0; values = 1; next}
       names {name[$1] = $2; type[$1] = $3; count++}
       values && NF == 2 {if ($1 > 0) exit; position = 0; value[0] = $2; next}
       values {position++; value[position] = $1}
       END {for (i = 0; i < count; i++)
              if (type[i] == "voltage" && name[i] ~ nodes && name[i] !~ /#/)
                printf ".%s %s=%s\n", kind, name[i], value[i]}' "$2"
}

# whole_op CASE NODES [OPTIONS] [SEED]
#   reads $run/CASE.sp, whose line ".include ... CASE.ic" it drops, runs its circuit to the operating
#   point with OPTIONS (such as temp=105), starting from the .nodeset file SEED when one is given, and
#   writes $run/CASE.ic from the nodes that match NODES. It fails when the run or its raw file fails,
#   or when core_ok is under 0.9 VDD there.
#   In signoff's ngspice set-up the operating point at 105 C from the deck's own .nodeset (taken at
#   30 C) was still in gmin and source stepping and transient operating points after 20 minutes, and
#   from the 30 C operating point as SEED it converged at once.
whole_op() {
  local case=$1 nodes=$2 options=${3:-} seed=${4:-}
  {
    sed -e "/^\.include .*$case\.ic$/d" -e '/^\.control/,$d' "$run/$case.sp"
    [ -z "$seed" ] || echo ".include $seed"
    printf '%s\n' ".control" "set num_threads=1" "option bypass=0 reltol=1e-3 trtol=7 $options" "tran 1p 2p" \
      "let core_ok_v = v(core_ok)[0]" "print core_ok_v" "set filetype=ascii" "write ${case}_op.raw" ".endc" ".end"
  } > "$run/${case}_op.sp"
  (cd "$run" && ngspice -b "${case}_op.sp" > "${case}_op.log" 2>&1)
  op_lines ic "$run/${case}_op.raw" "$nodes" > "$run/$case.ic" 2>/dev/null
  local ok
  ok=$(sed -n 's/^core_ok_v = \([0-9.e+-]*\)$/\1/p' "$run/${case}_op.log")
  if [ ! -s "$run/$case.ic" ] || [ -z "$ok" ] \
     || ! awk -v ok="$ok" -v vdd="${SIGNOFF_VDD:-1.8}" 'BEGIN {exit !(ok > 0.9 * vdd)}'; then
    echo "operating point of the $case run failed or has core_ok low, see $run/${case}_op.log" >&2
    return 1
  fi
}
