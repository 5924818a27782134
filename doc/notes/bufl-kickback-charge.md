# ketref_bufl: gate charge per kick against offset sigma

**Failure.** The first PMOS pair (40u/1.5u each, wells on the common source TS) put 14 fC on INP
for the 66 mV VRHIGH-to-VRLOW kick (kick bench, typ, INP from 5 kOhm, charge integrated through the
source), against the <= 5 fC of design-review DR2.

**Cause.** With a fixed tail the kick steers the pair, the source node TS moves and the gate-to-
channel and gate-to-well charge of the INP device follows it. The charge scaled with gate area
(0.27 to 0.35 fC/um2), not with the LCMFB resistor (halving R changed it by 1%), so it is Cgs, not
Cgd. At 0.28 fC/um2 the 5 fC cap allows ~18 um2 per device, i.e. sigma(Vos) 0.73 mV from the pair
alone (A_VT 2.2 mV*um) out of the 1.0 mV budget.

**Fix.** Pair wells on VDD instead of TS: the gate-to-well charge no longer follows TS, 0.21 fC/um2.
48u/0.5u (24 um2) gives 4.7 fC at typ, 5.1 fC at slow, 4.3 fC at fast for the 66 mV kick and
sigma = 0.71 mV (30 seeds, typ). Cost: body effect raises Vsg; the tail keeps 0.19 V at slow
(>= 0.1 V). Open: 5.1 fC at slow is 2% over; neutralisation (a small cap from the opposite drain to
the input) or degeneration would buy margin, not tried.
