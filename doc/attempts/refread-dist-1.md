# Reference read disturbs the reference by <= 50 uV, attempt 1: more bias current in the read

The figure: refread_dist_uv of the atest bench, the largest |V(OUTx) in its reference read - V(OUTx) in
normal mode| over the last 1 us of the hold window. Before any attempt (scratch copy of 42cfa3d with the
tree of that hour, `signoff sim signoff/ketref.toml atest --corner C --samples 0 --out build/hD/base_C`):

| corner | VRHIGH | VRMID | VRLOW |
|---|---|---|---|
| typ | -58.17 uV | -48.25 uV | -24.09 uV |
| slow | -47.37 uV | -36.99 uV | -20.86 uV |
| fast | -77.03 uV | -45.85 uV | +13.31 uV |

Why it is that size: doc/notes/refread-dist.md.

**Idea.** The tester's current leaves through the follower's DC output resistance, ~1/gm_eff. In the
reference read only (TAP_EN_x and SNS_EN_x both high), push more current into the selected buffer's bias
diode from ketref_bias; every branch of the buffer scales with it, gm_eff rises, 1/gm_eff falls. The
buffers themselves stay as drawn. The catch: the buffer's own offset (its systematic (V0 - Vin)/A and
its mirror ratios' dependence on current) moves with the current, and the row measures that move too,
since it compares the reference in the read with the reference in normal mode.

**Change** (scratch copy /work/scratchD/a1, spice/ketref.spice; an ideal stand-in for a switched mirror
output of ketref_bias, which is the best case for a transistor version):

    .param ixh=2.5u ixm=2.5u ixl=2.5u
    BXH VDD ibh I = {ixh} * (v(TAP_EN_H) > 0.6 ? 1 : 0) * (v(SNS_EN_H) > 0.6 ? 1 : 0)
    BXM VDD ibm I = {ixm} * (v(TAP_EN_M) > 0.6 ? 1 : 0) * (v(SNS_EN_M) > 0.6 ? 1 : 0)
    BXL ibl VSS I = {ixl} * (v(TAP_EN_L) > 0.6 ? 1 : 0) * (v(SNS_EN_L) > 0.6 ? 1 : 0)

**First look, operating points** (scratch deck: the corner header and extracted drawn cells of the run
above, the copy's schematic blocks, the enables as DC sources; op in normal mode, then each reference
read with ATEST_S into 10 MOhm; it reproduces the bench's baseline to 0.01 uV at typ). The extra current
was applied in both modes in turn, so the two parts of the move show apart: "offset" is the move of the
reference in normal mode from the extra current alone, "R_out" the move from the tester's current at
that current; the read moves the reference by their sum. uV:

| corner | extra | VRHIGH offset / R_out / sum | VRMID | VRLOW |
|---|---|---|---|---|
| typ | 0 | 0 / -58.2 / -58.2 | 0 / -48.2 / -48.2 | 0 / -24.1 / -24.1 |
| typ | 1 uA | -5.7 / -44.5 / -50.2 | +18.5 / -39.9 / -21.4 | -10.6 / -18.8 / -29.4 |
| typ | 2.5 uA | -12.2 / -32.3 / -44.5 | +38.9 / -31.9 / +7.0 | -20.1 / -14.0 / -34.1 |
| typ | 5 uA | -20.7 / -21.9 / -42.6 | +63.3 / -24.4 / +38.9 | -31.3 / -9.8 / -41.1 |
| fast | 0 | 0 / -77.1 / -77.1 | 0 / -45.8 / -45.8 | 0 / +13.4 / +13.4 |
| fast | 2.5 uA | -40.0 / -44.4 / -84.4 | +80.7 / -30.3 / +50.4 | -11.5 / +7.7 / -3.8 |

The operating point at slow did not converge (the transient fallback stopped on 'timestep too small' at
node vbg), so slow has no op figure.

**Bench** (read-mode-only extra current of 2.5 uA per buffer, as above):
`cd /work/scratchD/a1 && signoff sim signoff/ketref.toml atest --corner C --samples 0 --out build/hD/a1_ix25_C`

| corner | VRHIGH | VRMID | VRLOW | refread_err_mv (worst) | read_err_mv (worst) |
|---|---|---|---|---|---|
| typ | -44.58 uV | +6.98 uV | -34.10 uV | 0.0666 | 0.0705 |
| fast | -84.16 uV | +50.44 uV | -3.81 uV | 0.0512 | 0.0544 |

Slow was not run: the idea already fails at fast.

**Why it fails.** At fast the offset move eats the gain. bufh's output resistance falls from 0.96 to
0.55 kOhm with 2.5 uA more, but the same current moves its output by -40 uV in normal mode, so the read
moves VRHIGH by -84 uV, worse than without it (-77 uV). For VRMID the two parts have opposite signs and
the offset part grows faster than the R_out part shrinks (+81 uV against -30 uV at fast): there is a
current that cancels them at one corner, not at all three (typ wants ~2 uA, fast ~1 uA). The offset
move is the buffer's own (its systematic offset through gain and mirror ratios at a new current), so
mismatch would scatter it further: a sample's offset changes with its current by far more than 50 uV.

**Cost, had it worked.** A switched mirror output per buffer in ketref_bias with a read-mode decode
(TAP_EN_x AND SNS_EN_x) fed from the mux's drivers; ~+12 uA of supply per uA of extra bias in the
selected buffer (338 against 250 uA at typ with 2.5 uA into all three, in the op deck), only in the
read; bufh's rppd-set bias nodes (A1 = VDD - IB x 52 kOhm, X8 = IB x 52 kOhm) move by 0.13 V at 2.5 uA
more, which eats the headroom that doc/notes/bufh-pair-triode-fast-low.md fought for.
