#!/bin/bash
# Compile and run the controller's benches (Icarus, -g2012); prints "failures = N", the sum of their failed checks.
# Exits non-zero when a compile or a run fails or a bench printed no result line (a crash or hang is no pass).
set -u
cd "$(dirname "$0")/.." || exit 2
build=${SIGNOFF_DIR:-build/logic}
mkdir -p "$build" || exit 2

total=0
run() {  # run NAME SOURCES...: compile, run, add its failed checks to the total
  local name=$1; shift
  iverilog -g2012 -Wall -o "$build/$name.vvp" "$@" > "$build/$name.compile.log" 2>&1
  local rc=$?
  cat "$build/$name.compile.log"
  [ "$rc" -eq 0 ] || { echo "run_logic: $name: compile failed" >&2; exit 1; }
  # a guard against a hang only (the bench's length is its simulated time): 1800 s, signoff's own limit on
  # a bench run; 600 s ended ketref_ctrl_tb under a loaded machine (5 CPU-minutes in 10 minutes' time)
  timeout 1800 vvp -n "$build/$name.vvp" > "$build/$name.log" 2>&1
  rc=$?
  cat "$build/$name.log"
  [ "$rc" -eq 0 ] || { echo "run_logic: $name: simulation exited with $rc" >&2; exit 1; }
  local line n
  line=$(grep -E '^result: [0-9]+ checks, [0-9]+ failed$' "$build/$name.log")
  [ "$(printf '%s\n' "$line" | grep -c .)" -eq 1 ] || { echo "run_logic: $name: no single result line" >&2; exit 1; }
  n=$(printf '%s\n' "$line" | sed -E 's/^result: [0-9]+ checks, ([0-9]+) failed$/\1/')
  echo "# $name: $n failed"
  total=$((total + n))
}

run ketref_ctrl_tb tb/ketref_ctrl_tb.sv rtl/ketref_ctrl.sv rtl/ketref_model.sv
run ketref_ctrl_reset_tb tb/ketref_ctrl_reset_tb.sv rtl/ketref_ctrl.sv
echo "failures = $total"
