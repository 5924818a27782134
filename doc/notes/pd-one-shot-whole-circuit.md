# Power-down: the one-shot's snap stopped the dc bench and the kick bench's operating point

**Failure.** The first sign-off run after the power-down landed (`signoff run signoff/ketref.toml
--release -j 4` on a clean clone of 1f7f5b9) ended SIGNOFF FAIL: the dc bench stopped with "Timestep too
small ... trouble with node atest_f" at 1.59 us in mismatch sample 15 at fast and at 1.60 us in sample 23
at fast_low (2 of 90 and 1 of 30 runs gave no value for rows 1 and 2), and the planted fault
starve_bufh_bias was not judged: on its patched copy the kick bench's operating point at slow failed
(gmin and source stepping, then the transient op: "Transient op failed, timestep too small").

**Cause.** The same as in the pd bench (design note "Power-down: the transient stopped where the boost
ended"): in the dc bench EN rises with the supply, so the one-shot fires during the power-up and its
Schmitt trigger snaps at about 1.6 us, where the boost ends; with 20 ns steps Newton found no solution
there in some samples. For the operating point, gmin and source stepping walk the supply up through the
Schmitt trigger's bistable range, where it may settle on either branch.

**Fix (benches).** The dc bench steps at most 10 ns, as the pd bench does: `signoff sim
signoff/ketref.toml dc --corner fast --samples 30 -j 7 --out build/lead/dc_mc_fast` then passed all 30
samples at fast and all 30 at fast_low (rows vdiff, vmid and their fast_low rows met). The benches that
include benches/normal_mode.inc (dc, kick, psrr, pm, noise, headroom) set the one-shot's state with EN
high long since as a .nodeset (CT charged, BST low), a hint to the operating point only: on the patched
copy with bufh's bias starved the kick bench's op then converges at slow, and the fault is caught at
fast (settle_mv 0.380 mV against 0.2; `signoff sim signoff/ketref.toml kick --corner slow,fast` in a
scratch copy with tests/faults/starve_bufh_bias.patch applied).

**Not enough.** The next sign-off run (on a clean clone of dd8e79b, in `.ci/run`) stopped the dc bench
once more, in typ sample 8 at 1.947 us ("trouble with node atest_f"), with 10 ns steps; with 5 ns
steps and with itl4 = 100 it stopped at the same instant, so it is a fold the solver can't cross, not a
step size. With `.option cshunt=1e-15` (1 fF from every node to ground) or `.option rshunt=1e12` in the
dc deck, sample 8 ran through (scratch copies, `signoff sim signoff/ketref.toml dc --corner typ
--samples 30 --out build/dc_typ30`); the dc bench keeps cshunt, which moves no DC figure. Those scratch
runs also showed the pd bench at slow_bcs, once it runs through (5 ns steps, or a 0.7 pF capacitor on
the Schmitt trigger's output), overshooting by 175 to 197 mV: at ss with bcs passives the one-shot
(RT CT, -10%) ends before the slow bias has settled. That is a miss of the design, not of the solver.

**Left open.** The one-shot's snap is still a fold in the circuit's DC curve that a transient must step
across: the pd bench at the crossing slow_bcs (ss, 1.08 V, -40 C, bcs passives) still stops there at 5.2 us
(make crossings on 4dd9aea; signoff/pending), and there the wake overshoots by 175 to 197 mV when the
transient runs through. A boost that ends smoothly, and lasts until the bias has settled rather than for
an RC time, (a differentiator on EN instead
of a threshold) would remove the fold; it is a change of ketref_pd and the OTA's boost for the next step.
