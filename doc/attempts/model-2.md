# Model settling within 15% of the transistors, attempt 2: two mirror poles fitted to the loop gain

Tried: Gm(s) = gm / ((1 + s/pa)(1 + s/pb)) fitted to the block bench's loop gain with Cdec + 4 pF over
its load (fu/4 to 4 fu), the curve ahead of the poles, VRHIGH's Cdec behind its series rppd (325 Ohm
at typ, from the model bench's own .op); the DAC still as 4.00 pF.
Run: `signoff sim signoff/ketref.toml model --corner typ --samples 0 --out build/h1/typ` (03:31).
Figure: settle_err_pct = 35.8 at typ (VRMID 3 and 28%, VRLOW 1 and 31%, VRHIGH 14 and 36%). Not
kept: the whole circuit's VRLOW overshoots twice its block bench (doc/notes/model-input-kickback.md),
and VRMID's overshoot depends on the kick's sign (doc/notes/model-mirror-poles-move.md).
