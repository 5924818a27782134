# OTA: its own current over the plan's 30 uA

**Failure.** After the mend of the kick ringing (doc/notes/ota-kick-ringing.md) the OTA drew 35.0 uA
of its own at typ (block bench ota) against the plan's 30 uA, and its A0 was 68.9 dB at fast against
70 (doc/attempts/ota-a0-fast-low-1..3.md).
**Cause.** In the folded cascode the OTA's current is IB + the two bias diodes + twice the sinks'
current; the tail only splits the sinks' current between the pair and the cascode branches. The sink
diode and the cascode gate diode took 2.5 uA each, and the sinks 12.5 uA each, leaving 7.5 uA in each
cascode branch, more than the ringing needed once M7 was short.
**Fix.** The sink diode at 1.15 uA (MPN w=9u, one ng) with nine sink units (1:9), the cascode gate
diode at 1.25 uA (MPC w=10u) with MNC at the cascodes' density on 208 kOhm. Operating point at typ:
sinks 10.6 uA, cascode branches 5.6 uA, tail 10 uA. Runs (scratch copy of 0a14c40, `--schematic`, then
the tree): `signoff sim signoff/ketref.toml ota --corner C --samples 0`: iq_ua 27.95 at typ (35.0
before), A0 73.1 / 74.5 / 70.9 dB at typ / slow / fast (71.7 / 73.3 / 68.9), 69.3 at fast_low, 70.0
at slow_hot, 75.5 at fast_cold; PM in its loop 67.1 deg at typ, 64.1 at fast_cold; psrr 54.8 / 54.9 /
55.3 dB at typ / slow / fast, but 50.4 at slow_hot and 53.4 at fast_wcs (50.8 and 53.9 before).
`kick --corner typ|fast|slow` (with their fast_low and slow_hot variants, `--schematic`): vota_err_mv
0.007 to 0.015 and unkicked_mv 0.010 to 0.014, inside DR2's 30 uV; `noise --corner typ
--schematic` 65.4 uVrms (69.4 before). Two tries that missed on the way: the tail cut to 7.5 uA
(30.1 uA, psrr 52.6 to 53.3 dB at the corners), and the tail at 7.5 uA with eight sink units (27.6
uA, A0 68.1 dB at fast, psrr 52.8 dB).

**Second failure, on the way.** The first cut of this fix ran the cascode gate diode at 0.65 uA on 415
kOhm. `signoff sim signoff/ketref.toml dc --corner typ --samples 0` then failed: "not settled: 59.9 uV
peak-to-peak in 1.4e-05..1.6e-05 s" (the dc bench allows 50 uV). VBC, with its 5 pF filter capacitor
XCBC, charged through 0.65 uA at power-up (about 4 us of slew, then (1/gm + R) C = 2.3 us), and
VRHIGH's peak-to-peak halved every 2 us. Cutting XCBC to a quarter settled it but put the noise back at
69.8 uVrms; 1.25 uA on 208 kOhm with XCBC kept settles (dc at typ, slow, fast, `--schematic`: vdiff_mv
399.8, 399.8, 399.6) with 66.1 uVrms at typ, iq_ua 28.4, A0 73.2 / 74.6 / 71.0 dB at typ / slow /
fast, 69.4 at fast_low, psrr 54.8 / 54.6 / 55.5 dB, 53.7 at fast_low. The figures above the line are
those of the 0.65 uA cut; the signoff run and make crossings after this change give the kept ones.
