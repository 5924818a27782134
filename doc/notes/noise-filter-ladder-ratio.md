# Noise filter: a capacitor across the ladder's upper half

**Failure.** A 20 to 40 pF capacitor from the filtered VOTA tap to the filtered MID tap (through
2.5 to 5 kOhm each; doc/attempts/noise-stretch-5.md) took the noise row at fast from 76.4 to 53 to
59 uVrms, but the pd bench at slow no longer settled within its 14 us window (VRHIGH moving 0.1 to
1.7 mV in the last 2 us), and with 40 pF the OTA loop's phase margin at fast_cold fell to 49.4 deg.

**Cause.** The OTA holds MID at VBG; VOTA - MID is the voltage across the ladder's upper half, and
any capacitance added across it alone charges only through that half's 25 kOhm (tau ~ Ru_up C_up,
1 to 1.3 us at slow), from the 0.1 to 0.2 V that the fast slew leaves it short. The Cu are equal on
both halves, which is why the ladder itself has no such tail. The same imbalance raises beta above 1/2
near the OTA's unity gain (hence the noise gain and the phase margin both fall). Balancing it with an
equal capacitor to VSS (attempt 6) removes the ratio error but leaves a 2.6 RC mode in the two-node
filter.

**Fix.** Not kept; the tree keeps no filter between the taps and the mux. Any capacitance hung on
VOTA - MID must come with its twin on MID - VSS, and a filter's time constant stays below ~0.5 us
unless its resistors are bypassed through the wake-up.
