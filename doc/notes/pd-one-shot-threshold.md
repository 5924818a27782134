# Power-down: the transient stopped where the boost ended

**Failure.** The pd bench stopped with "Timestep too small ... trouble with node vbg" at the moment BST
fell, at typ, slow or fast depending on the smallest change to the circuit or the run (build/hA/pd3s,
pd4t, pd5s, pd7t). Eight runs of one deck with EN's edge moved in 3.7 ns steps (typ, first transient to
8 us): 4 stopped.
**Cause.** The one-shot's threshold on TD, which RT CT ramps for about a microsecond. With a plain
inverter, the inverter, the NAND and BST's driver crossed their thresholds together for tens of ns, a
chain of gates at high gain. With a Schmitt trigger in its place the chain snaps, but the snap is a fold
of the trigger's DC curve, and with only the devices' own fF on TDB Newton still found no solution there
now and then: all nodes saved up to the stop (build/hA/diag/fpd2/dbg) show TDB leaving 1.30 V with TD at
0.765 V, nothing else moving fast. Not the boost's switches: removing any one of them only moved the
failure. 1e14 Ohm from every node to ground (.option rshunt) passed the eight runs but stopped the
full-length deck again.
**Fix.** A Schmitt trigger (XSP1..3, XSN1..3 in ketref_pd) with a ~30 fF MOS capacitor on its output
(XCTB), so the snap takes a few ns. The Schmitt alone: eight runs at typ all passed, then the full pd
deck at fast stopped in its second transient (1 of 16 runs of the same harness at fast). With XCTB: 16
of 16 at fast, and that full deck passes (build/hA/diag/fpd2/full_ctb). The final pd run then stopped
once more, at fast_low in its second transient, again as TDB left VDD (build/hA/old3/fin_pd_fast_low,
build/hA/diag/fl), and runs of that deck with one device changed passed, so a run-to-run residue stays:
the bench now steps at most 10 ns (not 20), with which both decks that had stopped pass (build/hA/diag/
s10a, s10b) at about the same run time. RT is back to 260 kOhm since
the Schmitt's rising threshold is ~0.61 VDD (BST 1.38 us at typ). The bench resets between its two
transients so that nothing of the first carries over.
