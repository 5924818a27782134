# ketref

ketref is analog IP on IHP SG13G2: a differential reference generator for the 10-bit SAR of a
housekeeping monitor ADC. From a 0.4 V bandgap voltage it makes VRHIGH = 0.8 V, VRMID = 0.6 V and
VRLOW = 0.4 V, holding VRHIGH - VRLOW at 400 mV within 10 mV (mean +-3 sigma) without trim, for a
supply of 1.08 to 1.32 V and -40 to 95 C, on sg13_lv devices (sg13_hv pad clamps). Each reference has
its own class-AB follower decoupled by 20 pF, so the SAR DAC's kick (4 pF flipped between the
references every 250 ns) settles within 0.2 mV in 250 ns. A production test port (ATEST_F, ATEST_S),
under a small SystemVerilog controller (ketref_ctrl), either forces a buffer's input and reads its
output (the offset test) or reads a reference itself (the reference read, for the trim to come); in
normal mode a tester channel may hold either pad anywhere from VSS to VDD without moving a reference.
EN low powers ketref down (well under 1 uA at typ); when EN rises the references are back within
0.2 mV in a few microseconds. A real-number SystemVerilog model (rtl/ketref_model.sv) stands in for
the circuit in the chip's simulations. The datasheet is [doc/datasheet.md](doc/datasheet.md): pins,
results at every corner and crossing, the test port's two uses and power-down, and the design of each
block.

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

The three buffers and the ladder are drawn (the core, `make layout`; bufh top left, bufl top right,
bufm bottom left, the ladder bottom right); the bias, the OTA, the test mux and the power-down
control ketref_pd are schematic. The
controller is laid out by the kit's stock ORFS flow (`make flow`).

![the drawn core](doc/ketref_core.png)

## Results

From `signoff run signoff/ketref.toml` in `.ci/run` on a clean clone of commit ce8209b, 2026-12-25,
signoff 1.6c (its `build/signoff/ketref/spec/table.md` follows; `make datasheet` turned the same run
into [doc/datasheet.md](doc/datasheet.md), with each corner's figure and margin). bufh, bufm, bufl and
the ladder are simulated extracted from their drawn cells (Magic, capacitance only); the bias, the OTA,
the test mux and ketref_pd are schematic, so signoff says "on the schematic" for every row that runs
the whole circuit. Rows 1 and 2 are mean +-3 sigma of 30 fixed-seed mismatch samples at each corner;
the others are the worst of the three corners (typ: tt, 1.2 V, 27 C; slow: ss, wcs, 1.08 V, -40 C;
fast: ff, bcs, 1.32 V, 95 C); the rows named "at fast_low", "at fast_cold" and "at slow_hot" are
crossings kept as rows; the rows after the stretch rows are the project's own, from the block benches
and the modes' benches (pd with its long power-downs and its 0.2 us pulse of EN low, atest's reference
read, pads). The model row is the model bench's settle_err_pct; the controller's rows come from its
bench (logic) and its layout flow (setup, hold, drc).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. VRHIGH minus VRLOW, mean +-3 sigma, untrimmed | at least 390, at most 410 | 395.42 | mV | fast, 3sigma of 30 samples | 395.42 | 404.05 | met on the schematic |
| 2. VRMID minus the mean of VRHIGH and VRLOW, mean +-3 sigma, untrimmed | at least -6, at most 6 | -3.5701 | mV | fast, 3sigma of 30 samples | -3.5701 | 3.2735 | met on the schematic |
| 3. Error of every reference 250 ns after each DAC kick | at most 0.2 | 0.015995 | mV | fast | 0.012925 | 0.015995 | met on the schematic |
| 4. Offset read through ATEST_F and ATEST_S against the buffer's own, each buffer | at most 0.2 | 0.08006 | mV | slow | 0.006943 | 0.08006 | met on the schematic |
| 5. Supply rejection of VRHIGH minus VRLOW, worst from DC to 100 kHz | at least 40 | 58.833 | dB | slow | 58.833 | 62.188 | met on the schematic |
| 6. Phase margin of the OTA, and of each buffer loaded by its decoupling capacitor alone | at least 50 | 60.453 | deg | slow | 60.453 | 73.485 | met on the schematic |
| 7. Supply current at typical | at most 400 | 251.84 | uA | typ | 251.84 | 251.84 | met on the schematic |
| Settling time of the real-number model against the transistors at the same corner | at most 15 | 14.761 | % | slow | 5.8009 | 14.761 | met on the schematic |
| Failed checks of the controller's bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the controller's layout, slow and fast libraries | at least 0 | 36.208 | ns | typ | 36.208 | 36.208 | met |
| Worst hold slack of the controller's layout, slow and fast libraries | at least 0 | 0.3452 | ns | typ | 0.3452 | 0.3452 | met |
| DRC violations of the controller's layout, by the kit's KLayout deck | at most 0 | 0 |  | typ | 0 | 0 | met |
| Integrated noise of VRHIGH minus VRLOW, 10 Hz to 1 MHz, from .noise | at most 60 | 76.161 | uVrms | fast | 53.491 | 76.161 | missed on the schematic (stretch) |
| Error of every reference 150 ns after each DAC kick | at most 0.2 | 0.046993 | mV | fast | 0.036648 | 0.046993 | met on the schematic (stretch) |
| 1. at fast_low (ff, 1.08 V, 95 C): VRHIGH minus VRLOW, mean +-3 sigma, untrimmed | at least 390, at most 410 | 395.28 | mV | fast vdd=1.08, 3sigma of 30 samples | 395.28 | 403.99 | met on the schematic |
| 2. at fast_low: VRMID minus the mean of VRHIGH and VRLOW, mean +-3 sigma, untrimmed | at least -6, at most 6 | -3.4126 | mV | fast vdd=1.08, 3sigma of 30 samples | -3.4126 | 3.2129 | met on the schematic |
| 3. at fast_low: error of every reference 250 ns after each DAC kick | at most 0.2 | 0.016444 | mV | fast vdd=1.08 | 0.016444 | 0.016444 | met on the schematic |
| 5. at fast_low: supply rejection of VRHIGH minus VRLOW, worst from DC to 100 kHz | at least 40 | 61.507 | dB | fast vdd=1.08 | 61.507 | 61.507 | met on the schematic |
| 6. at fast_low: phase margin of the OTA and of each buffer with its decoupling capacitor alone | at least 50 | 61.691 | deg | fast vdd=1.08 | 61.691 | 71.864 | met on the schematic |
| 6. at fast_cold (ff, 1.32 V, -40 C): phase margin of the OTA and of each buffer | at least 50 | 55.845 | deg | fast temp=-40 | 55.845 | 66.711 | met on the schematic |
| Stretch at slow_hot (ss, 1.08 V, 95 C): error of every reference 150 ns after each DAC kick | at most 0.2 | 0.12978 | mV | slow temp=95 | 0.12978 | 0.12978 | met on the schematic (stretch) |
| VRHIGH buffer: unity gain with Cdec + 4 pF, the specification's settling floor ln(1/S)/(2 pi beta Ts) | at least 4.9 | 6.9293 | MHz | fast | 6.9293 | 9.1375 | met |
| VRMID buffer: unity gain with Cdec + 4 pF, the specification's settling floor | at least 4.9 | 6.7129 | MHz | fast | 6.7129 | 9.3693 | met |
| VRLOW buffer: unity gain with Cdec + 4 pF, the specification's settling floor | at least 4.9 | 7.6882 | MHz | fast | 7.6882 | 10.815 | met |
| VRHIGH buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 63.598 | dB | fast | 63.598 | 65.709 | met |
| VRMID buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 66.239 | dB | fast | 66.239 | 70.399 | met |
| VRLOW buffer: DC loop gain as a follower (plan, DR3) | at least 56 | 63.377 | dB | fast | 63.377 | 72.572 | met |
| VRHIGH buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 65.188 | uA | fast | 65.188 | 120.56 | missed |
| VRHIGH buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 65.698 | uA | fast | 65.698 | 166.23 | missed |
| VRMID buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 72.101 | uA | slow | 72.101 | 83.813 | missed |
| VRMID buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 73.126 | uA | fast | 73.126 | 87.946 | missed |
| VRLOW buffer: peak source current, OUT held, input error up to +100 mV (plan) | at least 200 | 83.271 | uA | fast | 83.271 | 133.62 | missed |
| VRLOW buffer: peak sink current, OUT held, input error down to -100 mV (plan) | at least 200 | 81.138 | uA | fast | 81.138 | 142.47 | missed |
| VRMID buffer: charge its input draws from the ladder tap after a DAC kick (plan, DR2) | at most 5 | 3.0387 | fC | slow | 2.3512 | 3.0387 | met |
| VRLOW buffer: charge its input draws from the ladder tap after a DAC kick (plan, DR2) | at most 5 | 3.5353 | fC | slow | 2.9285 | 3.5353 | met |
| VRHIGH buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 64.416 | dB | fast | 64.416 | 65.793 | met |
| VRMID buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 72.868 | dB | slow | 72.868 | 73.68 | met |
| VRLOW buffer: supply rejection as a follower, worst from DC to 100 kHz (plan share) | at least 54 | 68.544 | dB | fast | 68.544 | 74.083 | met |
| OTA: open-loop gain in its ladder loop (plan) | at least 70 | 70.655 | dB | fast | 70.655 | 74.681 | met on the schematic |
| OTA: systematic offset, V(MID) - V(VBG) without mismatch (plan) | at least -0.3, at most 0.3 | -0.10848 | mV | fast | -0.10848 | -0.051168 | met on the schematic |
| OTA: phase margin in its ladder loop (plan) | at least 60 | 61.697 | deg | fast | 61.697 | 63.286 | met on the schematic |
| OTA: its own supply current at typical (plan budget) | at most 30 | 29.691 | uA | typ | 29.691 | 29.691 | met on the schematic |
| Ladder: sigma of the unit-pair ratio (A + B)/(C + D) (plan) | at most 0.1 | 0.049105 | % | typ, sigma of 30 samples | 0.049105 | 0.049105 | met |
| Test mux: leakage into MID in normal mode (plan; 25 uV/nA on row 1: the loop holds MID, DR19) | at most 4 | 0.9471 | nA | fast | 0.0030749 | 0.9471 | met on the schematic |
| Test mux: leakage into T06 in normal mode (plan; 12.5 uV/nA on row 2) | at most 8 | 0.9059 | nA | fast | 0.0064214 | 0.9059 | met on the schematic |
| Test mux: leakage into the on sense path, off branches and clamps (plan; row 4) | at most 30 | 14.398 | nA | fast | 0.21077 | 14.398 | met on the schematic |
| Test mux: sense path resistance, pad rppd and T-switch (plan; row 4) | at most 1.5 | 1.0325 | kOhm | slow | 0.63518 | 1.0325 | met on the schematic |
| Power-down: ketref's own supply current with EN low, from a transient, O1 started at each rail (plan, DR16) | at most 1 | 0.15319 | uA | typ | 0.15319 | 0.15319 | met on the schematic |
| Power-down: from EN rising, every reference within 0.2 mV of its settled value (plan) | at most 10 | 6.1736 | us | slow | 5.0102 | 6.1736 | met on the schematic |
| Power-down: the worst overshoot of any reference after EN rises (plan) | at most 50 | 5.6474 | mV | slow | 0.027916 | 5.6474 | met on the schematic |
| Power-down: after EN low for a pulse of 0.2 us, every reference within 0.2 mV of its settled value (plan, DR21) | at most 10 | 5.7001 | us | slow | 4.6703 | 5.7001 | met on the schematic |
| Power-down: after EN low for a pulse of 0.2 us, the worst overshoot of any reference (plan, DR21) | at most 50 | 4.6329 | mV | slow | 0.0040083 | 4.6329 | met on the schematic |
| Power-down at fast_low: from EN rising, every reference within 0.2 mV of its settled value (plan) | at most 10 | 4.6964 | us | fast vdd=1.08 | 4.6964 | 4.6964 | met on the schematic |
| Power-down at fast_low: the worst overshoot of any reference after EN rises (plan) | at most 50 | 0.37155 | mV | fast vdd=1.08 | 0.37155 | 0.37155 | met on the schematic |
| Reference read through ATEST_S against the reference at its pin, each buffer (plan, Modes) | at most 0.2 | 0.081631 | mV | slow | 0.01365 | 0.081631 | met on the schematic |
| Reference read: the reference's move against normal mode while the tester reads it, each buffer (plan, Modes) | at most 50 | 41.899 | uV | fast | 13.329 | 41.899 | met on the schematic |
| Test mux: every off middle node against its own reference in normal mode, held by its follower (plan, DR18) | at most 5 | 0.58045 | mV | slow | 0.30233 | 0.58045 | met on the schematic |
| Pads held at VSS or VDD through 100 Ohm in normal mode: the worst move of any reference and of VRHIGH - VRLOW (plan, DR18) | at most 50 | 0.021234 | uV | typ | 0.0061728 | 0.021234 | met on the schematic |
| Pads held at a rail, at fast_low: the worst move of any reference and of VRHIGH - VRLOW (plan, DR18) | at most 50 | 0.0024852 | uV | fast vdd=1.08 | 0.0024852 | 0.0024852 | met on the schematic |
| Bias: supply current of its own master branch at typical (plan budget 15 uA) | at most 15 | 5.0381 | uA | typ | 5.0381 | 5.0381 | met on the schematic |

That run's faults caught 6 of its 7 planted faults in signoff/ketref.toml (bufh's bias starved by half, an open sense path, a middle node shunted to VSS beside its follower, a controller whose tap closes before the test path opens, the OTA's O1 left unheld in power-down, O1's release compared with no reference) and missed one: with bufl's bias starved the psrr row went to an error at slow (its operating-point check) rather than to a fail, so the run ended SIGNOFF FAIL. Commit f07d672 aims that fault at the row psrr_fast_low, where a patched copy gives 39.72 dB against 40; no whole run has judged it since. In the same `.ci/run` each drawn cell's own configuration (`signoff run
signoff/ketref_bufh.toml` and the others) ended SIGNOFF PASS: DRC clean by the kit's deck, LVS
matched, extracted, its block row met; `signoff run signoff/ketref_core.toml` ended SIGNOFF OPEN: DRC,
LVS and extraction of the core and its planted layout fault (the ladder's foot strapped to VSS) pass,
and its two rule rows stand in `signoff/pending` as a tool limit, with `make rules` giving 0 and 0 in
their place. `.ci/run` took 63 minutes (3766 s), shared with make crossings and make mc running beside it on 8 cores. All ten crossings are in `doc/crossings.md` and 200
mismatch samples at slow, fast and fast_low in `doc/mc.md`, both on commits whose netlists the run's
commit shares (each names its own).

**The wake-up.** EN rising after a long power-down and after a pulse of 0.2 us of EN low, from the pd
bench (the run above at typ, slow, fast and fast_low; `make crossings` for the other crossings):

| corner | wake (us) | overshoot (mV) | wake after 0.2 us low (us) | its overshoot (mV) |
|---|---|---|---|---|
| typ | 5.83 | 4.7 | 5.46 | 3.91 |
| slow | 6.17 | 5.65 | 5.70 | 4.63 |
| fast | 5.01 | 0.0279 | 4.67 | 0.00401 |
| fast_low | 4.70 | 0.372 | 4.24 | 0.0142 |
| slow_hot (crossings) | 6.6822 | 5.0764 | 6.3753 | 4.6116 |
| fast_cold (crossings) | 5.1147 | 4.3204 | 4.663 | 3.629 |
| sf_low (crossings) | 5.6662 | 5.911 | 5.1366 | 3.8308 |
| fs_low (crossings) | 5.7243 | 5.4415 | 5.279 | 3.7908 |
| slow_bcs (crossings) | 5.1673 | 2.9571 | 4.7566 | 1.9923 |
| fast_wcs (crossings) | 5.6984 | 1.2426 | 4.8251 | 0.61681 |

Power-down current with EN low, block by block (the run's pd bench): at typ 0.153 uA in all (OTA 55 nA,
test mux 58 nA, core 37 nA, bias 2.2 nA, ketref_pd 0.25 nA); at fast 2.62 uA, the largest leak the
core's 1.28 uA (bufh's and bufm's output devices against their outputs held at VSS), then the test mux
0.68 uA and the OTA 0.60 uA (its cascodes).

## Release check

This step made no release run. The run above is not a release run and ended **SIGNOFF FAIL** on the
missed fault (above); its rows ended OPEN, every unmet one on the pending list. With the fault caught the
verdict is at best SIGNOFF OPEN, not PASS: it is not signed off. What stands in its way, each with its
reason (`signoff/pending` holds them all):

- The six rows of the buffers' peak source and sink current (bufh_source, bufh_sink, bufm_source,
  bufm_sink, bufl_source, bufl_sink): 65 to 166 uA against the plan's 200 uA, worst 65.2 uA (bufh,
  fast). They are the plan's figures, not the specification's; row 3, which they serve, is met at
  every corner and crossing. Three recorded attempts (doc/attempts/buf-peak-1..3.md) show the trade in
  the single-stage, load-compensated buffers; the class-AB step that comes next redesigns the stage.
  The rows carry `out_of_reach` with those records, which signoff accepts at a release; they still
  keep the verdict at OPEN.

Since that run, two things changed in how the buffer block benches measure (design note "Buffer block
benches: the gate charge read low"; review row R7). They drive INP through the tap switch's Ron, and they
integrate the gate charge on ngspice's own steps. The drawn bufl's charge per kick then reads 5.17 / 5.45
/ 4.90 fC at typ / slow / fast against row bufl_qgate's 5 fC (the old bench read 3.17 fC). The row stands
in `signoff/pending`.

A row added since that run, model_defaults, holds the model's shipped defaults (the ones a chip's
simulation at typ runs on) to the model bench's typ run within 1%: 0.0047% at typ (`signoff sim
signoff/ketref.toml model --corner typ --samples 0` on the netlists of 92cf7cb; design note "Model: the
shipped defaults predated the wake-up"). At its defaults the model's references are within 0.2 mV
5.85 us after EN rises, the transistors' 5.83 us (T_WAKE is the pd bench's wake_us), and it draws
0.153 uA with EN low (IDD_PD).

The class-AB issue is in progress on two branches, not merged:

- **dr23:** VRHIGH's Cdec split, 10 pF on VRHIGH and 10 pF behind 1.16 kOhm. The dip from a kick from
  VRLOW falls from 4.5 to 1.7 times VRLOW's own kick (kick bench, `signoff sim signoff/ketref.toml kick`
  at typ, slow and fast on ce8209b's waveforms and on d2f9076).
- **cab:** the three class-AB buffers, drawn and SIGNOFF PASS cell by cell. Their peaks reach 200 uA
  everywhere for bufh and bufl; bufm, with its boost limited, reaches 200 uA only at typ and fast
  (source) and at fast_cold (block benches on bdec5b4, doc/attempts/bufm-class-ab-3.md on that branch).

Neither branch has landed, because the real-number model no longer follows the circuit: its row misses
with the split and gives no figure with the class-AB buffers (design note "Model: VRHIGH settles twice
as late in the model once Cdec is split").

Open beside it, outside this configuration's verdict:

- `signoff/ketref_core.toml`: the rows lu_b and wide_metal can't run under signoff (it refuses a
  command bench that reads no netlist: `tool:` in `signoff/pending`); `make rules` measures them on
  the core's GDS in `make test` (0 and 0).
- The noise stretch row: 76.2 uVrms at fast (the run above) against 60, after six recorded
  attempts (doc/attempts/noise-stretch-1..6.md): bufh's and bufl's own pairs take 2082 of the 3600 uV2
  that 60 uVrms allows at fast, and the tap filters that remove enough of the rest hold the wake-up
  past 10 us. A stretch row gates nothing.
- The OTA's A0 at the crossing fast_low, 69.17 dB against the plan's 70 (the row ota_a0 is met at typ,
  slow and fast); three recorded attempts; the wake-up's aids took 0.67 dB of it (their leakage at
  95 C).
- The flow's DRC runs without the kit's chip-level density rules, which a 140 um die alone can't meet
  and the chip's fill does (`flow-drc-density` in `signoff/pending`).
- One crossing that `make crossings` finds and this step leaves for the class-AB step, whose new bufh
  is to mend it: the reference read moves VRHIGH by 54.3 uV at fast_low (the row refread_dist asks 50
  and is met at typ, slow and fast, 41.9 uV worst; `refread-dist-fast-low` in `signoff/pending`).

The kick at typ (`make typ` on commit ce8209b, which wrote `doc/kick_typ.png`):

![kick bench at typ](doc/kick_typ.png)

## Set up and run

    make typ     # the main job: dc and kick benches of the whole circuit at typ, and the kick plot
    make test    # the tests: pytest, the layout rule check, then every sign-off configuration

These two set up and run a fresh machine. The Python packages the project imports (NumPy, pytest,
matplotlib, the klayout module) go into a virtual environment of its own, `build/venv`: a system Python
such as Debian's is externally managed, and `pip install` refuses a system-wide install. Every target
that runs Python makes `build/venv` first where it is missing (`make venv`: `python3 -m venv`, then `pip
install` from PyPI into it), and its recipes run with `build/venv/bin` first on PATH, so every `python3`
they call is the venv's, the posts that signoff runs (`python3 tools/post.py ...`) included; signoff itself
runs on its own Python. `make venv` needs python3's venv module (Debian: `apt-get install python3-venv`);
`VENV=` (empty, e.g. `make pytest VENV=`) runs on the python3 on PATH as it stands, with no virtual
environment. `make layout` runs the layout scripts in KLayout's own Python (`klayout -zz`, `pya`), not in
the venv; `make rules` and pytest use the venv's klayout module. `.ci/run` (the CI: it must pass with an
empty HOME and no standard input) installs Debian's `make` and `python3-venv` where they are missing, makes
the venv, puts its `bin` first on PATH, checks the tools below and runs `make test`; `.ci/run setup` stops
before `make test`.

The project needs `signoff` (on PATH; `signoff help`), which loads the kit's models for each corner
and judges every row of the specification. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that all that failed is on the pending list (`signoff/pending`,
which `make test` prints). It also needs ngspice (with d_cosim), KLayout, Magic and netgen with the
IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (for
`make flow`), and Python 3 (3.11 or later) with its venv module. The make targets:

| target | what it does |
|---|---|
| `make typ` | dc and kick benches of the whole circuit at typ; `doc/kick_typ.png` |
| `make corners` | every whole-circuit bench at typ, slow and fast, nominal |
| `make mc` | 200 fixed-seed mismatch samples of the dc bench at slow, fast and fast_low: `doc/mc.md` |
| `make crossings` | every block bench and the dc, kick, pm, psrr, headroom, pd, pads and atest benches at the ten crossings: `doc/crossings.md` |
| `make layout` | draws ketref_bufh, ketref_bufm, ketref_bufl, ketref_ladder and ketref_core in KLayout from the kit's PCells into `build/layout/`; prints the ladder foot's drop (DR15) |
| `make drc`, `make lvs`, `make pex` | that check of `signoff run` on each drawn cell and on the core |
| `make rules` | the project's LU.b and wide-metal check of the core (`layout/rules.py`), which the kit's deck does not flag |
| `make model` | the model bench at typ, slow and fast: the real-number model against the transistors (`settle_err_pct`) |
| `make logic` | the controller's self-checking bench around the model, and its reset test (`failures = N`) |
| `make flow` | the controller through the kit's stock ORFS flow (slow and fast libraries), OpenSTA at each library, the kit's KLayout DRC: `setup_slack_ns`, `hold_slack_ns`, `drc_violations` |
| `make datasheet` | `doc/datasheet.md` and its curves from a named signoff run (`RUN=build/signoff/ketref` by default), running the curves' simulations itself |
| `make test` | pytest, `make rules`, then `signoff run` of every configuration (prints `signoff/pending`) |
| `make pytest`, `make signoff` | those two parts of `make test` alone |
| `make venv` | `build/venv` with the Python packages the project imports (the targets that run Python make it where it is missing) |

## Files

| where | what |
|---|---|
| `spice/` | one block a file: `ketref_bias`, `ketref_ota`, `ketref_ladder`, `ketref_bufh`, `ketref_bufm`, `ketref_bufl`, `ketref_tmux`, `ketref_pd` (EN's buffer, the pull-downs; the wake-up's aids are in `ketref_ota`); `ketref_core.spice` (the drawn core: the buffers and the ladder) and the top `ketref.spice`, which wires them with Cdec, Cu, Cf and the wire estimates (neither is a listed cell) |
| `layout/` | `ketref_core.py` (the entry and the core), one script a drawn leaf, `draw.py` (the few shared primitives), `rules.py` (LU.b and wide-metal spacing) |
| `rtl/` | `ketref_ctrl.sv`, the test-mode controller; `ketref_model.sv`, the real-number model |
| `tb/` | the controller's self-checking bench, its reset test, `run_logic.sh` (prints `failures = N`) |
| `flow/` | the controller's ORFS configuration, its SDC, `run.sh` (the flow, OpenSTA, the kit's DRC) and the report parser `figures.py` |
| `benches/` | plain ngspice decks of the whole circuit: `dc`, `kick`, `atest` (the controller through d_cosim; offset test and reference read), `psrr`, `pm`, `noise`, `headroom`, `pd` (power-down and wake-up), `pads` (pads held at a rail); `blocks/`, one short deck a block, each printing its plan figures; `model/`, the model bench's decks and its Icarus kick bench |
| `tools/` | the measurements in Python (`post.py` after each deck, `measure.py`, `waveform.py`), the model bench (`model_bench.py`, `model_defaults.py`), `crossings.py`, `mc.py`, the datasheet and its plots |
| `tests/` | pytest cases of the measurements, the model bench's measurement, the flow's report parsing and the rule check; `cases/` holds their inputs; `faults/` the planted faults that sign-off applies to a copy |
| `signoff/` | `ketref.limits.toml` (locked copy of the specification's limits), `ketref.toml` (the whole circuit: rows, faults), `cells.toml`, `benches.toml`, `blocks.toml` (included lists), `ketref_crossings.toml` (the own-corner crossings), one configuration per drawn cell and `ketref_core.toml`, `corners.toml`, `pending` |
| `doc/` | `datasheet.md` (generated) and its curves, `design_review.rst` (the review table), `crossings.md`, `mc.md` (generated), `notes/` (design failures, cause and fix), `attempts/` (recorded attempts at a missed figure) |
