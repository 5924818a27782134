# Model settling within 15% of the transistors, attempt 5: a fast path for the transconductance's excess

Starting point: attempt 4's model and bench (509959b), settle_err_pct = 20.97 (typ), 6.97 (slow), 17.66
(fast), build/h5/a4_C; VRHIGH 17 to 21% early at typ and fast.
Seen: bufh's Gm with OUT held (benches/model/gm.sp) rises with frequency at |e| >= 37.5 mV, up to 2.6x its
DC value near 20 MHz at typ (0.261 mS at DC, 0.654 mS at 20 MHz for -100 mV); two poles only fall, so the
two-pole fit misses there by 12 to 49% rms. bufm's |Gm| never rises; bufl's rises 6 to 49% at 75 mV and
beyond.
Tried: Gm(e, s) = (dI/de + gx(e) (s/px) / (1 + s/px)) / ((1 + s/pa)(1 + s/pb)) fitted per input error
(tools/model_bench.py fit_gm_excess: pa, pb on the two-pole grid, px from 1 to 40 MHz, gx >= 0 by
least squares, 2.0 to 9.8% rms for bufh), used where the two-pole fit misses by more than 10% and |Gm|
rises above its DC value by more than the new fit's own error, else two poles as before. In the model a
fast path ahead of the poles adds X(e) - lowpass_PX(X(e)), X the integral of gx from rest (two new
tables, X and PX, per follower; CURVE_FILE rows of 16 numbers).
First without the 10% condition (scratch, the a4 runs with only the model redone, /tmp/h6/off_C):
typ 20.75, fast 112.6 (bufl's marginal rises took degenerate pole-zero doublets, 8 mS at 40 MHz);
with only the rise condition: typ 11.05, fast 38.3 (bufl's sink side, VRLOW 88 ns against 63 ns).
Runs (both conditions): `signoff sim signoff/ketref.toml model --corner C --samples 0 --out
build/h6/a5_C`, C = typ, fast, slow.
Figures: settle_err_pct = 11.05 (typ), 14.52 (fast), 12.85 (slow). typ: VRHIGH 10.3 to 11.1% late
(104.7 ns against 94.9 ns for L -> H), VRMID within 3.6%, VRLOW within 8.8%; fast: VRHIGH within
3.8%, VRLOW 12.2 and 14.5% late (H -> L 72.6 against 63.4 ns), VRMID within 3.4%; slow: VRHIGH 9.6 to
12.9% late (87.3 ns against 78.1 ns for L -> H: the model's VRHIGH comes in from below, -2.5 mV at
50 ns against +0.05 mV), VRMID within 5.6%, VRLOW within 7.0%.
Kept: the row is met at all three corners, although slow went from 6.97 to 12.85 (the helper's brief
had said to keep no attempt that makes a corner worse; the lead took it, since the row's limit holds
everywhere). The lead's rerun after the tables went into the model's defaults: `signoff sim
signoff/ketref.toml model --corner typ --samples 0 --out build/lead/model_typ` gave 11.054 at typ.
See doc/notes/model-bufh-fast-path.md.
