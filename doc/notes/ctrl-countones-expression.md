# ctrl: Icarus 13's $countones of an expression counted wrong in the controller's bench

**Failure.** The first cut of the four-bit controller's bench (tb/ketref_ctrl_tb.sv) checked "at most
one buffer's paths on" as `$countones(FRC_EN | SNS_EN) <= 1` inside its automatic check task. It failed
820 of 9412 checks on a controller whose outputs were right, among them in normal mode
(FRC_EN = SNS_EN = 000).

**Cause.** Icarus 13.0 returns garbage for `$countones` of an expression: a three-line case gave 12
for `$countones(3'b000 | 3'b000)`, 3 for `3'b100 | 3'b100` and 4 for `3'b000 | 3'b001`, while
`$countones` of a plain variable, or of an argument inside a function, counted right. Like `$isunknown`
(the known trap), a built-in that a bench relies on must be seen to work.

**Fix.** The check is written without it: `!(FRC_EN | SNS_EN) || onehot(FRC_EN | SNS_EN)`, with a
plain one-hot function. Run: `make logic` (tb/run_logic.sh): failures = 0; on a copy patched with
tests/faults/ctrl_tap_before_test_path.patch, failures = 149.
