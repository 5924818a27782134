# Reference read disturbs the reference by <= 50 uV, attempt 2: load swap (met)

**Idea.** The read moves the reference because the buffer's output current changes by the tester's
V/10 MOhm (80, 60, 40 nA) between normal mode and the read, and the single-stage follower turns that
into I/gm_eff (doc/notes/refread-dist.md). Lowering 1/gm_eff costs offset (attempt 1); taking the
current from another source costs that source's offset (the hold followers, ~1 mV). What the row
counts is the change of the output current, not its size. So give each reference a dummy load in
normal mode, a sink of a fixed share of the tester's current, and stop it as the sense path closes:
the tester's load replaces the dummy, and the buffer's current changes by the difference only. No
amplifier is added anywhere: the read path and the reference keep the same devices, so
refread_err_mv and row 4 cannot move, and the dummy's error scales only the remainder.

The share is 5/8: it leaves 3/8 of today's move with the specified tester, and 5/8 of it (in the other
direction) with a tester that loads ATEST_S with much more than 10 MOhm, so both sit well inside
50 uV at every corner (today's worst is 77 uV at fast). A full-size dummy would null the row but
move the reference by the whole of today's figure the other way under a high-impedance meter.

**Change** (scratch copy /work/scratchD/a3 of the tree at 42cfa3d, spice/ketref_tmux.spice, inside
ketref_tmux before each buffer's drivers; shown for H, M and L the same with their own nodes):

    * load swap: while its sense path is off, OUTH feeds a dummy sink of ~5/8 of the tester's current; the sink
    * stops as the sense path closes, so a reference read changes the buffer's output current by ~3/8 of the
    * tester's, not all of it (its ~1/gm_eff: doc/notes/refread-dist.md). Switched at its gate, between IBT
    * and VSS: a series switch on the reference would leak from it at fast when off.
    XDKH OUTH gdh VSS VSS sg13_lv_nmos w=0.5u l=32u ng=1 m=1   ; 54 nA typ, 51 nA fast (op of the mirror alone): ~5/8 of the tester's 80 nA at 0.8 V
    XGDH IBT gdh sshh_on sshh_onb VDD VSS ketref_tmux_tg wn=0.5u wp=1u ngn=1 ngp=1
    XGOH gdh sshh_onb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
    XDKM OUTM gdm VSS VSS sg13_lv_nmos w=0.5u l=45u ng=1 m=1   ; 39 nA typ, 37 nA fast: ~5/8 of the tester's 60 nA at 0.6 V
    XGDM IBT gdm sshm_on sshm_onb VDD VSS ketref_tmux_tg wn=0.5u wp=1u ngn=1 ngp=1
    XGOM gdm sshm_onb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
    XDKL OUTL gdl VSS VSS sg13_lv_nmos w=0.5u l=72u ng=1 m=1   ; ~26 nA typ, ~24 nA fast: ~5/8 of the tester's 40 nA at 0.4 V
    XGDL IBT gdl sshl_on sshl_onb VDD VSS ketref_tmux_tg wn=0.5u wp=1u ngn=1 ngp=1
    XGOL gdl sshl_onb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

Each sink mirrors the mux's IBT diode (5u/2u at 5 uA, gate ~0.31 V at typ, 0.24 V at fast: weak
inversion). The gate is driven by the sense driver's own shunt signals, which are high exactly while
the sense path is off (normal mode, and the break-before-make gaps), so the controller and the drivers
are unchanged; with EN low ketref_bias pulls IBT to VSS and the sinks stop with everything else.
Lengths: the long devices carry more than their W/L share of the diode's current in weak inversion, so
they were set from an op of the diode and single devices at typ and fast (0.5u wide: l = 20u, 32u, 28u,
45u, 40u, 64u, 80u gave 79/79, 54/51, 59/57, 39/37, 43/40, 29/26, 24/21 nA at typ/fast with the drain at
the reference's voltage). A first cut sized by W/L (l = 20u, 28u, 40u) drew ~1.6 to 1.9 times the
intended current: VRLOW then moved +49 uV in the read at fast (op deck below).

**Commands and figures.**
`cd /work/scratchD/a3 && signoff sim signoff/ketref.toml atest --corner C --samples 0 --out build/hD/a3_atest_C`
(the moves from post.log; refread_err_mv and read_err_mv are the rows' worst of the three buffers):

| corner | VRHIGH | VRMID | VRLOW | refread_dist_uv | refread_err_mv | read_err_mv |
|---|---|---|---|---|---|---|
| typ | -20.00 uV | -16.10 uV | -6.62 uV | 20.00 (was 58.18) | 0.0666 (same) | 0.0705 (same) |
| slow | -13.36 uV | -9.90 uV | -5.00 uV | 13.36 (was 47.37) | 0.0816 (same) | 0.0801 (same) |
| fast | -30.00 uV | -7.93 uV | +34.30 uV | 34.30 (was 77.43) | 0.0512 (same) | 0.0544 (same) |

The op scratch deck (doc/attempts/refread-dist-1.md) gave the same at typ (-19.99, -16.09, -6.62 uV)
and fast (-29.99, -7.93, +34.31 uV). VRLOW at fast is the tightest: its read already raised it by
13.3 uV without the sink (the off H and M branches leak into the on sense path at fast, and that
current flows back into VRLOW, more than the tester's 40 nA takes out); a smaller L sink (3/8) would
leave ~+26 uV at fast and ~-13 uV at typ.

Normal mode (the dummies on), `signoff sim signoff/ketref.toml dc --corner C --samples 0 --out
build/hD/a3_dc_C`, against the same tree without the sinks (/work/scratchD/a3base, `--out
build/hD/dc_C`):

| corner | VRHIGH | VRMID | VRLOW | vdiff_mv | vmid_err_mv | idd_ua |
|---|---|---|---|---|---|---|
| typ | 0.79981 (0.79985) | 0.59973 (0.59977) | 0.40003 (0.40005) | 399.775 (399.796) | -0.1857 (-0.1814) | 250.525 (250.458) |
| slow | 0.79977 (0.799804) | 0.599854 (0.599881) | 0.399965 (0.399981) | 399.805 (399.823) | -0.0142 (-0.0120) | 225.172 (225.098) |
| fast | 0.799837 (0.799885) | 0.59950 (0.599538) | 0.400257 (0.400279) | 399.580 (399.607) | -0.5475 (-0.5435) | 271.417 (271.372) |

So rows 1 and 2 move by -18 to -27 uV and -2 to -4 uV (systematic, against limits of +-10 mV and +-6 mV),
row 7 by +0.07 uA.

Other rows run on the copy with the sinks:
- Row 3, `signoff sim signoff/ketref.toml kick --corner typ --samples 0 --out build/hD/a3_kick_typ`:
  settle_mv 0.01287 (release run at typ: 0.01302), settle150_mv 0.04372; at typ vdd=1.08 0.01224, at
  typ temp=95 settle150 0.1445 (the configuration's `at` rows at that corner).
- The mux's rows, `signoff sim signoff/ketref.toml tmux --corner fast --samples 0 --out
  build/hD/a3_tmux_fast` against /work/scratchD/a3base (`--out build/hD/tmux_fast`): leak_mid 0.9471 nA,
  leak_t06 0.9059 nA, leak_on 14.398 nA, ron_sense 0.635 kOhm, all unchanged; hold_mv 0.4220 (0.4215).
- Row 6, `signoff sim signoff/ketref.toml pm --corner fast --samples 0 --out build/hD/a3_pm_fast`
  against a3base (`--out build/hD/pm_fast`): pm_deg 62.474 to 71.327 (62.474 to 71.346) at fast,
  62.442 to 71.845 (71.866) at fast vdd=1.08, 55.846 to 66.703 (55.850 to 66.745) at fast temp=-40; the
  buffers' DC loop gains 0.03 to 0.08 dB lower.
- Pads parked at a rail, `signoff sim signoff/ketref.toml pads --corner fast --samples 0 --out
  build/hD/a3_pads_fast`: move_uv 0.0016 (a3base 0.0018), ipad_ua 2.5935 (2.5936); at vdd=1.08 0.0014
  (0.0022). Both runs end with signoff calling the two rows "not measured" (it takes a figure that
  small for a wrong unit and asks for `as_printed`): the same on the tree without the sinks.
- Row 3 at fast, `signoff sim signoff/ketref.toml kick --corner fast --samples 0 --out
  build/hD/a3_kick_fast` against a3base (`--out build/hD/kick_fast`): settle_mv 0.017619 (0.017621),
  settle150_mv 0.064098 (0.064095); at fast vdd=1.08 0.018254 (0.018254).
- Row 5 at fast, `signoff sim signoff/ketref.toml psrr --corner fast --samples 0 --out
  build/hD/a3_psrr_fast` against a3base (`--out build/hD/psrr_fast`): 60.809 dB (60.719), at fast
  vdd=1.08 61.419 dB (61.826).
- Not run: kick at slow, psrr at typ and slow, pm at typ and slow, the crossings, rows 1 and 2 with
  mismatch samples, the model bench (it lists ketref_tmux among its cells). The buffers are unchanged,
  so their block rows are not touched; each sink adds a few fF of drain and a high output resistance
  to its buffer's output, which the pm and kick runs above do not see.

**Cost.** Three NMOS sinks of 16 to 36 um2 and six small switches in the mux (schematic, not drawn);
~0.07 uA of supply in normal mode (dc bench); in normal mode VRHIGH sits 34 to 48 uV, VRMID 27 to
40 uV and VRLOW 16 to 22 uV lower than without the sinks (dc bench, slow to fast), which rows 1 and 2
absorb.

The row now leans on the tester being the specified 10 MOhm. With no load on ATEST_S (the op deck of
refread-dist-1.md with RS = 1e12, at fast, on this copy) the read moves VRHIGH by +43.1 uV, VRMID by
+53.4 uV and VRLOW by +69.8 uV: the dummy's stop alone raises each reference by I_dummy x R_out, and
VRLOW would already rise by ~+49 uV in an unloaded read at fast without any sink (inferred, not run:
the op's pure R_out of bufl at fast is 0.89 kOhm, so the +13.3 uV of today's loaded read means ~55 nA
flows into VRLOW from the mux during its read, more than the tester's 40 nA takes out). VRLOW meets
the row without a sink (24.1, 20.9, 13.3 uV at typ, slow, fast), so the sink on VRLOW can go: that
keeps today's figures for VRLOW with the 10 MOhm tester and today's ~+49 uV with an unloaded pad (not
run in that form).
