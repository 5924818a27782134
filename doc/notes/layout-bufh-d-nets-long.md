# Buffer layout: ketref_bufh's D1 and D2 ran the width of the cell, and its phase margin fell to 45 deg

**Failure.** The first ketref_bufh (layout/ketref_bufh.py) drew the NMOS row as ketref_bufl does: the
rppd chains at the left end, then bias, input pair, LCMFB loads and M8:M6 with their cascodes at the
right end, and the fold devices MPF1/MPF2 in the middle of the PMOS row. DRC, LVS and extraction
passed, but `signoff run signoff/ketref_bufh.toml` failed its row bufh_pm: 49.8 deg at typ, 45.3 deg
at slow, 55.0 deg at fast (at least 50), where the schematic gives 61.3 and 58.4 deg (`signoff sim
signoff/ketref.toml bufh --corner typ`, `--corner slow`).

**Cause.** D1 and D2, the high-impedance nodes of the LCMFB loads (R/2 = 48 kOhm), joined the first
bar of R1/R2 at the left edge, the loads in the middle and the gates of M8:M6 at the right edge: two
Metal3 tracks of about 215 um, 72 and 63 fF of wiring in the extraction. The slow run's deck, rerun
in ngspice on copies of the extracted netlist, gave 59.5 deg with no wiring capacitance at all and
57.8 deg with only the wiring of D1 and D2 taken out; taking out the junction areas that the
extraction adds did not raise it (44.4 deg).

**Fix.** The row now runs bias and input pair, then the R1/R2 chain with its D1 and D2 bars at its
right end, M8:M6, the loads with their D1/D2 level first, the cascodes, and the RBF/RBN chain at the
right end; the PMOS fold sources sit over the input pair and the fold devices over the chain's end.
The channel's order puts D1 and D2 (and X8 and X6) beside nets that are short where they run. D1 and
D2 fell to 22 and 17 fF, and `signoff run signoff/ketref_bufh.toml` passed: 58.5 deg at typ, 55.1
deg at slow, 62.2 deg at fast.

**Still open.** The same deck at fast_cold (ff, 1.32 V, -40 C) gives 50.0 deg on the extracted cell
against 53.5 deg on the schematic: the kept row pm_fast_cold sits on its limit once bufh's `layout`
key is in signoff/ketref.toml.
