# tmux: gate current of the VRLOW tap switch leaked into MID

**Failure.** The first cut drew all three tap switches (TAPx to INx) as the same transmission gate,
NMOS 5u/1u and PMOS 10u/1u. In the block's operating-point bench at fast (ff, 1.32 V, 95 C, normal
mode, taps held by sources at 0.8, 0.6 and 0.4 V, outputs 2 mV above), 3.4 nA flowed from the mux into
TAPL (MID), against a budget of 4 nA for all of MID's leakage (50 uV/nA on VRHIGH - VRLOW).

**Cause.** Not the off devices: the T-switches' middle nodes sit at OUTx, so the off gates next to the
tap carry pA. The current was gate tunnelling of the tap switch's own NMOS, which is on with its gate at
VDD and its channel at 0.4 V (Vgs = 0.92 V): the device print showed ige = 3.1 nA for 5 um^2, about
0.6 nA/um^2. All of it leaves through source and drain into INL and the ladder tap. At 0.6 V (T06) the
same gate gave 0.9 nA, at 0.8 V (VOTA) far less, as Vgs falls.

**Fix.** The VRLOW tap's NMOS is 1u/1u (the smallest area at L = 1 um, DR8); the PMOS stays 10u, since
its gate current at Vsg = 0.4 V is pA. Same bench after the fix: 0.95 nA into MID and 0.91 nA into T06
at fast; the tap's Ron at slow rose to 7.0 kOhm at 0.4 V, 3 ns with the buffer's input capacitance,
within the 20 ns allowed.

**Lesson.** An on switch with its gate at a rail leaks its gate current into the node it passes. Count it
in every leakage budget on a high-impedance node, and keep the area of on-state gates small there.
