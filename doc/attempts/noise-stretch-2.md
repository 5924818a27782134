# Noise stretch row (60 uVrms), attempt 2: a per-device breakdown, then the OTA's current budget

Tried: `noise v(vrhigh, vrlow) vbgs dec 20 10 1meg 1` (per-device summaries) in a copy of the run deck
of `signoff sim signoff/ketref.toml noise --corner typ --samples 0 --schematic`, on the OTA of
doc/notes/ota-current-budget.md (sink diode at 1.15 uA, nine sink units). Integrated 10 Hz to 1 MHz,
total 65.4 uVrms (69.4 with the OTA before that change). The largest contributors, each alone: the
OTA's sink-diode feed MPN 25.4 uV, sink M4 23.2, mirror M4 22.9, pair M1 21.4 and M2 20.1, bufl's
pair 20.0 each, the sink diode MNB 19.9, sink M3 19.5, mirror M3 19.4, bufh's pair 15.5 each, the
bench's 10 kOhm VBG resistor 12.5. MPN and MNB reach the output although their noise is common to both
sinks: above the OTA's dominant pole part of F2's current goes through Cc (compensation through the
cascode) instead of M4C, so the mirror no longer cancels it.
Kept: the current-budget change (for its own reasons; noise 65.4 uVrms at typ, schematic). Not met.
