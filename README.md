# ketref

ketref is a differential reference generator for the 10-bit SAR of a housekeeping monitor ADC, on IHP
SG13G2 (sg13_lv devices, sg13_hv pad clamps). From a 0.4 V bandgap voltage it makes VRHIGH = 0.8 V,
VRMID = 0.6 V and VRLOW = 0.4 V, holding VRHIGH - VRLOW at 400 mV within 10 mV without trim, for a
supply of 1.08 to 1.32 V and -40 to 95 C. Each reference has its own class-AB follower decoupled by
20 pF, so the SAR DAC's kick recovers within 250 ns. A production test port (ATEST_F, ATEST_S) forces
each buffer's input and reads its output, under a small SystemVerilog controller. The three buffers
and the ladder are drawn (the core, `make layout`); the bias, the OTA and the test mux are schematic.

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
 RST_N, TEN, TCK, TDI -> ketref_ctrl (rtl/ketref_ctrl.sv) -> TAP_EN[2:0], TST_EN[2:0] -> ketref_tmux
```

The drawn core (`doc/ketref_core.png`, written by `layout/ketref_core.py -rd png=doc/ketref_core.png`
after `make layout`): bufh top left, bufl top right,
bufm bottom left, the ladder bottom right with its ports on the core's bottom edge.

![the drawn core](doc/ketref_core.png)

## Results

From the CI run of `.ci/run` (`make test`) on a clean clone of commit 54a0e8d, 2026-12-25, with
signoff 1.6c: 17 min 23 s on 8 cores. Its `build/signoff/ketref/spec/table.md` follows. bufh, bufm, bufl
and the ladder are simulated extracted from their drawn cells (Magic, capacitance only); the bias,
the OTA and the test mux are schematic, so signoff says "on the schematic" for every row that runs
the whole circuit; the block rows of the drawn leaves say "met". Rows 1 and 2 are mean +-3 sigma of
30 fixed-seed mismatch samples at each corner; the others are the worst of the three corners (typ:
tt, 1.2 V, 27 C; slow: ss, wcs, 1.08 V, -40 C; fast: ff, bcs, 1.32 V, 95 C), and the rows named "at
fast_low", "at fast_cold" and "at slow_hot" are crossings kept as rows. Rows after the stretch rows
are the project's own, from the block benches.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. VRHIGH minus VRLOW, mean +-3 sigma, untrimmed | at least 390, at most 410 | 396.03 | mV | fast, 3sigma of 30 samples | 396.03 | 403.67 | met on the schematic |
| 2. VRMID minus the mean of VRHIGH and VRLOW, mean +-3 sigma, untrimmed | at least -6, at most 6 | -4.2449 | mV | fast, 3sigma of 30 samples | -4.2449 | 3.1872 | met on the schematic |
| 3. Error of every reference 250 ns after each DAC kick | at most 0.2 | 0.016235 | mV | fast | 0.011331 | 0.016235 | met on the schematic |
| 4. Offset read through ATEST_F and ATEST_S against the buffer's own, each buffer | at most 0.2 | 0.080001 | mV | slow | 0.006947 | 0.080001 | met on the schematic |
| 5. Supply rejection of VRHIGH minus VRLOW, worst from DC to 100 kHz | at least 40 | 59.097 | dB | slow | 59.097 | 64.701 | met on the schematic |
| 6. Phase margin of the OTA, and of each buffer loaded by its decoupling capacitor alone | at least 50 | 60.656 | deg | slow | 60.656 | 76.71 | met on the schematic |
| 7. Supply current at typical | at most 400 | 244.21 | uA | typ | 244.21 | 244.21 | met on the schematic |
| Settling time of the real-number model against the transistors at the same corner | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the controller's bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the controller's layout, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the controller's layout, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| DRC violations of the controller's layout, by the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| Integrated noise of VRHIGH minus VRLOW, 10 Hz to 1 MHz, from .noise | at most 60 | 81.788 | uVrms | fast | 57.367 | 81.788 | missed on the schematic (stretch) |
| Error of every reference 150 ns after each DAC kick | at most 0.2 | 0.077951 | mV | fast | 0.017351 | 0.077951 | met on the schematic (stretch) |
| 1. at fast_low (ff, 1.08 V, 95 C): VRHIGH minus VRLOW, mean +-3 sigma, untrimmed | at least 390, at most 410 | 395.91 | mV | fast vdd=1.08, 3sigma of 30 samples | 395.91 | 403.45 | met on the schematic |
| 2. at fast_low: VRMID minus the mean of VRHIGH and VRLOW, mean +-3 sigma, untrimmed | at least -6, at most 6 | -4.0846 | mV | fast vdd=1.08, 3sigma of 30 samples | -4.0846 | 3.2237 | met on the schematic |
| 3. at fast_low: error of every reference 250 ns after each DAC kick | at most 0.2 | 0.015638 | mV | fast vdd=1.08 | 0.015638 | 0.015638 | met on the schematic |
| 5. at fast_low: supply rejection of VRHIGH minus VRLOW, worst from DC to 100 kHz | at least 40 | 58.264 | dB | fast vdd=1.08 | 58.264 | 58.264 | met on the schematic |
| 6. at fast_low: phase margin of the OTA and of each buffer with its decoupling capacitor alone | at least 50 | 66.48 | deg | fast vdd=1.08 | 66.48 | 74.855 | met on the schematic |
| 6. at fast_cold (ff, 1.32 V, -40 C): phase margin of the OTA and of each buffer | at least 50 | 56.372 | deg | fast temp=-40 | 56.372 | 70.854 | met on the schematic |
| Stretch at slow_hot (ss, 1.08 V, 95 C): error of every reference 150 ns after each DAC kick | at most 0.2 | 0.1451 | mV | slow temp=95 | 0.1451 | 0.1451 | met on the schematic (stretch) |
| VRHIGH buffer: unity gain with Cdec + 4 pF, the specification's settling floor ln(1/S)/(2 pi beta Ts) | at least 4.9 | 6.1746 | MHz | fast | 6.1746 | 8.1611 | met |
| VRMID buffer: unity gain with Cdec + 4 pF, the specification's settling floor | at least 4.9 | 6.7129 | MHz | fast | 6.7129 | 9.3693 | met |
| VRLOW buffer: unity gain with Cdec + 4 pF, the specification's settling floor | at least 4.9 | 7.6882 | MHz | fast | 7.6882 | 10.815 | met |
| VRHIGH buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 62.409 | dB | fast | 62.409 | 64.501 | met |
| VRMID buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 66.239 | dB | fast | 66.239 | 70.399 | met |
| VRLOW buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 63.377 | dB | fast | 63.377 | 72.572 | met |
| VRHIGH buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 60.768 | uA | fast | 60.768 | 116.66 | missed |
| VRHIGH buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 61.079 | uA | fast | 61.079 | 153.19 | missed |
| VRMID buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 72.101 | uA | slow | 72.101 | 83.813 | missed |
| VRMID buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 73.126 | uA | fast | 73.126 | 87.946 | missed |
| VRLOW buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 83.271 | uA | fast | 83.271 | 133.62 | missed |
| VRLOW buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 81.138 | uA | fast | 81.138 | 142.47 | missed |
| VRMID buffer: charge its input draws from the ladder tap after a DAC kick (plan, DR2) | at most 5 | 3.0387 | fC | slow | 2.3512 | 3.0387 | met |
| VRLOW buffer: charge its input draws from the ladder tap after a DAC kick (plan, DR2) | at most 5 | 3.5353 | fC | slow | 2.9285 | 3.5353 | met |
| VRHIGH buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 63.236 | dB | fast | 63.236 | 64.583 | met |
| VRMID buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 72.868 | dB | slow | 72.868 | 73.68 | met |
| VRLOW buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 68.544 | dB | fast | 68.544 | 74.083 | met |
| OTA: open-loop gain in its ladder loop (plan) | at least 70 | 68.939 | dB | fast | 68.939 | 73.305 | missed on the schematic |
| OTA: systematic offset, V(MID) - V(VBG) without mismatch (plan) | at least -0.3, at most 0.3 | -0.019457 | mV | typ | -0.019457 | -0.017489 | met on the schematic |
| OTA: phase margin in its ladder loop (plan) | at least 60 | 66.986 | deg | fast | 66.986 | 67.57 | met on the schematic |
| OTA: its own supply current at typical (plan budget) | at most 30 | 35.009 | uA | typ | 35.009 | 35.009 | missed on the schematic |
| Ladder: sigma of the unit-pair ratio (A + B)/(C + D) (plan) | at most 0.1 | 0.049105 | % | typ, sigma of 30 samples | 0.049105 | 0.049105 | met |
| Test mux: leakage into MID in normal mode (plan; 50 uV/nA on row 1) | at most 4 | 0.9471 | nA | fast | 0.0030749 | 0.9471 | met on the schematic |
| Test mux: leakage into T06 in normal mode (plan; 12.5 uV/nA on row 2) | at most 8 | 0.9059 | nA | fast | 0.0064214 | 0.9059 | met on the schematic |
| Test mux: leakage into the on sense path, off branches and clamps (plan; row 4) | at most 30 | 14.39 | nA | fast | 0.21066 | 14.39 | met on the schematic |
| Test mux: sense path resistance, pad rppd and T-switch (plan; row 4) | at most 1.5 | 1.0325 | kOhm | slow | 0.63518 | 1.0325 | met on the schematic |
| Bias: supply current of its own master branch at typical (plan budget 15 uA) | at most 15 | 5.0381 | uA | typ | 5.0381 | 5.0381 | met on the schematic |

The same run: each drawn cell's own configuration ends SIGNOFF PASS (DRC clean by the kit's deck, LVS
matched, extracted, its block row met: phase margin of bufh 75.3, bufm 62.9, bufl 63.7 deg worst;
ladder ratio sigma 0.049 %); `signoff/ketref_core.toml` ends SIGNOFF OPEN (DRC, LVS of 108 devices and
19 ports, extraction and the planted layout fault passed; core_vdiff 399.75 to 399.86 mV; its two
rule rows stand in `signoff/pending` as a tool limit, and `make rules` gives 0 and 0 in their place);
`signoff/ketref.toml` ends SIGNOFF OPEN with 3 of 3 planted faults caught, so 4 of 4 with the core's.
What is open: the model, the controller's flow and the datasheet (not built yet), and the plan
figures and stretch rows in `signoff/pending`, each with its figure and reason. All ten crossings are
in `doc/crossings.md` and 200 mismatch samples in `doc/mc.md`. The ladder foot's lead to the VSS pin
(`make layout`): 0.598 Ohm, 9.6 uV at 16 uA with the kit's typical resistances (15.1 uV high-end),
under DR15's 20 uV.

The kick at typ (`make typ`, which wrote `doc/kick_typ.png`):

![kick bench at typ](doc/kick_typ.png)

## Set up and run

    make typ     # the main job: dc and kick benches of the whole circuit at typ, and the kick plot
    make test    # the tests: pytest, the layout rule check, then every sign-off configuration

The project needs `signoff` (on PATH; `signoff help`), which loads the kit's models for each corner
and judges every row of the specification. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that all that failed is on the pending list (`signoff/pending`,
which `make test` prints). It also needs ngspice, KLayout, Magic and netgen with the IHP SG13G2 kit
under `$PDK_ROOT`, Icarus Verilog, and Python 3 with NumPy, pytest, matplotlib and the klayout module
(`.ci/run` installs the Python packages). Further targets:

| target | what it does |
|---|---|
| `make layout` | draws ketref_bufh, ketref_bufm, ketref_bufl, ketref_ladder and ketref_core in KLayout from the kit's PCells into `build/layout/`; prints the ladder foot's drop (DR15) |
| `make drc`, `make lvs`, `make pex` | that check of `signoff run` on each drawn cell and on the core |
| `make rules` | the project's LU.b and wide-metal check of the core (`layout/rules.py`), which the kit's deck does not flag |
| `make corners` | every whole-circuit bench at every corner, nominal |
| `make crossings` | every block bench and the dc, kick, pm, psrr and headroom benches at the ten crossings: `doc/crossings.md` |
| `make mc` | 200 fixed-seed mismatch samples of the dc bench at slow, fast and fast_low: `doc/mc.md` |
| `make logic` | the controller's self-checking bench |

## Files

| where | what |
|---|---|
| `spice/` | one block a file: `ketref_bias`, `ketref_ota`, `ketref_ladder`, `ketref_bufh`, `ketref_bufm`, `ketref_bufl`, `ketref_tmux`; `ketref_core.spice` (the drawn core: the buffers and the ladder) and the top `ketref.spice`, which wires them with Cdec, Cu, Cf and the wire estimates (neither is a listed cell) |
| `layout/` | `ketref_core.py` (the entry and the core), one script a drawn leaf, `draw.py` (the few shared primitives), `rules.py` (LU.b and wide-metal spacing) |
| `rtl/ketref_ctrl.sv` | the test-mode controller: shift register, one-hot decode, break-before-make sequencer |
| `tb/` | the controller's self-checking bench (`run_logic.sh` prints `failures = N`) and the sequence bench that feeds the atest bench |
| `benches/` | plain ngspice decks of the whole circuit: `dc`, `kick`, `atest`, `psrr`, `pm`, `noise`, `headroom`; `blocks/`, one short deck a block (bias, ota, ladder, bufh, bufm, bufl, tmux, core), each printing its plan figures; `atest_ctrl.inc` is generated by `python3 tools/ctrl_pwl.py` from a run of the RTL |
| `tools/` | the measurements in Python (`post.py` after each deck, `measure.py`, `waveform.py`), the kick plot, `crossings.py` and `mc.py` (which write `doc/crossings.md` and `doc/mc.md`) |
| `tests/` | pytest cases of the measurements and of the rule check; `faults/` holds the planted faults that sign-off applies to a copy |
| `signoff/` | `ketref.limits.toml` (locked copy of the specification's limits), `ketref.toml` (the whole circuit: rows, faults), `cells.toml`, `benches.toml`, `blocks.toml` (included lists), `ketref_crossings.toml` (the own-corner crossings), one configuration per drawn cell and `ketref_core.toml`, `corners.toml`, `pending` |
| `doc/` | `design_review.rst` (the review table), `crossings.md`, `mc.md`, `notes/` (design failures, cause and fix), `attempts/` (recorded attempts at a missed figure), the PNGs |
