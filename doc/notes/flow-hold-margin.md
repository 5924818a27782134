# flow: hold slack of 0.1 ns at the fast library

**Failure.** The first flow run (HOLD_SLACK_MARGIN = 0.1) closed hold at the fast library with
0.098 ns by OpenSTA on 6_final with the fast library alone (flow/sta.tcl), the SDC's 0.5 ns clock
uncertainty and 5 % derate included: met, but by less than one buffer's delay.

**Cause.** Flop to flop paths (ten_q to sel, step to TST_EN) have a clock-to-Q and one gate against a
hold requirement that the 0.5 ns uncertainty dominates; the flow repairs hold only up to its margin.

**Fix.** HOLD_SLACK_MARGIN = 0.3 in flow/config.mk. `signoff sim signoff/ketref.toml flow --out
build/h2/flow`: hold 0.340 ns (fast; 1.268 ns slow), setup 36.50 ns (slow), 0 DRC violations.
