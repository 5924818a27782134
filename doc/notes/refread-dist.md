# Reference read: why the tester's current moves the reference by ~60 uV

**Failure.** The plan asks that a reference read (TAP on, FRC off, SNS on) move the reference by at most
50 uV against normal mode. The atest bench on 42cfa3d (`signoff sim signoff/ketref.toml atest --corner
C --samples 0`, scratch copy, build/hD/base_C) moved VRHIGH by -58.17 uV at typ and -77.03 uV at fast
(-47.37 at slow); VRMID -48.25, -36.99, -45.85 uV; VRLOW -24.09, -20.86, +13.31 uV (typ, slow, fast).

**Cause.** Each buffer is a single-stage follower: its only high-impedance node is its output. With a
transconductance Gm from its input error to its output current (gm_eff, the pair's gm times the current
gain of the fold and the class-AB mirrors) and an output conductance g_o, the loop closed OUT -> INN
gives R_out = 1/(Gm + g_o) ~ 1/gm_eff. The DC loop gain Gm/g_o (63 to 72 dB) sets the follower's
accuracy, not its output resistance: a kilo-ohm class R_out is the price of a single stage, and the
same gm_eff is set by the settling row (GBW = gm_eff / (2 pi (Cdec + 4 pF))) and capped by the phase
margin row. The read draws V/10 MOhm through the sense path: 80 nA from VRHIGH, 60 from VRMID, 40 from
VRLOW, so the reference moves by I x R_out.

| buffer, corner | GBW with Cdec + 4 pF (release run) | 1/gm_eff = 1/(2 pi GBW 24 pF) | R_out, op (ideal sink in normal mode) | I x R_out | read, atest bench |
|---|---|---|---|---|---|
| bufh typ | 8.13 MHz | 0.82 kOhm | 0.71 kOhm | -56 uV | -58.2 uV |
| bufh slow | 9.14 MHz | 0.73 kOhm | (op did not converge) | | -47.4 uV |
| bufh fast | 6.93 MHz | 0.96 kOhm | 0.91 kOhm | -73 uV | -77.0 uV |
| bufm typ | 7.75 MHz | 0.86 kOhm | 0.81 kOhm | -48 uV | -48.3 uV |
| bufm slow | 9.37 MHz | 0.71 kOhm | | | -37.0 uV |
| bufm fast | 6.71 MHz | 0.99 kOhm | 1.02 kOhm | -61 uV | -45.9 uV |
| bufl typ | 9.28 MHz | 0.72 kOhm | 0.67 kOhm | -27 uV | -24.1 uV |
| bufl slow | 10.8 MHz | 0.61 kOhm | | | -20.9 uV |
| bufl fast | 7.69 MHz | 0.86 kOhm | 0.89 kOhm | -36 uV | +13.3 uV |

R_out column: the op scratch deck of doc/attempts/refread-dist-1.md with an ideal 80, 60 or 40 nA sink on
one reference in normal mode (/work/scratchD/rout, r_typ.sp and r_fast.sp, on the tree of 42cfa3d).
Slow is the best corner (gm_eff highest at -40 C) and fast the worst (95 C). The read and I x R_out agree
where the tester's current is all that changes; at fast the read of VRMID and VRLOW also lets the mux's
leakage at 95 C into the reference through the on sense path (~+15 uV on VRMID, ~+49 uV on VRLOW:
~55 nA into VRLOW, against the 14.4 nA that the tmux block bench gives for leakage into the on sense
path with its references on ideal sources; not traced further).

**What can't cure it.** A larger gm_eff costs row 6 (the buffer-peak attempts) and moves the buffer's
offset with its current (attempt 1: more bias in the read moved VRHIGH by -40 uV of offset at fast for
33 uV less of I x R_out). Feeding the tester from anything but the reference adds that source's offset to
the read (helper B's finding for the mux; the hold followers' ~1 mV).

**Fix (proposed, the lead decides).** doc/attempts/refread-dist-2.md: a dummy sink of ~5/8 of the
tester's current on each reference in normal mode, stopped as the sense path closes: 20.0, 13.4 and
34.3 uV worst at typ, slow and fast with the read error and row 4 unchanged.
