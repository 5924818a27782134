# dc bench: the headroom print read every device off

**Failure.** The first Vds - Vdsat print (DR4) came from an `op` before the transient and gave about
-0.08 V for every device at every corner.
**Cause.** The dc bench ramps VDD from 0 V, so its DC operating point is the unpowered circuit: Vds = 0
and Vdsat at its weak-inversion floor of a few kT/q.
**Fix.** The print reads the devices' operating values at the end of the transient, with the circuit
powered and settled (bufh pair 0.165 V at slow, for one).
