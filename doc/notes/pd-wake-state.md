# Power-down: a wake-up ended by the state it waits for

**Failure.** The first wake-up ended its boost on a timer: a one-shot (260 kOhm x 5.6 pF into a Schmitt
trigger, BST for ~1.4 us) fed VBN and VBC extra current and held O1 at VDD while BST was high. At the
crossing slow_bcs (ss, 1.08 V, -40 C, bcs passives) the pd bench stopped ("timestep too small", node vbg,
5.22 us) and, where it ran through, the references overshot by 175 to 197 mV (design note "Power-down:
the one-shot's snap stopped the dc bench and the kick bench's operating point"); on the parent commit,
`signoff sim signoff/ketref_crossings.toml pd --corner slow_bcs --samples 0 --schematic` ran through
with 178.66 mV. The trigger's snap was a fold in the circuit's DC curve that the benches crossed only
with numerical aids (10 ns steps, `.option cshunt=1e-15` in the dc bench, a nodeset of the one-shot).

**Cause.** A time that knows nothing of the bias it waits for: RT CT is shortest with bcs passives, where
the ss bias is slowest, so O1 was let go before VBN, VBC and the mirror's gate G1 had arrived. And a
threshold on an RC node.

**Fix.** ketref_pd keeps only EN's buffer and the pull-downs; the aids are in ketref_ota, each a
continuous function of a comparison between matched units, zero at rest, and no timer at all:
- VBN's boost: four MNB units in series (1/4 of MNB's current at VBN now) against eight MPN units in
  series (1/8 of the feed); the shortfall, multiplied, feeds VBN (up to 6.9 uA), fading as MNB reaches
  half its current.
- VBC's boost: the same for MNC on RNC (six MNC units in series on SNC, folded up, against 2/3 of 1/8 of
  MPC's feed), up to 1.7 uA into VBC.
- O1's hold, XSO1, is driven by HG, not by EN: HG is held at VSS with EN low and rises only once a copy of
  MNB's current (four units in series) exceeds a reference and G1 has come down to its level (XPG, on G1,
  in series), so O1 is let go on the OTA's own state (design note "Wake-up: O1 let go before G1 had
  arrived").
- The slew aid (DR21): a small pair on MID and VBG whose current beyond 5/8 of its tail drives equal
  extra sinks on F1 and F2 (up to ~6.5 uA each) until MID is within ~20 mV of VBG.
Runs of the pd bench on 857e334 (`signoff sim signoff/ketref.toml pd --corner typ|slow|fast
--samples 0`, fast with its vdd = 1.08 row; `signoff sim signoff/ketref_crossings.toml pd --corner
slow_bcs --samples 0`): wake 5.83 / 6.17 / 5.01 / 4.70 / 5.17 us and overshoot 4.70 / 5.65 / 0.03 /
0.37 / 2.96 mV at typ / slow / fast / fast_low / slow_bcs after a long power-down, and 5.46 / 5.70 /
4.67 / 4.24 / 4.76 us, 3.91 / 4.63 / 0.004 / 0.014 / 1.99 mV after a pulse of 0.2 us (limits 10 us,
50 mV); slower than the timer's 4.3 to 5.7 us: O1 waits for VBN and G1, and VBC's last tens of mV
settle on RNC's own time constant (the waveforms of the slow_bcs runs).
The benches lost their aids: the pd bench takes ngspice's own steps,
the dc bench its 20 ns steps without cshunt, and the normal-mode benches no nodeset.
