# tmux: a test pad parked at a rail pulled the references through the off middle nodes' holds

**Failure.** DR18. With ATEST_S held at VSS through 100 Ohm in normal mode, the pads bench (whole
circuit, the mux of 0b50928) at fast moved VRHIGH by -890 uV, VRMID by -889 uV, VRLOW by -666 uV and
VRHIGH - VRLOW by -224 uV against both pads unbonded, with 2.59 uA out of the pad (`signoff sim
signoff/ketref.toml pads --corner fast`, on a copy with that mux; the plan allows 50 uV).

**Cause.** Each off sense branch's outer gate (40u/80u, L = 1 um) has the pad on one side: with the pad at
VSS its NMOS sits at Vgs = 0 with 0.4 to 0.8 V across it and leaks ~0.8 to 1 uA at fast (a scratch
sweep of one off TG: 0.77, 0.89 and 1.0 uA from a middle node at 0.4, 0.6 and 0.8 V; 36 nA with the pad
at 0.1 V; ~9 nA through the PMOS with the pad at VDD). The middle node was held at OUTx by its shunt, so
that current came out of the reference, whose follower has ~1 kOhm of DC output resistance.
The inner gate is not the problem: with its terminals at OUTx and the middle node, and its gates at the
rails, it is at Vgs <= -0.4 V, and the same sweep gives no measurable change of its current for +-10 mV
across it (0.88 nA of background, junction and gate, either way).

**Fix.** Each buffer gets a small two-stage follower of its own OUTx (ketref_tmux_foln for H and M,
NMOS pair; ketref_tmux_folp for L, PMOS pair), 2.5 and 3.5 uA from the 5 uA IBT diode, that drives both
of its middle nodes through their shunts; the sense shunt grows to 2u/4u, since it now carries the
outer gate's whole leakage (~5 mV across it at 1 uA at fast). The reference then feeds only the inner
gates at ~0 V and Vgs <= -0.4 V. Scratch loop bench (one follower with its two shunts and middle nodes,
loop broken at its feedback gate): gain 57 to 66 dB, unity gain 1.2 to 1.9 MHz, phase margin >= 59 deg
(foln, fast_cold) and >= 72 deg (folp) at typ, slow, fast, fast_low and fast_cold; the follower stays
within 1.5 mV of OUTx while sourcing ~1 uA at fast.
A first cut had a 41 kOhm rppd in series with each Miller capacitor (and a 1 uA tail): the dc bench
at slow then stopped on 'timestep too small' at 2.68 us (node atest_f) with the OTA of that hour, while
HEAD's mux passed with the same OTA. A tail of 0.5 uA puts the Miller zero at ~8 x the unity gain with
no resistor, and the dc bench at slow runs again; like doc/notes/dc-pad-node-stall.md, this may have
been a step-size accident of the power-up rather than a fixed cause.

**Runs.** `signoff sim signoff/ketref.toml pads --corner C --samples 0` (nominal): move_uv 0.001 (typ),
0.003 (slow), 0.002 (fast), 0.001 (fast_low, `--corner fast --at vdd=1.08`), against 890 uV at fast
with the previous mux; ipad_ua 2.59 at fast (ATEST_S at VSS). The tmux block bench at the same corners:
hold_mv (every off middle node against its own OUTx, normal mode) 0.30 / 0.58 / 0.42 / 0.43 mV, its
rows met as before.
