# Wake-up: O1 let go before G1 had arrived

**Failure.** With O1's hold released at EN's rise (the timer gone), the pd bench at slow_bcs took VOTA to
1.05 V for microseconds after a long power-down (241 mV over; at typ 327 mV); with the hold released once
VBN had arrived, still 162 mV over after a long power-down and 152 mV after a pulse of 0.2 us (pd at
slow_bcs, schematic).

**Cause.** The mirror's gate G1 (~24 pF) is the node that a long power-down leaves unheld: no switch holds
it, and with no current in the mirror it rests at VDD (1.05 V at slow_bcs with EN low; 0.7 V after 1 us
low, which is why a short power-down overshot less). On waking the cascodes and sinks draw on O1 and G1
alike, but O1 is far smaller and falls first; with G1 still high M4 cannot pull O1 back and M7 drives
VOTA up. After a pulse, G1 sits 0.12 V above its level, the mirror still nearly off. The tail, which sends
all of its 10 uA into F1 while MID is low, slows G1's fall further.

**Fix.** O1's release waits for G1 too: HG's pull-up passes through XPG, a PMOS whose gate is G1, in
series with the copy of MNB's current, so XSO1 lets O1 go only once VBN has arrived and G1 has come down
to within ~0.1 V of its level (and the slew aid keeps the mirror carrying ~6.5 uA from then until MID
nears VBG). pd at slow_bcs: 1.73 mV over after a long power-down, 1.70 mV after the pulse
(`signoff sim signoff/ketref_crossings.toml pd --corner slow_bcs --samples 0 --schematic`).

**What it ties together.** The release now depends on the slew aid: with the aid cut from its extra
sinks (a copy with XEA1 and XEA2 on VSS), G1 carries only the sinks' excess over the tail (~0.6 uA), never
comes within 0.1 V of its level, XPG never passes, and O1 stays held: the references never rise (pd at
typ, 1.08 V, on that copy: VRMID still moving 1.67 mV in the last 2 us of the wake, no figure). With
the aid, G1 carries ~7 uA while MID is low, more than its 5.6 uA at rest.
