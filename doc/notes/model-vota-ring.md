# Model: VOTA rings after a kick on VRHIGH (modelled; VRHIGH still 21 to 44% off)

**Failure.** The transistors' VOTA (the kick bench's vota column) moves -0.9 mV within 2 ns of a 67 mV
kick on VRHIGH and rings about 12 MHz for 100 ns (+0.34 mV at 20 ns, -0.23 mV at 60 ns): VRHIGH's input
moves at the size of the 0.2 mV band. The first models held VOTA static.
**Cause.** bufh's pair returns the kick through its tap switch into VOTA, which the OTA's loop and the
ladder's Cu chain make a resonant node: |Z| peaks at 2.3 kOhm near 14 MHz at typ (benches/model/zota.sp).
**Fix.** The model bench fits Z(VOTA) (four poles, 0.2% rms from 0.3 to 300 MHz) and the model drives it
with the current through bufh's tap switch; the model's VOTA now rings as the transistors' (-1.3 mV,
+0.43 mV at 20 ns, -0.26 mV at 60 ns). VRHIGH's settling moved by under 2%: its miss is in bufh itself
(doc/attempts/model-3.md).
