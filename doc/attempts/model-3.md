# Model settling within 15% of the transistors, attempt 3: moving mirror poles, kick-back, VOTA's ring

Tried: on top of attempt 2, (a) the mirror poles as tables PA(e), PB(e) on the curve's grid, fitted to
each buffer's Gm from INN with OUT held at each input error (benches/model/gm.sp); (b) the DAC's node
as the kick bench has it (cap and six switch devices, 4.38 pF at typ) on OUT, stepped exactly with
Cdec behind its rppd (share()); (c) each buffer input as a node (INP's own capacitance, the mux's, the
wire estimate) that the pair's coupling of OUT kicks and the tap switch drains; (d) VOTA's impedance
(OTA loop and Cu chain, four poles, benches/model/zota.sp) driven by bufh's tap-switch current.
Runs: `signoff sim signoff/ketref.toml model --corner C --samples 0 --out build/h1/final_C`, C = typ,
slow, fast (working tree of 2026-12-25 04:06); without (d), `--out build/h1/C` (03:47 to 03:54).
Figures: settle_err_pct = 43.98 (typ), 17.49 (slow), 23.59 (fast); without (d) 42.01, 11.45, 25.41.
VRMID within 6.3% and VRLOW within 10.8% at every corner; VRHIGH 4.1 to 44.0% (typ 32 to 44%, the
M -> H kick worst everywhere). The model's VOTA rings as the transistors' (doc/notes/model-vota-ring.md).
Not met: bufh's own large-signal recovery. Its Gm is not two poles beyond 25 mV of input error (fit
20 to 40% rms); with poles held at rest its block bench's overshoot (0.35 mV) comes back but the early
decay is too fast for a 33 mV kick (model 51 ns against 91 ns at typ: the transistors' overshoot of
0.28 mV leaves the band again, the model's of 0.04 mV does not). Next: bufh's transient with OUT
stepped (not held) as the large-signal part, or a three-pole Gm(e).
