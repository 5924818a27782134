# ketref

ketref is a differential reference generator for the 10-bit SAR of a housekeeping monitor ADC, on IHP
SG13G2 (sg13_lv devices, sg13_hv pad clamps). From a 0.4 V bandgap voltage it makes VRHIGH = 0.8 V,
VRMID = 0.6 V and VRLOW = 0.4 V, holding VRHIGH - VRLOW at 400 mV within 10 mV without trim, for a
supply of 1.08 to 1.32 V and -40 to 95 C. Each reference has its own class-AB follower decoupled by
20 pF, so the SAR DAC's kick recovers within 250 ns. A production test port (ATEST_F, ATEST_S) forces
each buffer's input and reads its output, under a small SystemVerilog controller.

```
 VBG --10k--+--[Cf 10p]                     ladder (rppd, 4 x 12.5k,       ketref_tmux        buffers + Cdec 20p
            |        +-------+  VOTA ----+   each bridged by Cu 40p)
            +--(+)---|  OTA  |-----------+------------------------[tap H]--+-- INH -> bufh (N-in, folded) -> VRHIGH
              (-)    | 2-st. |           Ru                                 |
               |     | Miller|           +- T06 ------------------[tap M]--+-- INM -> bufm (N-in, WI)     -> VRMID
               |     +-------+           Ru                                 |
               +------------------ MID --+------------------------[tap L]--+-- INL -> bufl (P-in)         -> VRLOW
                                         Ru                                 |   guarded T-switches to INx and OUTx
 IBIAS (5 uA) -> ketref_bias             +- T02                             +-- ATEST_F / ATEST_S pads
   -> 5 uA into each block's diode       Ru                                     (series rppd, sg13_hv clamps)
                                         VSS
 RST_N, TEN, TCK, TDI -> ketref_ctrl (rtl/ketref_ctrl.sv) -> TAP_EN[2:0], TST_EN[2:0] -> ketref_tmux
```

## Results

From `signoff run signoff/ketref.toml` (signoff 1.6c) on commit f59f0ea, 2026-12-24: its
`build/signoff/ketref/spec/table.md`. Every row is on the schematic: no cell is drawn yet, and the
specification judges rows 1 to 6 on the extracted layout (see `signoff/pending`). Rows 1 and 2 are
mean +-3 sigma of 30 fixed-seed mismatch samples at each corner; the others are the worst of the
three corners (typ: tt, 1.2 V, 27 C; slow: ss, wcs, 1.08 V, -40 C; fast: ff, bcs, 1.32 V, 95 C).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 1. VRHIGH minus VRLOW, mean +-3 sigma, untrimmed | at least 390, at most 410 | 395.72 | mV | fast, 3sigma of 30 samples | 395.72 | 403.61 | met on the schematic |
| 2. VRMID minus the mean of VRHIGH and VRLOW, mean +-3 sigma, untrimmed | at least -6, at most 6 | -4.6584 | mV | fast, 3sigma of 30 samples | -4.6584 | 3.3233 | met on the schematic |
| 3. Error of every reference 250 ns after each DAC kick | at most 0.2 | 0.030314 | mV | fast | 0.0092522 | 0.030314 | met on the schematic |
| 4. Offset read through ATEST_F and ATEST_S against the buffer's own, each buffer | at most 0.2 | 0.080002 | mV | slow | 0.0068731 | 0.080002 | met on the schematic |
| 5. Supply rejection of VRHIGH minus VRLOW, worst from DC to 100 kHz | at least 40 | 58.995 | dB | slow | 58.995 | 59.685 | met on the schematic |
| 6. Phase margin of the OTA, and of each buffer loaded by its decoupling capacitor alone | at least 50 | 58.064 | deg | slow | 58.064 | 74.208 | met on the schematic |
| 7. Supply current at typical | at most 400 | 243.47 | uA | typ | 243.47 | 243.47 | met on the schematic |
| Settling time of the real-number model against the transistors at the same corner | at most 15 |  | % |  |  |  | not measured |
| Failed checks of the controller's bench | at most 0 | 0 |  | typ | 0 | 0 | met |
| Worst setup slack of the controller's layout, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the controller's layout, slow and fast libraries | at least 0 |  | ns |  |  |  | not measured |
| DRC violations of the controller's layout, by the kit's KLayout deck | at most 0 |  |  |  |  |  | not measured |
| Integrated noise of VRHIGH minus VRLOW, 10 Hz to 1 MHz, from .noise | at most 60 | 62.652 | uVrms | fast | 43.556 | 62.652 | missed on the schematic (stretch) |
| Error of every reference 150 ns after each DAC kick | at most 0.2 | 0.065175 | mV | fast | 0.037691 | 0.065175 | met on the schematic (stretch) |

The run ends SIGNOFF OPEN: the model, the controller's flow (setup, hold, DRC) and the layout are not
built yet, and stand in `signoff/pending` with every figure not yet met and its reason. The kick at
typ (`make typ`, which wrote `doc/kick_typ.png`):

![kick bench at typ](doc/kick_typ.png)

## Set up and run

    make typ     # the main job: dc and kick benches of the whole circuit at typ, and the kick plot
    make test    # the tests: pytest, then the whole sign-off run; prints signoff/pending

The project needs `signoff` (on PATH; `signoff help`), which loads the kit's models for each corner
and judges every row of the specification. Its last line is the verdict, and only **SIGNOFF PASS**
is signed off; SIGNOFF OPEN means that all that failed is on the pending list. It also needs ngspice
with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, and Python 3 with NumPy, pytest and
matplotlib (`.ci/run` installs the Python packages). Further targets: `make corners` (every bench at
every corner), `make mc` (the dc bench's 30 mismatch samples at every corner), `make logic` (the
controller's bench).

## Files

| where | what |
|---|---|
| `spice/` | one block a file: `ketref_bias`, `ketref_ota`, `ketref_ladder`, `ketref_bufh`, `ketref_bufm`, `ketref_bufl`, `ketref_tmux`; the top `ketref.spice` wires them (not a listed cell) |
| `rtl/ketref_ctrl.sv` | the test-mode controller: shift register, one-hot decode, break-before-make sequencer |
| `tb/` | the controller's self-checking bench (`run_logic.sh` prints `failures = N`) and the sequence bench that feeds the atest bench |
| `benches/` | plain ngspice decks: `dc`, `kick`, `atest`, `psrr`, `pm`, `noise`; `atest_ctrl.inc` is generated by `python3 tools/ctrl_pwl.py` from a run of the RTL |
| `tools/` | the measurements in Python (`post.py` after each deck, `measure.py`, `waveform.py`), the kick plot |
| `tests/` | pytest cases of the measurements; `faults/` holds the planted faults that sign-off applies to a copy |
| `signoff/` | `ketref.limits.toml` (locked copy of the specification's limits), `ketref.toml` (cells, benches, faults), `pending` |
| `docs/` | `review.md` (the design review's findings and the runs that show them), `notes/` (design failures, cause and fix) |
| `doc/design_review.rst` | the cases of the second review of the plan and what became of them |
