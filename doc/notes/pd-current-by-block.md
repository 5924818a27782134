# Power-down: where the current with EN low goes at fast

**Failure.** ketref drew 2.5 uA with EN low at fast (ff, 1.32 V, 95 C) against 0.125 uA at typ, and the
pd bench could not say where: ngspice gives no subcircuit pin's current.

**Cause.** Leakage of the off devices at 95 C, spread over the blocks. The pd bench now reads each block's
supply through its own 0 V source in spice/ketref.spice (`signoff sim signoff/ketref.toml pd --corner
fast --samples 0` on 857e334, the parts adding up to the supply's current within 1.4 nA): core 1.28 uA,
test mux 0.68 uA, OTA 0.60 uA, bias 0.044 uA, ketref_pd 0.014 uA, 2.62 uA in all. In the core (a scratch
deck of the same run with a 0 V source on each buffer's supply, EN low, 2 to 3 us): bufh 0.59 uA, bufm
0.55 uA, bufl 0.14 uA, the drawn followers' output devices against their outputs pulled to VSS. In the
OTA (op of the block bench with EN low and IB at VDD): the cascodes M3C and M4C, 0.23 uA each with VBC
held at VSS and G1 and O1 at VDD above them. Before the wake-up's gates were held off with EN low (XSYN,
XSZC, XSPA, XSYA) the OTA drew 1.18 uA there: XBNB fed 0.24 uA into VBN's pull-down and the slew aid's
extra sinks 0.5 uA.

**Fix.** The aids' gates held off with EN low (ketref_ota). The largest leaks, bufh's and bufm's, are in
drawn cells that this step does not change; at typ the whole is 0.153 uA (limit 1 uA): OTA 55 nA, test
mux 58 nA, core 37 nA, bias 2.2 nA, ketref_pd 0.25 nA.
