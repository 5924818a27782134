# Noise stretch row (60 uVrms), attempt 1: the OTA's sink diode and M7

The record of this attempt is doc/attempts/ota-recovery-3.md: the sink diode at 2 and at 4 units, M7
at l = 2u and at l = 4u (`signoff sim signoff/ketref.toml noise --corner typ --samples 0`, scratch
copies): 66.6 to 73.4 uVrms at typ against 69.4 for the OTA of that day. Not kept; the source of the
added noise was not found then.
