#!/usr/bin/env python3
"""make datasheet: doc/datasheet.md and its curves from a named signoff run: python3 tools/datasheet.py --run build/signoff/ketref"""

import argparse
import csv
import datetime
import fnmatch
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_classab  # noqa: E402
import plot_kick  # noqa: E402
import plot_loops  # noqa: E402
import plot_mc  # noqa: E402
import plot_noise  # noqa: E402
import plot_psrr  # noqa: E402

CONFIG = "signoff/ketref.toml"
OUT = Path("build/datasheet")
CORNERS = ["typ", "slow", "fast"]
CORNER_TEXT = {"typ": "tt, 1.20 V, 27 C", "slow": "ss, 1.08 V, -40 C, wcs passives",
               "fast": "ff, 1.32 V, 95 C, bcs passives"}

BRIEF = """\
ketref is a differential reference generator with a production test port, for the 10-bit SAR of the
housekeeping monitor ADC on an optical-transceiver chip. From a 0.4 V bandgap voltage it makes
VRHIGH = 0.8 V, VRMID = 0.6 V and VRLOW = 0.4 V, and holds its main figure, VRHIGH - VRLOW, at 400 mV
within 10 mV (mean +-3 sigma) without trim. It is built on IHP SG13G2 sg13_lv devices (sg13_hv pad
clamps) for a supply of 1.08 to 1.32 V and -40 to 95 C. Each reference has its own class-AB follower
decoupled by 20 pF on chip, so that the SAR DAC's kick (4 pF flipped between the references every
250 ns) settles within 0.2 mV in 250 ns. A production test port (ATEST_F, ATEST_S) forces each
buffer's input and reads its output, under a small SystemVerilog controller (ketref_ctrl).

```
 VBG --10k--+--[Cf 10p]                     ladder (rppd, 4 x 12.5k,       ketref_tmux        buffers + Cdec 20p
            |        +-------+  VOTA ----+   each bridged by Cu 40p)
            +--(+)---|  OTA  |-----------+------------------------[tap H]--+-- INH -> bufh (N-in, folded) -> VRHIGH (Cdec + rppd)
              (-)    |folded |           Ru                                 |
               |     |cascode|           +- T06 ------------------[tap M]--+-- INM -> bufm (N-in, WI)     -> VRMID
               |     +-------+           Ru                                 |
               +------------------ MID --+------------------------[tap L]--+-- INL -> bufl (P-in)         -> VRLOW
                                         Ru                                 |   guarded T-switches to INx and OUTx
 IBIAS (5 uA) -> ketref_bias             +- T02                             +-- ATEST_F / ATEST_S pads
   -> 5 uA into each block's diode       Ru                                     (series rppd, sg13_hv clamps)
                                         BOT (own lead to the VSS pin)
 RST_N, TEN, TCK, TDI -> ketref_ctrl (rtl/ketref_ctrl.sv) -> TAP_EN, FRC_EN, SNS_EN [2:0] -> ketref_tmux
 EN -> ketref_pd: power-down (bias off, VOTA and the references to VSS); wake-up aids in ketref_ota
```
"""

PINS = """\
ketref (`spice/ketref.spice`, subcircuit `ketref`), ports in order:

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | the one supply (row 7: at most 400 uA at typ) |
| VSS | supply | 0 V | ground; the ladder's foot BOT meets it at this pin only |
| VBG | analog in | 0.4 V | the bandgap voltage, through its own 10 kOhm; Cf = 10 pF to VSS inside |
| IBIAS | current in | 5 uA into the pin, ~0.55 V at typ (design) | the bias current, into an NMOS diode to VSS |
| VRHIGH | analog out | 0.8 V | reference to the SAR DAC, 20 pF on chip (with a series rppd of ~0.35 kOhm) |
| VRMID | analog out | 0.6 V | reference to the SAR DAC, 20 pF on chip |
| VRLOW | analog out | 0.4 V | reference to the SAR DAC, 20 pF on chip |
| ATEST_F | analog in, test | 0.4 to 0.82 V | force pad: the tester's source reaches the selected buffer's input; unbonded in use |
| ATEST_S | analog out, test | 0.4 to 0.8 V | sense pad: the selected buffer's output, or the selected reference, read into 10 MOhm \\|\\| 100 pF |
| EN | digital in | 0 / VDD | high: on; low: power-down (every block's current off, VOTA and the references pulled to VSS) |
| TAP_EN_H, TAP_EN_M, TAP_EN_L | digital in | 0 / VDD | high: the ladder tap drives its buffer's input (normal mode, reference read); from ketref_ctrl |
| FRC_EN_H, FRC_EN_M, FRC_EN_L | digital in | 0 / VDD | high: ATEST_F reaches that buffer's input (offset test); from ketref_ctrl |
| SNS_EN_H, SNS_EN_M, SNS_EN_L | digital in | 0 / VDD | high: that buffer's output reaches ATEST_S (offset test, reference read); from ketref_ctrl |

ketref_ctrl (`rtl/ketref_ctrl.sv`), the test-mode controller, beside it:

| pin | direction | level | use |
|---|---|---|---|
| RST_N | digital in | 0 / VDD | asynchronous reset, low active (the chip's power-on reset): normal mode |
| TEN | digital in | 0 / VDD | high: TDI shifts in; the first TCK edge with TEN low applies the word |
| TCK | digital in | 0 / VDD | test clock, rising edges |
| TDI | digital in | 0 / VDD | the select word, 4 bits, MSB first {R, H, M, L} |
| TAP_EN[2:0] | digital out | 0 / VDD | to TAP_EN_H, _M, _L (bit 2 = H); 111 after reset |
| FRC_EN[2:0] | digital out | 0 / VDD | to FRC_EN_H, _M, _L (bit 2 = H); 000 after reset |
| SNS_EN[2:0] | digital out | 0 / VDD | to SNS_EN_H, _M, _L (bit 2 = H); 000 after reset |
"""

TEST_PORT = """\
After RST_N, ketref is in normal mode: every ladder tap drives its buffer (TAP_EN = 111) and every
test path is open (FRC_EN = SNS_EN = 000). The test port has two uses, chosen by the word's first bit R:
the offset test (R = 0) reads a buffer's offset, the reference read (R = 1) reads a reference itself.

1. Hold TEN high and shift the select word into TDI on TCK's rising edges, MSB first, {R, H, M, L}:
   R, then one bit each for the VRHIGH, VRMID and VRLOW buffers (0100 tests the VRHIGH buffer's offset,
   1100 reads VRHIGH itself; likewise x010 for VRMID and x001 for VRLOW). A word with not exactly one of
   H, M, L set, or fewer than four bits shifted, selects none; if more than four are shifted the last
   four count.
2. Drop TEN. The first TCK edge with TEN low applies the word and changes no output; the next edges
   step break-before-make, one step an edge: (1) every FRC_EN and SNS_EN low, (2) TAP_EN set: the
   chosen tap opened in the offset test, every tap closed in the reference read and for none, (3) the
   chosen enables high: FRC_EN and SNS_EN in the offset test, SNS_EN alone in the reference read. Give
   four TCK cycles with TEN low after each word. Leaving (a word that selects none, or RST_N) runs the
   same steps the other way. Every state in between is safe, so a sequence cut short by TEN or RST_N
   leaves no two paths conducting together. The switch drivers also turn a path off within a gate
   delay and on only after a ~5 ns RC delay.
3. Offset test: force ATEST_F to the chosen buffer's tap voltage + 20 mV (0.82, 0.62 or 0.42 V) from a
   low-impedance source: the buffer's input follows it through two series transmission gates. The
   +20 mV makes a force path that does not conduct show: the bench requires |V(INx) - V(ATEST_F)| <
   0.05 mV. Read ATEST_S with a high-impedance meter (the specification's tester is 10 MOhm || 100 pF)
   after it settles (the bench's hold window is a few us). The read offset is V(ATEST_S) - V(ATEST_F);
   it matches the buffer's own offset V(OUTx) - V(INx) within 0.2 mV (row 4). The error is the sense
   path's resistance (pad rppd and two gates, <= 1.5 kOhm at slow) times the tester's current
   (0.8 V / 10 MOhm = 80 nA: 0.12 mV), plus what the off branches and the clamps leak into the on
   path (<= 30 nA at fast).
4. Reference read: the tap stays closed, so the buffer keeps following its ladder tap and its output
   is the reference itself; ATEST_S carries it through the same sense path, with the same error
   (rows "Reference read: ..." in the results). The tester's current comes out of the reference: it
   moves the reference by that current times the follower's DC output resistance (about 1/gm_eff,
   ~1 kOhm), which the row "Reference read: the reference's move" shows. ATEST_F is not connected in
   the read. To trim, a tester reads VRHIGH and VRLOW in turn (words 1100 and 1001) and takes the
   difference.

While a buffer is in the offset test, its reference carries the forced voltage plus its offset, so the
SAR must not convert. The SAR must not convert during a reference read either, because the tester's
capacitance on ATEST_S loads the read reference through the sense path, so that reference misses row 3
after a DAC kick. In normal mode ATEST_F and ATEST_S may be left unbonded or held anywhere from VSS to
VDD by a tester channel (about 100 Ohm): the off sense and force paths' middle nodes are held by small
followers of their own reference, so the pad's leakage is not drawn from the reference (DR18; the row
"Pads held at a rail" in the results).

### Power-down

EN low turns every block's current off: IBIAS is held at VSS by an NMOS switch (the chip's bias
current sinks there), each bias diode's gate is pulled to its off rail, VOTA and the three references
are pulled to VSS, and the OTA's second-stage gate is held at VDD (DR16). When EN rises, the OTA's
bias filters are boosted until each nears its own settled current (each compared with a copy of its
diode), the OTA's second-stage gate is let go once the sink bias and the mirror's gate have arrived,
and a slew aid keeps the mirror fed until the OTA's input nears VBG (DR21): no timer, each aid ended by
the state it waits for. Each reference comes back to within 0.2 mV of its settled value, a few mV over
at most, after a long power-down and after a short pulse of EN low alike. The rows "Power-down: ..."
in the results give the supply current with EN low, the wake-up time and the overshoot at each
corner; the section "The modes in the sign-off run" below gives what the pd bench printed at every corner that the run ran it, the supply
current with EN low at fast included (the plan bounds it at typ alone).
"""

DESIGN = """\
The figures in this section are design values: hand estimates and the block benches' results when
each block was sized, which set the sizes in its netlist. What the circuit does now is in the results
above, each with its run.

### The whole circuit (spice/ketref.spice)

The OTA makes VOTA = 0.8 V from VBG as a non-inverting gain-of-2 stage: its feedback is the ladder's
midpoint MID, so VOTA = 2 VBG and the ladder's taps give 0.8 V (VOTA itself), 0.6 V (T06) and 0.4 V
(MID). Each tap reaches its buffer through a tap switch of the test mux, and each buffer follows it
onto its reference pin. VRHIGH - VRLOW = MID - V(BOT) = VBG (Ru1 + Ru2)/(Ru3 + Ru4), so the
difference rests on the ratio of two pairs of ladder units, the OTA's and the two buffers' offsets,
and nothing else: no absolute resistance or current enters it.

Each follower's loop (OUT to INN) and the OTA's (MID to INN) closes in the top through a 0 V source,
so the pm bench breaks any loop at its inverting input without a copy of the wiring (DR7); in the
layout each is a strap outside the drawn core. Cdec = 20 pF cap_cmim (four 57.7 um squares, ~5 pF
each) on each reference compensates its buffer and takes the first share of the DAC's kick
(1.6 pC / 24 pF = 67 mV on VRHIGH or VRLOW). VRHIGH's Cdec has a series rppd of about 0.35 kOhm: its
zero near 20 MHz gives bufh back the phase margin that extraction and the cold fast corner took
(49 deg at ff, 1.32 V, -40 C without it); the DAC's 4 pF still lands on VRHIGH itself. Cf = 10 pF at
VBG with the bandgap's 10 kOhm puts a 1.6 MHz pole on the bandgap's noise and holds the OTA's input
against its own kick-back. Each ladder unit is bridged by Cu = 40 pF, so beta = 1/2 stays flat in
frequency and the buffers' kick-back charge on MID and T06 decays with Ru Cu = 500 ns (DR2: ~10 uV on
VOTA at 250 ns for 5 fC a kick). The nets between blocks carry explicit wire-estimate capacitors
(0.1 fF/um on Metal2 to Metal4, lengths from the floorplan: 5 to 30 fF); the drawn cells' own wiring
is in their extraction.

The plan's supply budget at typ was bias 15, OTA 30, ladder 16 and 3 x 80 uA for the buffers: 301 uA
against row 7's 400 uA; the measured figure is row 7 in the results, each block's own current is in
its block bench (doc/crossings.md).

### Bias (spice/ketref_bias.spice)

One bench current in, four 5 uA references out. IBIAS feeds an NMOS diode (3u/12u); NMOS mirror
outputs sink 5 uA out of the OTA's and bufl's PMOS diodes (IOTA, IBL, 0.45 to 0.7 V below VDD), and a
PMOS master diode fed by a fourth NMOS output sources 5 uA into bufh's and bufm's NMOS diodes (IBH,
IBM, 0.35 to 0.55 V above VSS). No cascodes: the long devices (NMOS W/L = 1/4 at W L = 36 um2, PMOS
W/L = 2 at 128 um2) keep each output within -2.2 to +2.7 % of 5 uA over its port's whole range at
typ, slow and fast, and sigma(dI/I) at 0.5 to 0.6 % per output. The NMOS W/L puts the diode at
Vgs ~0.55 V at typ, in the middle of the IOTA/IBL range, with Vdsat below the lowest port voltage at
slow; the PMOS master's drain then rests near the NMOS diode's Vgs, so MN3 sees the diode's Vds. Its
own current is the 5 uA master branch (plan 15 uA).

### OTA (spice/ketref_ota.spice)

Two stages, PMOS input (its common mode is 0.4 V), folded-cascode first stage, PMOS second stage,
compensated through the cascode. The PMOS pair (W L = 512 um2 each, weak inversion: sigma(Vt)
~0.1 mV and low 1/f noise) on a 10 uA tail folds into NMOS sinks (nine 8u/8u units each, 1:9 from a
1.15 uA diode: 10.6 uA at typ, the pair's 5 uA and 5.6 uA into each cascode branch; W/L = 1 keeps
their gm below the pair's, so their noise and offset referred to the input stay small) whose drains
F1/F2 the NMOS cascodes hold at ~0.3 V: no NMOS works below 0.2 V of Vds at ff, 95 C, where a stacked
NMOS cascode mirror left saturation (design note "OTA: the NMOS cascode mirror leaves saturation at
fast"). The cascode gate comes from a diode of the cascodes' density at 0.65 uA standing on a
415 kOhm rppd, so F1/F2 sit a fixed I x R above VSS at every corner; a 5 pF gate capacitor filters
that bias's noise. The cascodes lift the signal to a plain PMOS mirror (L = 10 um for the first
stage's output resistance; a PMOS cascode there can't stay saturated with ~0.35 V of Vsg at
ff, 95 C). The second stage, six 5u/1u PMOS units at the ladder's 16 uA, sits near the mirror's
current density, so its input rests at the mirror's gate and the systematic offset stays small.

Cc = 7.5 pF runs from OUT into F2, the cascode's source, not onto the second stage's gate: O1 then
carries no capacitor to OUT, follows VDD, and the PMOS second stage rejects the supply (design note
"OTA: supply rejection of the PMOS second stage"). The pair's own n-well is tied to its source so its
gate-to-well capacitance does not couple VDD into INP (design note "OTA: supply rejection lost
through the input pair's well"). The compensation's pole pair sits near
sqrt(gm_c gm7 / (C_O1 C_L)): the cascode branches' 5.6 uA (gm_c) and a short second stage (little
gate capacitance on O1) keep it well above the unity gain; at 5 uA with a 4 um second stage it sat
at 3.8 MHz with 8.5 dB of gain margin and VOTA rang for 250 ns after every DAC kick (design note
"OTA: VOTA rings after a DAC kick"). The OTA's own current is IB, its two bias diodes and twice the
sinks' current (the tail only splits the sinks' current between the pair and the cascode branches):
5 + 1.15 + 0.65 + 2 x 10.6 = 28 uA at typ, under the plan's 30 (design note "OTA: its own current over
the plan's 30 uA"). Its open-loop gain at fast_low stays under the plan's 70 dB (signoff/pending,
three recorded attempts); rows 1 and 2 hold regardless: at 69 dB the gain error on MID, and so on
VRHIGH - VRLOW, is VBG/(1 + A beta) ~0.3 mV of row 1's 10 mV.

### Ladder (spice/ketref_ladder.spice)

Four equal rppd units Ru = 12.5 kOhm (50 kOhm, 16 uA at 0.8 V), TOP - T06 - MID - T02 - BOT. Each
unit is four series bars of 5 um x 60 um (3.13 kOhm each at typ), so that the layout can
interdigitate the sixteen bars. The kit's rppd mismatch is 1.5 % / sqrt(W L / um2) per bar: 4 x
300 um2 per unit gives sigma(Ru)/Ru = 0.043 % and sigma of a unit ratio 0.061 % (plan 0.1 %). Ru was
halved from the first plan's 25 kOhm because the ladder's noise counts twice in VRHIGH - VRLOW; the
bars' thermal noise is set by Ru, their 1/f noise by area. BOT, the foot, carries the ladder's 16 uA
alone on its own lead to the core's VSS pin, because VRHIGH - VRLOW moves one for one with any drop
on it (240 uA of buffer current through a shared 5 Ohm rail would be 1.2 mV; DR15).

### The three buffers (spice/ketref_bufh.spice, ketref_bufm.spice, ketref_bufl.spice)

Each is a single-stage class-AB follower (ports VDD VSS INP INN OUT IB), load-compensated by its
Cdec. The DAC's kick must recover without slewing, so each output device gives gm and swings well
past its quiescent current. The common core, first drawn in bufl: the input pair sits on a fixed
tail (no current-swinging tail, so the gate charge it pulls from the ladder tap per kick stays under
5 fC: DR2) and its drains D1/D2 on loads with local common-mode feedback (LCMFB): the loads' gates sit
at the midpoint CM of two rppd halves between D1 and D2, so the loads set the common mode like diodes
while a differential signal sees R/2 per side. The gain gm1 R/4 (~2.5 to 3) at D1/D2 and their large
swing drive the two output devices: D1 drives one output device directly, D2 drives a unit device
whose current a 1:3 mirror returns as the other output device. Both give gm:
gm_eff = gm1 R/4 (gm_out1 + 3 gm6). The specification's floor for the buffer's unity-gain frequency
with Cdec + 4 pF is ln(1/S)/(2 pi beta Ts) = 4.9 MHz (S = 2^-11, Ts = 250 ns); the plan's target was
7.5 MHz at typ, and the mirror poles sit above ~25 MHz for the phase margin. DC loop gain is at least
56 dB at every corner (DR3) through cascoded output branches where the headroom allows.

The kit's NMOS threshold depends strongly on L (0.5 um against 4 um moves 7x over the corners), so
every NMOS ratio is built from one unit length: the LCMFB loads are series stacks of 1 um devices (a
6 um composite with the 1 um threshold) and the output units are 1 um devices of the same threshold;
the quiescent current then tracks within ~10 % over the corners (design note "Buffers: NMOS current
ratios across lengths").

- **VRLOW buffer (bufl)**: PMOS input (0.4 V in), 48u/0.5u a side on a 20 uA tail whose Vsd is
  0.19 V at slow. The pair's bodies are on VDD, not the tail: the gate-to-well charge then does not
  follow the tail, which cut the kick-back by ~25 % (design note "ketref_bufl: gate charge per kick
  against offset sigma"). 24 um2 a side: sigma(Vos) 0.64 mV. NMOS LCMFB loads of 6 x 24u/1u, R/2 =
  31 kOhm; D1 drives the sink M8 (3 units, 14 uA quiescent), D2 drives M6 whose current the PMOS mirror
  M7:M5 returns as the source. Both output branches are cascoded (NMOS 0.15 + 0.25 V at 0.4 V out;
  PMOS 0.6 V at 1.08 V), which sets the loop gain above 60 dB.
- **VRMID buffer (bufm)**: bufl mirrored P for N: NMOS input pair (60u/1u, weak inversion) so that
  its tail keeps >= 100 mV at slow, cold and 1.08 V with 0.6 V in (the tail node sits at 0.27 V
  there); PMOS LCMFB loads of 4 x 40u/1u; D1 drives the source M5, D2 drives M6 whose current an NMOS
  mirror M7:M8 returns as the sink (16 um2 mirror devices: their mismatch stays under 0.3 mV at the
  input; design note "ketref_bufm: offset sigma and systematic offset of the sink mirror"). Both
  output branches are cascoded; the NMOS cascode's gate comes from a replica stack of M7 and M8C, so
  the sink sees the mirror diode's Vds over the corners.
- **VRHIGH buffer (bufh)**: NMOS input at 0.8 V, folded (DR4): with PMOS diode loads at 1.08 V the
  pair's drains would keep 0 to 40 mV of Vds at slow. The pair's drains A1/A2 sit on PMOS current
  sources near VDD, and PMOS common-gate devices fold the signal down into the same NMOS LCMFB loads
  and output stage as bufl. At 1.08 V the drains have only ~0.45 V between the pair's source and VDD
  for two Vdsat, so A1/A2 are held at VDD - 5 uA x 52 kOhm (an rppd drop), not by a diode's
  overdrive, which moved 0.3 V over the corners (design note "bufh: the pair in triode at fast,
  1.08 V"); the NMOS cascodes' sources are likewise held at 5 uA x 52 kOhm. The output PMOS has only
  0.28 V at 1.08 V, so it is not cascoded: a long, wide device (8u/2u units) for gain in weak
  inversion. R/2 = 48 kOhm trades DC loop gain (>= 56 dB at 1.08 V, 95 C) against phase margin at ff,
  -40 C. 60 um2 pair devices: sigma(Vos) 0.71 mV.

What is not met: each buffer's peak source and sink current with OUT held and 100 mV of input error
stays under the plan's 200 uA (results above; design note "Buffers: peak output current below 200 uA
(open)"); row 3 is met at every corner and crossing regardless, as linear settling of the kick's
67 mV asks about 75 uA.

### Test mux (spice/ketref_tmux.spice)

Normal mode: each tap reaches its buffer's input through a transmission gate, and every test path is
off. Offset test for buffer x: ATEST_F forces INx through two series gates (the force path, FRC_EN_x)
and OUTx is read on ATEST_S through two series gates (the sense path, SNS_EN_x); reference read: the
sense path alone, with the tap closed. The middle node of every off T-switch is held by a small
follower of its own buffer's output OUTx (one a buffer, for both of its middle nodes, through a shunt
gate), in every mode, never at VSS (DR1): an off gate then sees Vds ~0 or a gate drive of -0.4 V or
less, and leaks next to nothing into the ladder taps or the on path. The follower, not the reference,
carries what the pad-side gate leaks when a tester channel holds a pad at a rail in normal mode (up to
~1 uA at fast with ATEST_S at VSS): held at OUTx itself, that current moved VRMID by 0.89 mV through
the buffer's ~1 kOhm of DC output resistance (DR18; design note "tmux: a test pad parked at a rail
pulled the references through the off middle nodes' holds"). The followers are two-stage Miller
amplifiers in unity gain, NMOS input for VRHIGH and VRMID, PMOS input for VRLOW, 2.5 to 3.5 uA each from
the bias block's IBT (off with EN low). What reaches the taps is mostly the tunnelling gate current of the on tap gates' NMOS: the
VRLOW tap's NMOS is 1u x 1u, because at ff, 95 C an on NMOS with its channel at 0.4 V tunnels
~0.6 nA/um2 onto MID, where the OTA turns it into 25 uV/nA on VRHIGH - VRLOW (DR19) (design note "tmux: gate
current of the VRLOW tap switch leaked into MID"). Every switch passing 0.4 to 0.8 V is a
transmission gate with L = 1 um (DR8: long-channel thresholds), sized at slow for the 0.6 to 0.7 V
levels where short-channel devices barely conduct; the PMOS is drawn twice as wide as the NMOS.
Force-side gates carry no DC current and are small (leakage, kick coupling); the width goes into the
sense gates (40u/80u: two of them and the pad rppd are ~1.1 kOhm at slow, under 1.5 kOhm) and the
tap gates (Ron x C(INx) ~1.3 ns). Each control input (TAP_EN_x, FRC_EN_x, SNS_EN_x) drives its
switches through a driver of its own that turns a path off within a gate delay and on only after a
~5 ns RC delay (25 kOhm rppd, 0.3 pF), so no two paths conduct together, RST_N included. The pads: sg13_hv grounded-gate NMOS and gate-to-VDD PMOS
clamps (off, leaking far below the 30 nA budget at fast), then an 8u x 9u rppd (~300 Ohm) that limits
ESD current into the lv switches behind it, which are the second protection stage. Static current: the
followers' and their bias diode's, about 13 uA at typ.

### Controller (rtl/ketref_ctrl.sv)

A 4-bit shift register {R, H, M, L}, a one-hot decode and a break-before-make sequencer, synthesisable
SystemVerilog clocked by TCK with RST_N as its asynchronous reset; its protocol is the test port's
above. Its outputs come straight from flops, so no decode glitch reaches the switch drivers.
`make logic` (tb/run_logic.sh) runs two Icarus benches and prints the sum of their failed checks: the
self-checking bench (tb/ketref_ctrl_tb.sv), which checks break-before-make on every TCK edge and output
change, garbled and long words, a word switched straight to another and RST_N in every state, and,
around the real-number model, that a voltage forced on ATEST_F reads back on ATEST_S through the
selected buffer within its offset and the sense path's drop, that the reference read gives the
selected reference on ATEST_S, and that normal mode restores the references; and the reset test (tb/ketref_ctrl_reset_tb.sv), which first shows that its detector sees
the outputs unknown before any reset, then fails on any X or Z on an output after RST_N, checked on
every output change and on a 1 ns grid with RST_N asserted and released at every step of the
sequence. In the atest bench the controller itself drives the mux through ngspice's d_cosim.

### The drawn core (layout/ketref_core.py)

The three buffers and the ladder are drawn from the kit's parameterised cells by short KLayout
scripts (one a leaf, and the shared primitives of layout/draw.py: a placed PCell, a rectangle, a via
stack, a port label, tie rows and rings, and a record of every wire by net that refuses two nets
touching on one layer): placed devices and straight straps, no router. Each buffer is one NWell row
of PMOS in an ntap ring under the VDD rail, one row of NMOS and the LCMFB rppd chain in a ptap ring
over the VSS rail, and between them a channel of Metal3 tracks, one per net, which every terminal
reaches on a straight Metal2 strap; ports on Metal3 at the left edge. Input pairs are common centroid
(A B B A, each side two halves), current mirrors interdigitated (5 5 7 5), LCMFB load segments paired
1 2 2 1 so each level's pair shares a centroid, the R1/R2 bars on one centroid, dummies closing every
group. In bufh the fold sources sit over the input pair and the fold devices over the R1/R2 chain, so
the high-impedance nets D1 and D2 stay short (they once ran the cell's width and took the phase
margin to 45 deg: design note "Buffer layout: ketref_bufh's D1 and D2 ran the width of the cell").
The ladder is sixteen 5u x 60u rppd bars in one direction, interdigitated in common centroid
A B C D D C B A A B C D D C B A with a dummy bar at each end, inside a ptap ring; each unit's bars are
joined by straight Metal2 straps whose lengths sum alike for (A + B) and (C + D), through 3 x 2 via
arrays, so that contacts and vias stay far below the 0.1 % ratio budget.

The core places bufh and bufl side by side, bufl mirrored so that the matched pair of VRHIGH - VRLOW
is symmetric about the line between them, bufm under bufh and the ladder under bufl with its ports on
the core's bottom edge. The leaves share only the supplies (VSS on Metal4, VDD on Metal5, 8 um
straps). The ladder's foot BOT leaves on its own Metal3 lead beside the core's VSS pin; the script
prints its resistance and its drop at 16 uA (the caption of the core's picture quotes it). Two of the
kit's rules that its KLayout deck does not flag as worded, LU.b (every N+ area outside a well within
20 um of a substrate tie) and the wide-metal spacing of Metal1 to Metal5 and TopMetal2, are measured
on the core's GDS by the project's layout/rules.py (`make rules`: 0 and 0), in the words of the kit's
rule table (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2) and measured as the kit's deck
measures them: LU.b grows the pSD ties in PWell by 0.5 um forty times with octagonal corners and flags
every N+ Activ area in PWell that touches none; M1.e/f, Mn.e/f and TM2.bR keep the lines wider than
the rule's width and check the space to them over the rule's parallel run. As the deck codes the
wide-metal rules, every wide line is shielded by its own copy and nothing is ever flagged (KLayout
0.30; design note "rules.py: the wide-metal spacing, measured as the kit's deck codes it, flags
nothing"), so rules.py keeps the layer's own space check where one edge runs along a wide line for at
least the run. It prints one figure a line and exits 2, printing none, when it can't judge (no file,
no such cell, no layer the rule needs). Cdec, Cu and Cf are not drawn yet.
"""

MODEL = """\
rtl/ketref_model.sv is a real-number SystemVerilog model of ketref for the chip's simulations (Icarus
13, `iverilog -g2012`), with ketref's pins: VDD, VSS, VBG, IBIAS, VRHIGH, VRMID, VRLOW, ATEST_F and
ATEST_S as reals, EN, TAP_EN_*, FRC_EN_* and SNS_EN_* as logic. It steps its equations every DT = 0.1 ns:

- OTA and ladder: VOTA = A0 (VBG + Vos_OTA - beta VOTA), the taps at the ladder's measured ratios
  (beta = MID/VOTA, K06 = T06/VOTA). VOTA also moves under the current that bufh's input returns
  through its tap switch, through VOTA's impedance (the OTA's loop and the Cu chain, four poles fitted
  from 0.3 to 300 MHz): VOTA rings after a kick on VRHIGH as the transistors' does.
- Each follower k: its input error e = V(IN) + Vos_k - V(OUT). The current it asks for is the buffer's
  output current against input error, measured with OUT held (I(e), a table on a 12.5 mV grid from
  -100 to +100 mV), plus a fast path X(e) - lowpass_PX(X(e)) where the transconductance at large error
  rises above its DC value (bufh); that current reaches OUT through two poles, the pair's load PA at
  the input error and the output mirror's node PB at the current it carries (a mirror whose current
  falls turns off slowly). Both poles, X and PX are fitted per input error to the transconductance
  with OUT held (benches/model/gm.sp). OUT drives Cdec (VRHIGH's behind its series rppd): dV/dt = i/C.
- Each input node: its capacitance, the pair's coupling from OUT (the kick-back) and the tap switch
  that drains it.
- The test mux as resistances: tap switch (behind the tap's source resistance), force path (pad rppd
  and T-switch), sense path (T-switch and pad rppd) into the tester's 10 MOhm || 100 pF, so ATEST_S
  carries the sense path's drop; a tap and a test path on together settle at their resistive divider.
  An unknown (X or Z) switch control makes the outputs NaN.
- The reference read: with a tap closed and its sense path on, ATEST_S is the reference through the
  sense path into the tester's R || C, and the reference itself sags by the tester's current over the
  follower's output resistance, the inverse of its dI/de at rest.
- Power-down: with EN low VOTA and the references sit at VSS and the supply current is IDD_PD; when EN
  rises, VOTA and so every reference come back as 1 - exp(-t / tau) of their settled values, with tau
  = T_WAKE / ln(0.8 V / 0.2 mV), so that each is within 0.2 mV of its value after T_WAKE. IDD_PD and
  T_WAKE are the pd bench's idd_off_ua and wake_us at the same corner; the model has no overshoot.
- Supply current: each block's quiescent current, scaled with IBIAS, plus the ladder's; the test mux's is
  its block bench's in normal mode at the IBT that ketref_bias gives it (its followers, their bias diode
  and the load swap's sinks, about 13 uA at typ).
- The DAC load enters through the task share(k, c_dac, v_dac, r_sw, t_on), which steps the DAC's
  capacitance, the switch and OUT's network (Cdec and its resistor) exactly over t_on while the
  follower drives; a DAC model calls it once a step while its switch is closed.

The model bench (`make model`, the command bench `model`) runs at each corner: it runs the block
benches of bias, OTA, ladder, the three buffers and the mux through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the same extracted leaves as every row), each buffer's at the bias current that
ketref_bias gives it at that corner (benches/model/bias.sp: 4.94 to 5.16 uA, and bufl's settling moves
by ~7 ns at fast between 5.00 and 5.16 uA; design note "Model: the followers' tables taken at 5 uA while the chip's bias gives them more"),
the mux's at the IBT it gives (design note "Model: the supply current left out the test mux"), the pd bench for the
power-down figures, a passives deck (Cdec, Cu, Cf, the DAC's
capacitance and its switches, the rppd, read from the netlist at the corner: DR10), the buffers'
transconductance with OUT held at each input error (gm.sp) and VOTA's impedance (zota.sp); it derives
every parameter from them (never gm_eff at the kick's size: DR12; the model's GBW with Cdec + 4 pF must
be within 10% of the block bench's, or no figure), then runs the kick bench's DAC sequence (12 kicks,
L -> H -> M -> L -> M -> H -> L twice, 250 ns slots) on the transistors in ngspice and on the model in
Icarus, and measures both with the same Python (tools/measure.py settling_times): for each kick the
kicked reference's time to settle within 0.2 mV of its idle value; settle_err_pct is the worst
|t_model - t_transistors| / t_transistors. It also prints each reference's error against nominal and
the supply current, the model's beside the transistors'. The row "Settling time of the real-number
model" above holds its figures. The model's typ defaults, the ones a chip's simulation at typ runs on,
are the bench's typ run (written by tools/model_defaults.py); at typ the bench compares each default
with its own run, T_WAKE and IDD_PD with the pd bench's wake_us and idd_off_ua, and the row
"Real-number model: its shipped defaults against the model bench's typ run" holds the worst parameter
or table entry within 1%. Not modelled: the coupling of bufm's and bufl's kick-back into T06 and MID,
and the OTA's slow response to VBG.
"""

FLOW = """\
ketref_ctrl is laid out by the kit's stock ORFS flow on ihp-sg13g2 (`make flow`, which runs
flow/run.sh; the command bench `flow` runs the same script): flow/config.mk gives a 140 um die with a
100 um core (the power ring wants 100 um, 20 um inside the die), CORNERS = slow fast (the flow repairs
setup at the slow library and hold at the fast one, with a hold margin of 0.3 ns), fill cells without
decap cells (which break the kit's rule M1.b), and a clock-tree cluster of 8 (the library's fanout
limit). flow/ketref_ctrl.sdc sets TCK at the tester's 100 ns with 0.5 ns of uncertainty, the tester's
input timing (TEN, TDI and RST_N move while TCK is low), the switch drivers' load on the outputs, and a
5% derate (early 0.95, late 1.05). After the flow, OpenSTA times the routed design with its extracted
RC, one library at a time (slow: 1.08 V, 125 C; fast: 1.32 V, -40 C), and the kit's KLayout DRC
(run_drc.py with its antenna table) checks the routed GDS; flow/figures.py reads the two timing
reports and the DRC report and prints setup_slack_ns, hold_slack_ns (the worse of the two libraries)
and drc_violations, or fails with no figure when a report or a section of it is missing. The
chip-level density rules are left out of that DRC: on a 140 um die alone they fail, and the chip's fill
inside its seal ring meets them (signoff/pending, flow-drc-density). The figures are the rows "Worst
setup slack", "Worst hold slack" and "DRC violations" of the results above.
"""

BENCHES = """\
Every figure comes from a plain ngspice deck run through `signoff sim` (which loads the kit's models
for the corner) and is measured by tools/post.py, which reads what the deck wrote and prints
`name = number`; a waveform it can't measure (tools/waveform.py refuses a missing, short, garbled or
non-rising file) prints no figure, so the run fails.

| bench | what it runs | figures |
|---|---|---|
| dc | the whole circuit in normal mode, DAC idle, powered up by a 1 us ramp; averages over the last 2 us and refuses a reference that moves more than 50 uV peak-to-peak there (DR9) | rows 1, 2, 7 |
| kick | a 4 pF cap_cmim, pre-charged on VRLOW through 3 us of idle, switched by sg13_lv transmission gates (sized at slow for 0.6 V) onto VRHIGH, VRMID and VRLOW back to back at 4 MHz with 2 ns non-overlap, through every transition twice (12 kicks); every reference measured after every kick against its idle value, in the last 10 ns before 250 ns (150 ns); a kick that delivers under 90 % of its step fails the run (DR6) | row 3, the 150 ns stretch, V(VOTA) |
| atest | the whole circuit in test mode, each buffer in the offset test and in the reference read, then none (words 0100, 1100, 0010, 1010, 0001, 1001, 0000), TAP_EN, FRC_EN and SNS_EN driven by the controller itself (rtl/ketref_ctrl.sv in Icarus through ngspice's d_cosim, one input vector RST_N, TEN, TCK, TDI and one output vector); tester as in the test port's use | row 4, the reference read's error and its move of the reference |
| pd | the whole circuit with EN low, then rising, falling and rising again, the OTA's second-stage gate started at VSS and at VDD in turn; supply current from the transient | power-down current, wake-up time, overshoot |
| pads | the whole circuit in normal mode, each pad held at VSS and at VDD through 100 Ohm in turn between windows with both unbonded; transient | the references' worst move, the pad's current |
| psrr | .ac of VDD, VRHIGH - VRLOW from 1 Hz to 100 kHz; ideal VBG and IBIAS | row 5 |
| pm | each loop broken at its INN by the 0 V source that closes it: the three followers with Cdec alone, the OTA in its ladder loop; exactly one unity crossing per loop | row 6, DC loop gains |
| noise | .noise of v(VRHIGH, VRLOW), 10 Hz to 1 MHz (no KLU), with a ladder of its own that shows the rppd bars make their thermal noise | noise stretch |
| headroom | Vds - Vdsat of the plan's tight devices (schematic) | printed only |
| blocks/* | one deck a block: bias (output currents over each port's range), OTA (A0, offset, PM, supply rejection in its ladder loop), ladder (unit ratio, noise), each buffer (GBW with Cdec + 4 pF, PM with Cdec, loop gain, quiescent current, supply rejection, output current against input error with OUT held, gate charge per kick), test mux (leakage, on-resistances), core (the drawn core alone) | the project's own rows |

The buffer block benches share one fixture: the follower closed OUT to INN through the ac break, with
its Cdec as the top has it; the DAC's 4 pF twice, once with its bottom plate opened for the runs with
Cdec alone, once pre-charged and switched onto OUT by ideal switches for the kick (so no switch charge
enters the gate charge); and a second copy, with its own supply and bias, whose OUT is held while its
input sweeps -+100 mV for the class-AB output current against input error. The mux bench holds the
taps and outputs by ideal sources, forces ATEST_F at the tap + 20 mV and holds ATEST_S at OUTx and
then 10 mV below it (the current at OUTx is the leakage into the on path; the step gives the sense
path's resistance). The ladder bench compares its noise density at 10 kHz (above the rppd's 1/f
corner, below the Cu pole) with the thermal noise of 25 kOhm || 25 kOhm.

Every .ac and .noise bench first checks its operating point (references within 20 mV, supply
current plausible) or prints no figure (DR9). `make crossings` (tools/crossings.py) runs every block
bench and the dc, kick, pm, psrr, headroom, pd, pads and atest benches at the ten crossings into
doc/crossings.md;
`make mc` (tools/mc.py) runs 200 mismatch samples of the dc bench at slow, fast and fast_low into
doc/mc.md.
"""


MODE_BENCHES = [
    ("pd", "Power-down (bench pd: EN low, then rising, falling for 1 us and rising, falling for a pulse of "
           "0.2 us and rising; O1 started at each rail; the supply current with EN low in total and block by block)",
     ["idd_off_ua", "idd_off_pd_ua", "idd_off_bias_ua", "idd_off_ota_ua", "idd_off_core_ua", "idd_off_tmux_ua",
      "wake_us", "overshoot_mv", "wake_pulse_us", "overshoot_pulse_mv"]),
    ("atest", "Test port (bench atest: each buffer in the offset test and in the reference read; H / M / L)",
     ["read_err_mv", "refread_err_mv", "refread_dist_uv"]),
    ("pads", "Pads held at VSS or VDD through 100 Ohm in normal mode (bench pads)", ["move_uv", "ipad_ua"]),
]
RUN_CORNERS = [("typ", "typ"), ("slow", "slow"), ("fast", "fast"), ("fast_vdd_1.08", "fast_low")]


def mode_tables(run):
    """What the modes' benches printed in the run, at every corner folder it ran them in (post.log)."""
    out = []
    for bench, title, names in MODE_BENCHES:
        cols = [(d, label) for d, label in RUN_CORNERS if (run / "spec" / bench / d / "post.log").is_file()]
        if not cols:
            raise SystemExit(f"{run}/spec/{bench}: the run holds no post.log of the bench {bench}")
        vals = {}
        for d, _ in cols:
            for ln in (run / "spec" / bench / d / "post.log").read_text().splitlines():
                m = re.fullmatch(r"(\w+) = ([-+0-9.eE]+)", ln.strip())
                if m and m.group(1) in names:
                    vals.setdefault((m.group(1), d), []).append(float(m.group(2)))
        out += [f"**{title}.**", "", "| figure | " + " | ".join(label for _, label in cols) + " |",
                "|---" * (len(cols) + 1) + "|"]
        for name in names:
            cells = []
            for d, _ in cols:
                v = vals.get((name, d))
                if not v:
                    raise SystemExit(f"{run}/spec/{bench}/{d}/post.log: no {name}")
                cells.append(" / ".join(num(x) for x in v))
            out.append(f"| {name} | " + " | ".join(cells) + " |")
        out.append("")
        if bench == "pd" and ("idd_off_ua", "fast") in vals:
            # the largest leak with EN low at fast, block by block (the worst of the two O1 starts)
            parts = {n[len("idd_off_"):-len("_ua")]: max(vals[(n, "fast")]) for n in names
                     if n.startswith("idd_off_") and n != "idd_off_ua"}
            top = max(parts, key=parts.get)
            out += [f"With EN low at fast the largest leak is {top}'s, {num(parts[top])} uA of "
                    f"{num(max(vals[('idd_off_ua', 'fast')]))} uA (design note \"Power-down: where the current with "
                    "EN low goes at fast\").", ""]
    return "\n".join(out)


def git_commit():
    r = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    if r.returncode or not r.stdout.strip():
        raise SystemExit("git describe failed: the datasheet must name its commit")
    return r.stdout.strip()


def load_config(path):
    """(name -> [[spec]], name -> [[bench]]) of a configuration and everything it includes."""
    data = tomllib.loads(Path(path).read_text())
    specs, benches = {}, {}
    inc = data.get("include", [])
    for p in [inc] if isinstance(inc, str) else inc:
        s, b = load_config(p)
        specs.update(s)
        benches.update(b)
    specs.update({s["name"]: s for s in data.get("spec", [])})
    benches.update({b["name"]: b for b in data.get("bench", [])})
    return specs, benches


def read_table(path):
    """The rows of signoff's spec/table.md as dicts of its columns."""
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.startswith("|")]
    head = [c.strip() for c in lines[0].strip("|").split("|")]
    if head != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise SystemExit(f"{path}: unexpected columns {head}")
    rows = []
    for ln in lines[2:]:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != len(head):
            raise SystemExit(f"{path}: unparsed line: {ln}")
        rows.append(dict(zip(head, cells)))
    return rows


def read_values(path):
    """name -> [(corner, at, value, netlist)] from signoff's spec/values.csv."""
    out = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            where = r["where"].split(",")[0].split()
            out.setdefault(r["row"], []).append((where[0], " ".join(where[1:]), float(r["value"]), r["netlist"]))
    return out


def read_pending(path="signoff/pending"):
    """[(key, reason)] of signoff/pending."""
    out = []
    for ln in Path(path).read_text().splitlines():
        if ln.strip() and not ln.startswith("#"):
            key, _, reason = ln.partition(" ")
            out.append((key, reason.strip()))
    return out


def pending_for(name, pending):
    """The pending entries that stand for row `name` of ketref: NAME:spec:ROW keys, or a project key ROW-..."""
    hits = []
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatch("ketref", parts[0]) and parts[1] == "spec" \
                and fnmatch.fnmatch(name, parts[2]):
            hits.append((key, reason))
        elif len(parts) == 1 and key.startswith(name + "-"):
            hits.append((key, reason))
    return hits


def num(v):
    return f"{v:.5g}"


def margin(spec, vals):
    """The least distance of the values inside the row's limits (negative: outside)."""
    m = []
    for v in vals:
        if "min" in spec:
            m.append(v - spec["min"])
        if "max" in spec:
            m.append(spec["max"] - v)
    return min(m) if m else None


def results(run, specs, benches, pending):
    rows = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    by_about = {s.get("about", s["name"]): s for s in specs.values()}
    out = ["| Row | Limit | typ | slow | fast | Unit | Margin | Netlist | Status |", "|---|---|---|---|---|---|---|---|---|"]
    notes = {}
    for r in rows:
        spec = by_about.get(r["Row"])
        if spec is None:
            raise SystemExit(f"row '{r['Row']}' of the run is in no [[spec]] of {CONFIG}")
        vals = values.get(spec["name"], [])
        cols = []
        for c in CORNERS:
            here = [v for corner, _, v, _ in vals if corner == c]
            cols.append("" if not here else num(here[0]) if len(here) == 1 else f"{num(min(here))} .. {num(max(here))}")
        at = sorted({a for _, a, _, _ in vals if a})
        m = margin(spec, [v for _, _, v, _ in vals])
        nets = sorted({n for _, _, _, n in vals})
        bench = benches.get(spec["figure"].split(".")[0], {})
        if "command" in bench and "cell" not in bench:
            net = "none (controller)"
        else:
            net = ", ".join({"configured": "extracted", "layout": "extracted"}.get(n, n) for n in nets)
        name = r["Row"] + (f" ({', '.join(at)})" if at else "")
        out.append(f"| {name} | {r['Limit']} | {' | '.join(cols)} | {r['Unit']} | "
                   f"{'' if m is None else f'{m:+.4g}'} | {net} | {r['Status']} |")
        if not r["Status"].startswith("met"):
            for key in [k for k, _ in pending_for(spec["name"], pending)] or [None]:
                notes.setdefault(key, []).append(f"{r['Row']} ({r['Status']})")
    text = []
    for key, names in notes.items():
        reason = dict(pending).get(key, "no entry in signoff/pending")
        text.append("- " + "; ".join(f"**{n}**" for n in names) + f":\n  > {'`' + key + '` ' if key else ''}{reason}")
    return "\n".join(out), "\n".join(text)


def md_tables(path):
    """{section title: (header, rows)} of a generated markdown report, and its text."""
    text = Path(path).read_text()
    tables, title = {}, None
    for ln in text.splitlines():
        if ln.startswith("## "):
            title = ln[3:].strip()
        elif ln.startswith("|") and title and not ln.startswith("|---"):
            cells = [c.strip() for c in ln.strip().strip("|").split("|")]
            if title not in tables:
                tables[title] = (cells, [])
            else:
                tables[title][1].append(cells)
    return tables, text


def crossings(path="doc/crossings.md"):
    """The whole-circuit figures at the ten crossings from doc/crossings.md, against the rows' limits."""
    tables, text = md_tables(path)
    m = re.search(r"on commit (\S+?)\.", text)
    if not m:
        raise SystemExit(f"{path}: no commit named")
    for need in ("dc", "kick", "pm", "psrr", "pd"):
        if need not in tables:
            raise SystemExit(f"{path}: no table {need}")

    def col(bench, name):
        head, rows = tables[bench]
        i = head.index(name)
        return {r[0]: r[i] for r in rows}

    # (title, bench, column, min, max, unit); pm_deg is printed as least..greatest over the four loops
    cols = [("row 1 nominal", "dc", "vdiff_mv", 390, 410, "mV"), ("row 2 nominal", "dc", "vmid_err_mv", -6, 6, "mV"),
            ("row 3", "kick", "settle_mv", None, 0.2, "mV"), ("150 ns stretch", "kick", "settle150_mv", None, 0.2, "mV"),
            ("row 5", "psrr", "psrr_db", 40, None, "dB"), ("row 6, four loops", "pm", "pm_deg", 50, None, "deg"),
            ("wake-up", "pd", "wake_us", None, 10, "us"), ("wake after 0.2 us low", "pd", "wake_pulse_us", None, 10, "us"),
            ("wake overshoot", "pd", "overshoot_mv", None, 50, "mV"),
            ("overshoot after 0.2 us low", "pd", "overshoot_pulse_mv", None, 50, "mV"),
            ("supply current", "dc", "idd_ua", None, None, "uA")]
    data = [col(b, c) for _, b, c, _, _, _ in cols]
    names = list(data[0])
    out = ["| crossing | " + " | ".join(f"{t} ({u})" for t, _, _, _, _, u in cols) + " |",
           "|---|" + "---|" * len(cols)]
    least = {}
    for x in names:
        cells = []
        for (t, _, _, lo, hi, _), d in zip(cols, data):
            s = d.get(x, "")
            cells.append(s)
            try:
                v = float(s.split("..")[0])
            except ValueError:
                continue
            mg = [v - lo] if lo is not None else []
            mg += [hi - v] if hi is not None else []
            if mg and (t not in least or min(mg) < least[t][0]):
                least[t] = (min(mg), x)
        out.append(f"| {x} | " + " | ".join(cells) + " |")
    summary = ", ".join(f"{t} {mg:+.4g} at {x}" for t, (mg, x) in least.items())
    misses = text.split("## Figures that miss a limit", 1)[1].strip() if "## Figures that miss a limit" in text else \
        "(doc/crossings.md lists none)"
    return m.group(1), "\n".join(out), summary, misses


def mc_table(path="doc/mc.md"):
    text = Path(path).read_text()
    m = re.search(r"on commit (\S+?):", text)
    table = "\n".join(ln for ln in text.splitlines() if ln.startswith("|"))
    cmds = "\n".join(ln.strip() for ln in text.splitlines() if ln.strip().startswith("signoff sim"))
    if not m or not table:
        raise SystemExit(f"{path}: no commit or no table")
    return m.group(1), table, cmds


def sim(bench, samples=0):
    """One signoff sim at typ into build/datasheet/BENCH; returns (run folder, command, its figure line)."""
    out = OUT / bench
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", "typ", "--samples", str(samples), "-j", "2", "--out", str(out)]
    print("+ " + " ".join(cmd), flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True)
    sys.stdout.write(r.stdout)
    line = next((ln for ln in r.stdout.splitlines() if ln.startswith(f"{bench} typ:")), None)
    if r.returncode or line is None:
        sys.stderr.write(r.stderr)
        raise SystemExit(f"{' '.join(cmd)}: failed (exit {r.returncode}) or printed no figure at typ")
    return out / "spec" / bench / "typ", " ".join(cmd), line


def core_picture(png):
    """The core's picture from the layout script, its GDS into build/datasheet/layout; returns command and foot drop."""
    klayout = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
    cmd = ["klayout", "-zz", "-r", "layout/ketref_core.py", "-rd", f"out={OUT / 'layout'}", "-rd", f"png={png}"]
    print("+ " + " ".join(cmd), flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(klayout)))
    sys.stdout.write(r.stdout)
    drop = [ln.strip() for ln in r.stdout.splitlines() if ln.strip().startswith(("typ (", "high ("))]
    if r.returncode or not Path(png).is_file() or len(drop) != 2:
        sys.stderr.write(r.stderr)
        raise SystemExit(f"{' '.join(cmd)}: failed, or printed no foot drop")
    return " ".join(cmd), drop


def changed_inputs(run, report):
    """The run's input files that differ from (or are missing in) this tree."""
    out = []
    for path, digest in report.get("inputs", {}).items():
        p = Path(path)
        if not p.is_file() or hashlib.sha256(p.read_bytes()).hexdigest() != digest:
            out.append(path)
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--run", default="build/signoff/ketref")
    ap.add_argument("--out", default="doc/datasheet.md")
    args = ap.parse_args()
    run = Path(args.run)
    for need in ("spec/table.md", "spec/values.csv", "report.json"):
        if not (run / need).is_file():
            raise SystemExit(f"{run / need}: missing; make datasheet needs a signoff run (RUN=...)")
    commit = git_commit()

    def ran(cmd):
        return f"Run: `{cmd}` on commit {commit}, by make datasheet"

    report = json.loads((run / "report.json").read_text())
    specs, benches = load_config(CONFIG)
    pending = read_pending()
    table, notes = results(run, specs, benches, pending)
    x_commit, x_table, x_summary, x_misses = crossings()
    mc_commit, mc_tab, mc_cmds = mc_table()
    changed = changed_inputs(run, report)
    faults = report["checks"].get("faults", {}).get("items", [])
    when = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime).strftime("%Y-%m-%d %H:%M")

    # the curves: each from its own run at typ, made here
    curves = []
    d, cmd, line = sim("kick")
    plot_kick.main(d / "kick.wav", "doc/datasheet_kick.png")
    curves.append(("doc/datasheet_kick.png", "Kick settling at typ: each reference's deviation from its idle value "
                   "through the burst of 12 DAC kicks, 250 ns apart, with row 3's 0.2 mV band", ran(cmd), line))
    d, cmd, line = sim("psrr")
    worst = plot_psrr.main(d / "psrr.wav", "doc/datasheet_psrr.png")
    curves.append(("doc/datasheet_psrr.png", f"Supply rejection of VRHIGH - VRLOW at typ, 1 Hz to 100 kHz "
                   f"(worst {worst:.1f} dB; row 5 asks 40 dB)", ran(cmd), line))
    d, cmd, line = sim("pm")
    plot_loops.main(d, "doc/datasheet_loops.png")
    curves.append(("doc/datasheet_loops.png", "Loop gain and phase at typ: the OTA in its ladder loop and each "
                   "buffer loaded by its Cdec alone, each broken at its inverting input", ran(cmd), line))
    peaks = plot_classab.main(run / "spec", "doc/datasheet_classab.png")
    least = min((min(pk), b, c) for b, bc in peaks.items() for c, pk in bc.items())
    curves.append(("doc/datasheet_classab.png", "Each buffer's output current against its input error with OUT "
                   "held, at typ, slow and fast, and the plan's 200 uA each way at 100 mV of error (dashed); "
                   f"the least peak is {least[0]:.0f} uA ({least[1]} at {least[2]})",
                   f"From the sign-off run's own block benches ({run}/spec/bufh, bufm, bufl/CORNER/iout.wav), "
                   "drawn by tools/plot_classab.py", ""))
    d, cmd, line = sim("noise")
    total = plot_noise.main(d / "noise_density.wav", "doc/datasheet_noise.png")
    curves.append(("doc/datasheet_noise.png", f"Noise density of VRHIGH - VRLOW at typ and its integral from 10 Hz "
                   f"({total * 1e6:.1f} uVrms to 1 MHz; the stretch row asks 60)", ran(cmd), line))
    dc_dir = run / "spec" / "dc"
    if len(list(dc_dir.glob("typ_sample_*"))) >= 30:
        mc_src = f"From the sign-off run's own samples at typ ({dc_dir}/typ_sample_*/post.log), on the files it read"
        mc_line = ""
    else:
        d, cmd, mc_line = sim("dc", samples=30)
        dc_dir = d.parent
        mc_src = ran(cmd)
    n, mean, sigma = plot_mc.main(dc_dir, "typ", "doc/datasheet_mc.png")
    curves.append(("doc/datasheet_mc.png", f"Mismatch spread of row 1 at typ: {n} fixed-seed samples, mean "
                   f"{mean:.2f} mV, sigma {sigma:.2f} mV, mean +-3 sigma {mean - 3 * sigma:.2f} to "
                   f"{mean + 3 * sigma:.2f} mV (row 1: 390 to 410)", mc_src, mc_line))
    lcmd, drop = core_picture("doc/ketref_core.png")
    curves.append(("doc/ketref_core.png", "The drawn core: bufh top left, bufl top right (mirrored), bufm bottom "
                   "left, the ladder bottom right with its ports on the bottom edge. The ladder foot's lead to "
                   "the VSS pin: " + "; ".join(drop), ran(lcmd), ""))

    cmdline = f"make datasheet RUN={args.run}"
    md = ["# ketref datasheet", "",
          f"Generated by `{cmdline}` (`python3 tools/datasheet.py --run {args.run}`) on commit {commit}, "
          f"{datetime.date.today()}. Do not edit: tools/datasheet.py writes it. The results are the sign-off "
          f"run in `{args.run}` (`signoff run {CONFIG}{' --release' if report.get('release') else ''}`, "
          f"signoff {report.get('version', '?')}, report of {when}, "
          f"verdict {report.get('verdict', '?')}); each curve is from the simulation named in its caption, "
          f"which this command ran on commit {commit}.", ""]
    if changed:
        gds_only = all(c.startswith("build/layout/") and c.endswith(".gds") for c in changed)
        md += [f"The run's inputs differ from this tree in {len(changed)} file(s): "
               + ", ".join(f"`{c}`" for c in changed) + ". Its results are those of the files it read."
               + (" These are the drawn cells' GDS files, which `make datasheet` has written again through "
                  "`make layout` (a GDS file carries the time it was written); the layout scripts are those "
                  "the run's GDS came from if they are not listed here." if gds_only else ""), ""]
    else:
        md += ["Every input file that the run read (report.json's list) is equal to this tree's.", ""]
    md += ["## What ketref is", "", BRIEF, "## Pins", "", PINS,
           "## Results", "",
           "### Sign-off", "",
           "Corners: " + "; ".join(f"{c} ({t})" for c, t in CORNER_TEXT.items()) + ". Rows 1 and 2 are mean +-3 "
           "sigma of 30 fixed-seed mismatch samples at each corner (the two values are mean - 3 sigma and mean + 3 "
           "sigma); a row with several values at a corner shows their range (row 4: the three buffers; row 6: the "
           "OTA and the three buffers). Margin is the least distance inside the limits over every value "
           "(negative: outside). Netlist: bufh, bufm, bufl and the ladder are always simulated extracted from their "
           "drawn cells (capacitance only); signoff says \"schematic\" for a figure whose bench also holds a block that "
           "is not drawn (bias, OTA, test mux), and \"extracted\" where every block the bench holds is drawn. "
           "Rows named \"at fast_low\", \"at fast_cold\" and \"at slow_hot\" are crossings kept as rows, in the "
           "column of the corner they move; rows after the stretch rows are the project's own plan figures from "
           "the block benches. Stretch rows gate nothing.", "",
           table, "",
           "Planted faults that the run must catch: " + (", ".join(f"{i['name']} ({i['status']}: {i['text']})"
                                                          for i in faults) or "none in the report") + ".", "",
           "### Rows not met, and their entries in signoff/pending", "", notes or "Every row is met.", "",
           "### At the crossings", "",
           f"From doc/crossings.md (`make crossings` on commit {x_commit}): nominal, no mismatch, the drawn leaves "
           "extracted. Rows 1 and 2 are judged on mean +-3 sigma; the nominal value shows the systematic part. "
           "The block benches' figures at every crossing are in doc/crossings.md.", "",
           x_table, "",
           f"Least margin over the ten crossings: {x_summary}.", "",
           "Figures of doc/crossings.md that miss a limit (block benches included):", "", x_misses, "",
           "### Mismatch", "",
           f"From doc/mc.md (`make mc` on commit {mc_commit}): 200 fixed-seed samples of the dc bench; a sample "
           "that gave no figure counts as a failure.", "", mc_tab, "", "Commands:", "", "```", mc_cmds, "```", "",
           "### Curves", ""]
    for png, caption, source, line in curves:
        figure = f" It printed: `{line}`." if line else ""
        md += [f"![{Path(png).stem}]({Path(png).name})", "", f"*{caption}. {source}.{figure}*", ""]
    md += ["## Test port and modes", "", TEST_PORT,
           "### The modes in the sign-off run", "",
           f"From the run in `{args.run}`: each bench's post.log at every corner where the run ran it "
           "(fast_low: fast at 1.08 V).", "", mode_tables(run),
           "## Design", "", DESIGN,
           "### Real-number model (rtl/ketref_model.sv)", "", MODEL,
           "### The controller's layout (flow/)", "", FLOW,
           "## Benches and measurements", "", BENCHES,
           "## Open items (signoff/pending, in full)", "", "```",
           Path("signoff/pending").read_text().rstrip(), "```", ""]
    Path(args.out).write_text("\n".join(md))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
