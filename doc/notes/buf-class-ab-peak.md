# Buffers: peak output current below 200 uA (open)

**Failure.** With OUT held at its reference and INP driven 0.2 V either side (peak-current bench),
the first cut delivers sink/source of 126/125 (bufl), 100/89 (bufm), 115/97 (bufh) uA at typ;
153/140, 101/74, 150/89 uA at slow; 97/100, 88/98, 80/72 uA at fast. The plan asks >= 200 uA each
way at every corner. Linear settling of the 67 mV kick needs ~75 uA and all kicks settle (0.5 uV or
less at 250 ns, <= 35 uV at 150 ns, every corner), so the margin is what is missing, not recovery.
**Cause.** The LCMFB swing at D1/D2 is bounded by (Itail/2)*(R/2) ~0.3 V, and the output devices are
small (sized for quiescent current and the D-node pole); the fixed-gate cascodes capped the current
first (widening them 3x raised bufl from 97 to 153 uA sink at slow).
**Next.** Wider output units with wider loads (same ratio, deeper weak inversion at rest, more
current at full swing) and a larger R with a smaller output quiescent current; both move the D-node
pole down, so PM (bufh is at 55.5 deg at slow with 20 pF) has to be watched.
