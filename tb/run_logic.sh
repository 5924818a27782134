#!/bin/sh
# Compile and run the controller's self-checking bench (Icarus Verilog, -g2012) from the project root.
# Prints the bench's output; exits non-zero if the compile or the run fails, or if no "failures =" line
# came out (a crash or a hang is never a pass). A count of failed checks is a figure, judged by the
# sign-off row logic (max 0) and by `make logic`: the script itself exits 0 once it printed one.
set -u
cd "$(dirname "$0")/.." || exit 2
build=build/logic
mkdir -p "$build" || exit 2
# the bench comes first so its `timescale also covers the RTL, which carries none (synthesis source)
iverilog -g2012 -Wall -o "$build/ketref_ctrl_tb.vvp" tb/ketref_ctrl_tb.sv rtl/ketref_ctrl.sv \
  || { echo "run_logic: compile failed" >&2; exit 1; }
vvp -n "$build/ketref_ctrl_tb.vvp" > "$build/ketref_ctrl_tb.log" 2>&1
rc=$?
cat "$build/ketref_ctrl_tb.log"
[ "$rc" -eq 0 ] || { echo "run_logic: simulation exited with $rc" >&2; exit 1; }
n=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$build/ketref_ctrl_tb.log")
[ -n "$n" ] || { echo "run_logic: no 'failures =' line" >&2; exit 1; }
exit 0
