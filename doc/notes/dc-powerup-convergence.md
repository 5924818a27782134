# dc bench: power-up stalled with the bandgap voltage present before the supply

**Failure.** With the planted fault of the second review's case 3 (a middle node shunted to VSS),
mismatch sample 11 at slow stopped the dc bench's power-up at 0.57 us: "Timestep too small ...
trouble with node vbg". No figure, so the fault's row reported an error instead of a miss.
**Cause.** The bench held VBG at 0.4 V and pushed 5 uA into IBIAS from t = 0 while VDD ramped from
0 V: the OTA's input gate sat above a supply that was not there yet, which no chip does.
**Fix.** The dc bench ramps the bandgap voltage and the bias current with the supply over the same
1 us (benches/dc.sp); the other benches, which start from their operating point, keep them steady
(benches/inputs.inc). The same deck then powers up and gives VOTA = 0.8005 V at the end.
