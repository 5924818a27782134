# Model settling within 15% of the transistors, attempt 1: one second pole from the phase margin

Tried: each follower as i = I(x), x the input error through one pole p2 = 2 pi GBW tan(PM24), the
curve I scaled to gm = 2 pi GBW (Cdec + 4 pF) / sin(PM24), GBW and PM24 from the buffer block bench
with Cdec + 4 pF; Cdec as one node (VRHIGH's series rppd left out); the DAC's cap_cmim alone (4.00 pF).
Run: `signoff sim signoff/ketref.toml model --corner typ --samples 0 --out build/h1/typ` (the working
tree of 2026-12-25 03:24).
Figure: settle_err_pct = 47.4 at typ (VRHIGH 70 ns against 108 ns, VRMID 83 against 56.5 ns, VRLOW
within 14%). Not kept: see doc/notes/model-pm-pole.md.
