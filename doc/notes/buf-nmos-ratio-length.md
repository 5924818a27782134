# Buffers: NMOS current ratios across lengths

**Failure.** First sizing of the LCMFB buffers used long NMOS loads (L = 3 to 6 um, for matching)
and short output devices (L = 0.5 to 1 um) mirrored from them. A single-device bench (one 30u/4u
diode at 10 uA driving 10u/0.5u, 10u/1u and 10u/2u devices) showed the ratio moving by 7.4x
(L = 0.5 um), 3.3x (1 um) and 2x (2 um) over tt 27 C, ss -40 C, ff 95 C, ss 95 C and ff -40 C: the
kit's NMOS threshold depends strongly on L, and differently at each corner. The buffers' quiescent
current, gm_eff and phase margin would have followed it. A shifted-LCMFB variant (a current into the
common-mode tap to lower D1/D2) was worse: the output current then rode on Ish*R against a Vgs,
exponentially in weak inversion (14 uA to 1.3 uA for a 50% change of R).

**Cause.** Ratio-defined NMOS devices of different L.

**Fix.** Every NMOS ratio in ketref_bufl and ketref_bufh is built from L = 1 um units: each load is
six 1 um devices in series (a 6 um composite with the 1 um threshold, 144 um2 for matching) and the
output devices are 1 um units. The same bench with a 4 x (20u/1u) composite against a 10u/1u device
held the ratio within +-7% over the same five corners. PMOS ratios track across L (+-10% from 0.5 to
4 um), so the PMOS side needs no such care. Runs: scratch corner benches; buffer quiescent current
over typ/slow/fast in the handback report.
