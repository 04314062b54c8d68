#!/usr/bin/env bash
# Usage: bash flow/logic_timing.sh (make logic-timing). Outputs go to build/logic_timing.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
out="$root/build/logic_timing"
sdc="$root/flow/sirdo_logic.sdc"
corners=(ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95)

fail() {
  echo "logic timing: $*" >&2
  exit 1
}

# TOOLS AND LIBRARIES
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
install="$FLOW_HOME/../tools/install"
yosys="${YOSYS:-$install/yosys/bin/yosys}"
sta="${STA:-$install/OpenROAD/bin/sta}"
libraries="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for tool in "$yosys" "$sta"; do
  [ -x "$tool" ] || fail "no executable $tool"
done
for corner in "${corners[@]}"; do
  [ -r "$libraries/sky130_fd_sc_hd__$corner.lib" ] || fail "no library $libraries/sky130_fd_sc_hd__$corner.lib"
done
[ -r "$sdc" ] || fail "cannot read $sdc"

rm -rf "$out"
mkdir -p "$out"

# SYNTHESIS
if ! FLOW_HOME="$FLOW_HOME" LOGIC_SDC="$sdc" LOGIC_OUT="$out" \
    "$yosys" -q -l "$out/yosys.log" -c "$root/flow/logic_synth.tcl" > /dev/null 2>&1; then
  tail -n 5 "$out/yosys.log" >&2
  fail "synthesis failed, see $out/yosys.log"
fi
[ -s "$out/sirdo_logic.v" ] || fail "synthesis wrote no netlist"

# TIMING
for corner in "${corners[@]}"; do
  log="$out/sta_$corner.log"
  if ! LOGIC_LIBERTY="$libraries/sky130_fd_sc_hd__$corner.lib" LOGIC_NETLIST="$out/sirdo_logic.v" \
      LOGIC_SDC="$sdc" "$sta" -no_init -exit "$root/flow/logic_sta.tcl" > "$log" 2>&1; then
    tail -n 5 "$log" >&2
    fail "OpenSTA failed at $corner, see $log"
  fi
  if grep -q '^Error' "$log"; then
    grep '^Error' "$log" >&2
    fail "OpenSTA reported an error at $corner"
  fi
done

# Returns the value of the figure NAME in LOG, or fails.
figure() {
  local value
  value=$(sed -n "s/^$1 = \\(-\\{0,1\\}[0-9][0-9.]*\\)\$/\\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $1 line in $2"
  printf '%s\n' "$value"
}

# REPORT
status=0
first="$out/sta_${corners[0]}.log"
cells=$(figure cells "$first")
flip_flops=$(figure flip_flops "$first")
latches=$(figure latches "$first")
echo "cells = $cells"
echo "flip_flops = $flip_flops"
echo "latches = $latches"
[ "$latches" -eq 0 ] || status=1

printf '%-14s %10s %10s\n' library setup_ns hold_ns
for corner in "${corners[@]}"; do
  log="$out/sta_$corner.log"
  count=$(figure cells "$log")
  [ "$count" = "$cells" ] || fail "$corner reads another netlist"
  setup=$(figure setup_slack_ns "$log")
  hold=$(figure hold_slack_ns "$log")
  printf '%-14s %10s %10s\n' "$corner" "$setup" "$hold"
  awk -v setup="$setup" -v hold="$hold" 'BEGIN { exit !(setup < 0 || hold < 0) }' && status=1
done

for corner in "${corners[@]}"; do
  case "$corner" in ss_*) ;; *) continue ;; esac
  log="$out/sta_$corner.log"
  blocks=$(sed -n '/^setup slack by block:$/,/^worst setup path:$/p' "$log" | sed '1d;$d')
  [ -n "$blocks" ] || fail "no setup slack by block in $log"
  path=$(sed -n '/^worst setup path:$/,/slack (/p' "$log")
  printf '%s\n' "$path" | grep -q 'slack (' || fail "no worst setup path in $log"
  echo
  echo "worst setup slack by block at $corner:"
  printf '%s\n' "$blocks"
  echo
  echo "worst setup path at $corner:"
  printf '%s\n' "$path" | sed '1d'
done

if [ "$status" -eq 0 ]; then
  echo "logic timing: PASS"
else
  echo "logic timing: FAIL"
fi
exit "$status"
