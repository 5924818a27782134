# OTA: noise of the folded first stage

**Failure.** With the folded-cascode OTA the noise bench (10 Hz to 1 MHz, v(VRHIGH, VRLOW)) read
75.8 uVrms at fast and 67.0 at typ, against 62.8 and 52.6 with the old OTA in the same tree (stretch
limit 60 uVrms; the brief: not worse than before).

**Cause.** A per-device .noise breakdown (scratch deck, fast) put the largest share on MPC, the
2.5 uA PMOS unit that feeds the cascode gate diode (38.9 uVrms, plus RNC's 17 uVrms): VBC noise
moves F2, and Cc from F2 to OUT takes it to VOTA on one side only, so the mirror does not cancel
it. Next come the sinks MN3/MN4 (21 uVrms each) and the mirror MP3/MP4 (22.5 each), which the
folded stage adds beside the pair (24 each).

**Fix, partial.** A 5 pF NMOS gate capacitor on VBC (20u/20u): 68.3 uVrms at fast. Sinks and mirror
with four times the area at the same W/L read 71.6 uVrms (their larger capacitance lowered the
loop's damping) and were not kept. Still 5.5 uVrms above the old OTA at fast: open.
