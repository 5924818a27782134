# Reference read disturbs the reference by <= 50 uV, attempt 3: load swap at half the tester's current, on VRHIGH and VRMID only (kept)

**Idea.** Attempt 2's load swap, with its share set so that the row holds with the specified tester and
its move stays under 50 uV the other way when ATEST_S is not loaded at all (a meter of far more than
10 MOhm): a dummy sink of half the tester's current leaves half of today's move with the tester and
the other half, reversed, without it. Attempt 2's 5/8 on all three references met the row with the
tester but, with ATEST_S unloaded, moved VRMID +53.4 and VRLOW +69.8 uV at fast (its op deck). VRLOW
gets no sink: its read moves it 13 to 24 uV with the tester, and at fast the off branches' leakage into
the on sense path already pushes it up, so a sink would only add to its unloaded move.

**Change** (spice/ketref_tmux.spice, in the product): XDKH w=0.5u l=44u on OUTH, XDKM w=0.5u l=60u on
OUTM, each mirrored from the mux's IBT diode and switched at its gate by its sense driver's shunt
signals (XGDx, XGOx), as in attempt 2. Lengths from an op of the diode and one device with its drain at
the reference (lead's scratch deck build/scratch/sink.sp through `signoff sim ... --schematic`): l = 44u
gives 41 / 38 / 46 nA at typ / fast / slow at 0.8 V (half of 80 nA), l = 60u gives 31 / 28 / 36 nA at
0.6 V (half of 60 nA).

**Runs** (on the tree of 3a81649 with this change and helper A's power-down edits of that hour):
`signoff sim signoff/ketref.toml atest --corner C --samples 0 --out build/lead/atest_C`:

| corner | refread_dist_uv (worst of H, M, L) | refread_err_mv | read_err_mv (row 4) |
|---|---|---|---|
| typ | 23.0 .. 29.0 | 0.0214 .. 0.0666 | 0.0224 .. 0.0705 |
| slow | 15.2 .. 20.9 | 0.0241 .. 0.0816 | 0.0263 .. 0.0801 |
| fast | 13.3 .. 41.9 | 0.0137 .. 0.0512 | 0.0070 .. 0.0544 |

The same bench with the tester's 10 MOhm replaced by 1 TOhm (ATEST_S unloaded but for its 100 pF;
scratch copy build/scratch/atest_unl.sp, `--out build/lead/unl_C`): the read moves VRHIGH, VRMID, VRLOW
by 27.5, 25.4, 2.6 uV at typ and 31.1, 44.7, 48.9 uV at fast: within 50 uV too.

**Cost.** In normal mode VRHIGH and VRMID each feed their sink (41 and 31 nA at typ): about 30 and 25 uV
lower than without it through their ~0.7 to 1 kOhm, so VRHIGH - VRLOW moves by about -30 uV (row 1's
limit is +-10 mV around 400). The supply current grows by the sinks' 0.07 uA.

**Kept**: the row refread_dist is met at typ, slow and fast.
