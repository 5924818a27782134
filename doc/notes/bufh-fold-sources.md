# ketref_bufh: fold current sources in the linear region at slow

**Failure.** The slow-corner operating-point table (ss, 1.08 V, -40 C) showed the PMOS fold sources
(16u/6u) at Vsd 0.16 V against Vdsat 0.33 V: linear region, carrying 16.8 uA instead of the mirrored
~26 uA. The loop-gain figures at typ had looked fine because the sources were starved there too.
**Cause.** Long, narrow sources (strong inversion, Vdsat 0.22 to 0.46 V over the corners) under a
fold-cascode gate bias VBF that left them only ~0.2 V.
**Fix.** Sources 48u/6u (Vdsat 0.18 V at slow), VBF diode 1u/3u (A1/A2 ~VDD-0.3 V): margins at slow
are now sources +145 mV, fold devices +220 mV, pair +160 mV; at fast the pair keeps +42 mV (the
tightest device there). Once saturated, the sources delivered the full ratio, the output current
rose and PM at slow fell to 51 deg with 20 pF; the source ratio was cut to 3x (15 uA each), giving
PM 60.1 / 55.5 / 65.2 deg at typ / slow / fast with 20 pF.

**Later.** The 48u/6u sources and the narrow VBF diode left the pair in triode at ff, 95 C,
1.08 V; both were replaced, see "bufh: the pair in triode at fast, 1.08 V".
