# ketref_bufm: offset sigma and systematic offset of the sink mirror

**Failure 1.** The first ketref_bufm drew sigma(OUT - INP) = 1.22 mV over 30 mismatch seeds at typ
(limit 0.9 mV), with a 60 um2 NMOS pair that alone gives 0.71 mV.
**Cause.** The NMOS sink mirror M7:M8 was 3u/0.5u units (1.5 um2): ~5% current mismatch of a 19 uA
output branch, divided by gm_eff ~1.1 mS, is ~0.9 mV at the input.
**Fix.** M7/M8 units 8u/2u (16 um2): sigma 0.80 mV (30 seeds, typ). The mirror pole stays near
60 MHz; PM 68.5 deg at typ with 20 pF.

**Failure 2.** Systematic offset -0.82 mV at typ and -1.33 mV at fast (limit 0.5 mV).
**Cause.** M7 had a low-voltage cascode with the same gate bias VBN as the output cascode M8C; with
V(G7) = Vgs(M7) only ~0.29 V, the diode-side cascode sat at 30 to 60 mV of Vds (linear region), so
M7 and M8 saw different Vds (X7 0.27 V against X8 0.36 V).
**Fix.** M7 is a plain diode, and VBN comes from a replica stack of one M7 unit under one M8C unit
at the same current density, so X8 follows V(G7) over the corners: -0.14, -0.04, -0.33 mV at typ,
slow, fast (loop-gain bench, closed-loop copy).
