# dc bench: a mismatch sample stalled on the unbonded pad's node

**Failure.** After the OTA and bufh changes of the crossings work, `signoff sim signoff/ketref.toml dc
--corner slow` (30 samples) lost sample 18: "Timestep too small; time = 5.80e-07 ... trouble with
node atest_f" during the power-up ramp, so rows 1 and 2 had no figure at slow. An earlier OTA netlist
had lost sample 13 the same way; any netlist change moved the stall to another sample.
**Cause.** benches/normal_mode.inc left the test pads unbonded with only a 1 GOhm resistor to ground.
The pad node then held no capacitance at all (the hv clamps' junction areas are not given), so while
VDD ramped, the clamps' and switches' currents moved it with no time constant and the step control
failed on it.
**Fix.** The fixture gives each unbonded pad its own capacitance, 0.2 pF (an 80 um pad's metal over
the substrate). The same run then gives all 30 samples: row 1 396.35 to 403.91 mV, row 2 -3.35 to
3.07 mV (mean +-3 sigma). The DC figures do not depend on it.
**Still open.** `make mc` (200 samples) lost sample 130 at slow the same way ("trouble with node
atest_f" at 0.577 us), with the 0.2 pF in place: the pad capacitance made the stall rarer, not
impossible. The 30 samples of the sign-off rows all run. Next: find which device on ATEST_F (the hv
clamps or the force path's off gates) loses its operating point during the ramp.

**Since.** make mc on 6845a32 (the OTA of doc/notes/ota-current-budget.md and
ota-psrr-cascode-feedthrough.md, bufh's 215 um resistors) ran all 200 samples at slow, fast and
fast_low with no stall (doc/mc.md). Nothing in the dc bench changed, so the stall of sample 130 was a
step-size accident of that circuit's power-up, not a fixed cause; a stall would again count as a
failed sample.
