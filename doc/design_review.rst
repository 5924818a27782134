ketref design review table
==========================

One row for each finding of the reviews of the plan (DR1 to DR10 of the first round, the cases 1 to 3
filed on their own after it, DR11 to DR15 of the second round, DR16, DR18, DR21 and DR24 of the modes), for the
review of 68262c5 (R1) and what the modes' step found itself (R2), for each crossing or run that broke
a block or missed a row (X1 to X8), for the model's agreement (M1 to M4), for the planted faults added
with the model, the controller and the power-down (P1 to P4), and for the faults that the layout and
the flow found in the tools (T1 to T3), the review of 9f261b5 (R3 to R6), the block benches' gate charge
(R7), and the datasheet's own faults (D1). DR21, DR24, M3, M4, P4 and R7 quote their own runs, named in each; R3 to R6 quote "the step's run", ``signoff run
signoff/ketref.toml`` in ``.ci/run`` on a clean clone of ce8209b (SIGNOFF FAIL on the fault of DR9, since aimed anew);
the other rows DR16 to M2 and P3 quote "the modes' run":
``signoff run signoff/ketref.toml`` on a clean clone of 7befad1 (the run ``.ci/run`` makes), and
crossings on 4dd9aea, whose netlists it shares. Severity: high, a binding row fails or can't be judged; medium, a plan figure or
a stretch row, or a check that would pass a fault; low, margin only. "The release run" is ``signoff
run signoff/ketref.toml --release`` on commit b506bb9 (2026-12-25), with bufh, bufm, bufl and the
ladder extracted from their drawn cells; "crossings" is ``make crossings`` (doc/crossings.md) and "mc"
is ``make mc`` (doc/mc.md), both on 6845a32, whose netlists the release commit shares. Corners: typ
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 95 C, bcs); crossings: fast_low
(fast at 1.08 V), slow_hot (slow at 95 C), fast_cold (fast at -40 C).

.. list-table::
   :header-rows: 1
   :widths: 5 27 6 30 32

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it, and its result now
   * - DR1
     - T-switch middle nodes shunted to VSS leak out of the ladder taps at fast: mV on rows 1 and 2,
       and mV of read error through off sense branches (row 4).
     - high
     - Every off middle node is held at its own OUTx, in both modes, with no path to VSS
       (spice/ketref_tmux.spice); force-side gates small; tap gate areas small.
     - Block bench ``tmux`` (rows mux_leak_mid, mux_leak_t06, mux_leak_on of the release run): at
       fast leakage into MID 0.95 nA, into T06 0.91 nA, into the on sense path 14.4 nA (plan 4, 8
       and 30 nA), the worst of all ten crossings (doc/crossings.md); row 4 (atest) at fast 0.054
       mV.
   * - DR2
     - The buffers' gate charge on MID and T06 returns on VOTA and so on VRHIGH, after a kick on
       another reference.
     - medium
     - Ru = 12.5 kOhm, Cu = 40 pF, fixed tails in bufl and bufm (gate charge <= 5 fC); budget 30 uV
       on every reference a kick did not touch and on VOTA.
     - kick bench, its figures unkicked_mv and vota_err_mv (crossings on 6845a32); block benches'
       qgate_fc (rows bufm_qgate, bufl_qgate: 3.04 and 3.54 fC worst): unkicked_mv 0.011 to 0.021 mV
       and vota_err_mv 0.008 to 0.021 mV over the ten crossings (budget 0.030, met). The model bench
       shows VOTA ringing for about 100 ns after a kick on VRHIGH (doc/notes/model-vota-ring.md):
       within the budget at 250 ns, not sampled between.
   * - DR3
     - Single-stage buffers lack DC loop gain with fast mirror poles: a follower error of mV in row
       1.
     - high
     - Cascoded output branches where headroom allows; plan >= 56 dB at every corner.
     - Rows bufh_gain, bufm_gain, bufl_gain of the release run (block benches, extracted) and the pm
       bench at every crossing: worst 63.6 dB bufh, 66.2 dB bufm, 63.4 dB bufl at fast; bufh 57.6 dB
       at fast_low and 59.3 dB at slow_hot (plan 56 dB, met everywhere).
   * - DR4
     - bufh's NMOS pair has no drain headroom at slow with PMOS diode loads.
     - high
     - bufh folded; since the crossings work its pair drains and cascode sources are set by rppd
       drops (doc/notes/bufh-pair-triode-fast-low.md).
     - headroom bench (``make crossings``, on the schematic): the least Vds - Vdsat of the tight
       devices is +0.031 V (bufh pair at fast_low); every crossing positive, +0.075 V at slow.
   * - DR5
     - Row 2's shares filled 99% of its limit, judged on 30 samples.
     - high
     - Shares cut (bufm 0.9 mV, bufh and bufl 1.0 mV, systematic 1.0 mV); design to 1.21 sigma.
     - Rows vdiff and vmid (30 samples at typ, slow, fast, and at fast_low as rows vdiff_fast_low
       and vmid_fast_low) in the release run: row 1 395.05 to 404.02 mV, row 2 -3.89 to 2.33 mV
       (mean +-3 sigma, worst corner fast); at fast_low 394.95 to 403.95 mV and -3.73 to 2.19 mV.
       200 samples at slow, fast and fast_low in doc/mc.md (6845a32): sigma of row 1 1.28 to 1.44
       mV, of row 2 1.00 to 1.06 mV, no sample failed.
   * - DR6
     - The kick bench was not the SAR's kick (isolated kicks, one sample, uncharged first kick,
       overlapping phases, a weak switch).
     - high
     - Pre-charged cap, back-to-back bursts through every transition, worst error in the last 10 ns,
       non-overlapping phases, a kick that delivers < 90% fails the run.
     - pytest test_ringing_waveform_does_not_pass, test_drifting_waveform_does_not_pass,
       test_short_kick_fails_the_run, test_overlapping_phases_fail_the_run (pass); the block
       benches' own kick: test_smeared_kick_fails, test_kick_that_never_came_fails (pass).
   * - DR7
     - The buffers' phase margin could not be measured on extracted cells.
     - high
     - Buffer ports VDD VSS INP INN OUT IB; the loop closes outside the cell and outside the core.
     - pm bench on the extracted leaves (row 6 of the release run): worst 60.6 deg at slow (the OTA
       and the three buffers); each drawn buffer's own configuration runs its block bench's PM on
       its extraction: bufh 72.3, bufm 62.9, bufl 63.7 deg worst (SIGNOFF PASS each).
   * - DR8
     - Switches at 0.6 V barely conduct at slow; a dead force path could read right.
     - high
     - Transmission gates with L = 1 um sized at slow; the bench forces the tap + 20 mV and fails at
       \|V(INx) - V(ATEST_F)\| >= 0.05 mV.
     - Block bench ``tmux``: sense path 1.03 kOhm at slow (row mux_sense, plan 1.5 kOhm); atest at
       slow (row 4: 0.080 mV, the worst corner), with the controller itself driving the mux through
       d_cosim; pytest test_open_force_path_fails_the_run (pass).
   * - DR9
     - The .ac and .noise benches trusted an operating point nobody checked.
     - high
     - Every .ac and .noise bench checks its own operating point; exactly one unity crossing; a
       missing case fails the aggregate; dc refuses > 50 uV peak-to-peak.
     - Planted fault tests/faults/starve_bufl_bias.patch, caught by row psrr until the one-shot's nodeset
       went; in .ci/run on ce8209b the patched copy's psrr at slow stopped on its operating-point check
       (error, not fail: the fault missed), so it now aims at row psrr_fast_low (patched copy: 39.72 dB
       against 40; not yet judged by a whole sign-off run); pytest cases for a dead operating point and for none or two unity crossings (pass).
   * - DR10
     - The model would take its GBW with another load than the kick's.
     - medium
     - The block benches print GBW with Cdec + 4 pF (gbw_mhz) beside the PM with Cdec alone.
     - The model bench (row model) takes Cdec, Cu, Cf and the DAC's capacitance at each corner from
       the netlist (benches/model/passives.sp) and the GBW with Cdec + 4 pF from the buffer block
       benches; it refuses a model whose GBW is more than 10% from the block bench's. Rows bufh_gbw,
       bufm_gbw, bufl_gbw of the release run: worst 6.93 MHz bufh, 6.71 MHz bufm, 7.69 MHz bufl at
       fast (floor 4.9 MHz); bufh 5.26 MHz at slow_hot (X5).
   * - case 1
     - A signed read error passes row 4 with an open sense path.
     - high
     - read_err_mv, settle_mv and settle150_mv are absolute values.
     - pytest test_open_sense_path_fails_row_4 (pass); planted fault
       tests/faults/open_sense_m.patch, caught by row readout (signoff run, faults).
   * - case 2
     - The assembled core layout was never checked or extracted: a short or an open between cells
       would pass every row.
     - high
     - The core has its schematic spice/ketref_core.spice and its own configuration
       signoff/ketref_core.toml (DRC, LVS, extraction, a row on the core's bench).
     - ``signoff run signoff/ketref_core.toml`` (2026-12-25, on the release commit): DRC clean, LVS
       matched, core_vdiff 399.73 to 399.88 mV at typ, slow, fast; planted fault
       tests/faults/core_foot_to_vss.patch caught by LVS.
   * - case 3
     - Two opposite levels for an off T-switch's middle node in the plan.
     - high
     - The OUTx hold is built; the plan's VSS sentence is void. Since DR18 the hold is a follower of
       OUTx, which feeds such a shunt and leaves the references where they were (dc at typ on the
       patched copy: 399.80 mV).
     - Planted fault tests/faults/middle_node_to_vss.patch, caught by row vdiff until DR18, now by row
       mux_hold (546.6 mV on the patched copy at typ against 0.30 mV; the modes' run, faults).
   * - DR11
     - With the core listed flat, the block benches and the model would lose the buffers.
     - high
     - signoff/cells.toml lists the leaves, each drawn one with its own GDS cell; the core is never
       listed there and has its own configuration.
     - The release run runs the block benches and the model bench on the extracted leaves at typ,
       slow and fast: rows bufh_gbw ... mux_sense, and row model: settle_err_pct 11.05 / 12.85 /
       14.52 % at typ / slow / fast (limit 15).
   * - DR12
     - A model taking gm_eff at the kick's size misses the 15% agreement by construction.
     - medium
     - The buffer block bench writes the small-signal GBW with Cdec + 4 pF and the output current
       against input error with OUT held (iout.wav); the model (rtl/ketref_model.sv) takes its linear
       part from the first and its large-signal part from the second, with the poles and the fast
       path fitted to the OUT-held transconductance at each error (benches/model/gm.sp).
     - Row model of the release run: 11.05 / 12.85 / 14.52 % (limit 15). Its way there: two
       quasi-static poles missed by 17 to 44 % on VRHIGH (doc/attempts/model-1..3.md); the output
       mirror's pole at its own current gave 20.97 / 6.97 / 17.66 (model-4.md); a fast path for
       bufh's transconductance above its DC curve at large error met the row at every corner
       (model-5.md, doc/notes/model-bufh-fast-path.md). Offsets and supply current beside the
       transistors' at typ: VRHIGH -0.154 / -0.158 mV, VRMID -0.234 / -0.239 mV, VRLOW 0.050 / 0.046
       mV, 237.5 / 234.3 uA. pytest tests/test_model.py (pass).
   * - DR13
     - The crossings ran benches that could not show what each crossing stresses, and only once.
     - medium
     - Block benches print PM with Cdec alone, quiescent current and supply rejection; ``make
       crossings`` runs every block bench and dc, kick, pm, psrr and headroom at all ten crossings
       and records the commit.
     - doc/crossings.md, on commit 6845a32 (after the last netlist change: the OTA's and bufh's
       changes of this issue); the only figure that misses is the OTA's A0 at fast_low, 69.4 dB
       against the plan's 70 (signoff/pending).
   * - DR14
     - A kept crossing as a project corner would run every locked row there.
     - medium
     - fast_low, fast_cold and slow_hot cases are rows on the locked corner with ``at``;
       signoff/ketref_crossings.toml holds the own corners (no case broke there, so no row).
     - Rows vdiff_fast_low, vmid_fast_low, settle_fast_low, psrr_fast_low, pm_fast_low,
       pm_fast_cold, settle150_slow_hot (stretch) of the release run: row 1 394.95 to 403.95 mV and
       row 2 -3.73 to 2.19 mV at fast_low (30 samples), settle 0.016 mV, psrr 60.3 dB, PM 62.5 deg
       at fast_low, PM 56.2 deg at fast_cold, settle150 0.127 mV at slow_hot.
   * - DR15
     - The ladder's foot on the buffers' VSS moves row 1 one for one (1.2 mV for 5 Ohm).
     - high
     - The ladder's foot BOT is its own port on its own lead, beside the core's VSS pin, joined to
       VSS only outside the core; its lead is drawn wide with 78 cuts a via level.
     - ``make layout`` prints 0.598 Ohm, 9.6 uV at 16 uA (typical resistances) and 0.946 Ohm, 15.1
       uV (high-end), under 20 uV; planted fault core_foot_to_vss.patch (BOT strapped to VSS) caught
       by LVS of the core.
   * - X1
     - fast_low: bufh's pair in triode (Vds - Vdsat -0.131 V), loop gain 40.4 dB, 1.4 MHz; row 3
       6.83 mV; row 5 31.9 dB.
     - high
     - bufh's pair drains and cascode sources set by rppd drops; sources re-sized
       (doc/notes/bufh-pair-triode-fast-low.md).
     - Rows settle_fast_low, psrr_fast_low, pm_fast_low of the release run and crossings: settle_mv
       0.016 mV, psrr 60.3 dB, PM 62.5 deg at fast_low; bufh loop gain 57.6 dB there (crossings).
   * - X2
     - fast_low and fast: the OTA's NMOS cascode mirror leaves saturation, A0 55 dB against 70.
     - medium
     - Folded-cascode first stage, PMOS second stage compensated through the cascode
       (doc/notes/ota-fast-cascode.md, ota-pmos-stage-psrr.md).
     - Row ota_a0 of the release run: 70.98 dB at fast, 73.2 at typ, 74.6 at slow (met since the
       OTA's current budget change, doc/notes/ota-current-budget.md); 69.4 dB at fast_low
       (crossings), with three attempts in doc/attempts/ota-a0-fast-low-1.md to -3.md; in
       signoff/pending.
   * - X3
     - fast_cold: bufh's phase margin 49.0 deg once extracted (row 6).
     - high
     - A series rppd (about 0.35 kOhm) with VRHIGH's Cdec
       (doc/notes/bufh-pm-fast-cold-extracted.md).
     - Row pm_fast_cold of the release run: 56.2 deg worst of all loops at fast_cold (bufh 66.6
       deg).
   * - X4
     - slow_hot: the 150 ns stretch settling, 0.251 mV in the review's run.
     - medium
     - The Cdec series rppd of X3 and the OTA change of DR2.
     - Row settle150_slow_hot (stretch) of the release run: 0.127 mV, met; settle150 0.053 mV worst
       of the locked corners.
   * - X5
     - slow_hot: bufh's unity gain with Cdec + 4 pF under the specification's 4.9 MHz settling floor
       (weak-inversion gm at ss and 95 C).
     - low
     - bufh's LCMFB resistors at 215 um (R/2 = 56 kOhm), the layout's bars 26.875 um
       (doc/notes/bufh-gbw-slow-hot.md).
     - crossings on 6845a32, bufh.gbw_mhz at slow_hot: 5.26 MHz (floor 4.9 MHz, 4.65 before); bufh's
       own configuration SIGNOFF PASS (PM 72.3 deg worst); pm_fast_cold 56.2 deg (the least loop).
   * - X6
     - slow_hot, fast_low, fast_wcs: the OTA's input-referred supply rejection 50.5, 53.7 and 53.6
       dB against its 54 dB share (the cascodes pass VDD's motion on O1 and G1 to F1 and F2, and
       only F2's reaches the loop, through Cc).
     - low
     - XCX, a 5.25 pF cap_cmim from F1 to VSS, F1's twin of Cc; 5.25 pF on VBN against the noise
       that loading F1 let through (doc/notes/ota-psrr-cascode-feedthrough.md,
       doc/attempts/ota-psrr-crossings-1..3.md).
     - crossings on 6845a32: ota.psrr_db 58.1 dB at slow_hot, 60.2 at fast_low, 60.3 at fast_wcs, at
       least 58.1 at every crossing; row 5 58.9 dB worst in the release run.
   * - X7
     - typ (on the way to the OTA's current budget): with the cascode gate diode at 0.65 uA, VBC's 5
       pF filter charged too slowly at power-up, and the dc bench refused the run (59.9 uV
       peak-to-peak at 16 us against 50).
     - high
     - The cascode gate diode at 1.25 uA on 208 kOhm, the filter kept
       (doc/notes/ota-current-budget.md).
     - dc at typ, slow, fast and at every crossing (release run, crossings); make mc: 200 samples at
       each of slow, fast, fast_low, none failed (doc/mc.md, 6845a32).
   * - M1
     - The model bench: the model's VRHIGH settled 17 to 44 % away from the transistors' (bufh's
       output current above its OUT-held DC curve at large error, VOTA's ringing, the mirror's slow
       turn-off).
     - high
     - VOTA's impedance, the input nodes' kick-back, the output mirror's pole at its own current and
       a fast path for the transconductance's excess, each derived at the corner from block runs of
       the extracted cells (the notes doc/notes/model-pm-pole.md to model-bufh-fast-path.md).
     - Row model of the release run: 11.05 / 12.85 / 14.52 % at typ / slow / fast (limit 15); fast
       keeps the least margin.
   * - P1
     - The controller's planted fault (plan, Sign-off): a tap that closes before the test path opens
       when leaving test mode.
     - high
     - tests/faults/ctrl_tap_before_test_path.patch swaps break-before-make steps 1 and 2 in a copy.
     - Caught by row logic (the release run's faults: 5 of 5 in signoff/ketref.toml); on a patched
       copy tb/run_logic.sh gives failures = 77.
   * - P2
     - The circuit fault that moves a figure of the model (plan, Sign-off): bufh's bias starved by
       half in ketref_bias, which the block benches (ideal 5 uA) do not see.
     - high
     - tests/faults/starve_bufh_bias.patch halves the IBH mirror's output in a copy.
     - Caught by row settle (the release run's faults); on a patched copy the kick bench at fast
       gives settle_mv 0.40 mV against 0.2.
   * - T1
     - The kit's KLayout deck never flags the wide-metal spacing rules (each wide line shields its
       own copy), so the sign-off DRC passes a 0.23 um gap between wide Metal2 lines.
     - medium
     - layout/rules.py measures LU.b and the wide-metal rules as the kit words them
       (doc/notes/rules-wide-metal-shielded.md).
     - pytest tests/test_rules.py (tie at 19 um passes, at 21 um fails; 0.23 um fails, 0.24 um
       passes; a GDS with no such layer fails); ``make rules`` on the core in ``make test``: 0 and
       0.
   * - T2
     - signoff refuses a command bench that reads no netlist, so the core's rows lu_b and wide_metal
       of rules.py can't run under it.
     - medium
     - None in signoff (its own check); ``make rules`` stands in, in ``make test``.
     - signoff/pending rows ketref_core:spec:lu_b and ketref_core:spec:wide_metal (tool:).
   * - T3
     - The kit's KLayout DRC on the controller's routed GDS gives 7 chip-level density violations
       (Activ, GatPoly, Metal1 to Metal5) that a 140 um die alone cannot meet; the kit's filler.py
       fills nothing without a seal ring.
     - medium
     - flow/run.sh runs the kit's deck with its main, extra and antenna tables and --no_density; the
       density rules are left to the chip's fill (doc/notes/flow-density-chip-level.md).
     - Row drc of the release run: 0 violations by every other rule; the exclusion stands in
       signoff/pending (flow-drc-density).
   * - R1
     - Review of 68262c5: a tester channel holding ATEST_S at 0 V through 100 Ohm in normal mode moved
       VRMID by 0.88 mV and VRHIGH - VRLOW by 0.22 mV at fast (0.99 and 0.33 mV at fast_low).
     - high
     - See DR18: each off middle node held by a follower of its own reference.
     - Bench pads (rows pads_move, pads_move_fast_low): 0.0059 uV worst (slow) and 0.0029 uV at fast_low, with 2.59 uA out of ATEST_S at fast; at every crossing 0.006 uV or less
       (doc/crossings.md on 4dd9aea). The same bench on a copy with the mux before the mend: 890 uV
       at fast (design note "tmux: a test pad parked at a rail pulled the references through the off
       middle nodes' holds").
   * - DR16
     - Power-down left the OTA's second-stage gate O1 floating against VOTA's pull-down, and on wake
       the references overshot while VBN charged from 1.15 uA.
     - high
     - ketref_pd (EN's buffer, pull-downs of VOTA and the references, a one-shot BST of ~1.1 to 1.8
       us after EN rises); ketref_bias pulls every diode to its off rail and IBIAS to VSS; the OTA
       holds O1 at VDD with EN low and through the boost, holds VBN and VBC at VSS, and feeds them a
       scaled copy of their own bias through the boost (design notes "Power-down: the references
       overshot by up to 0.36 V on waking" and "Power-down: the boost's switches broke the benches'
       operating point").
     - Bench pd (rows pd_current at typ, pd_wake, pd_overshoot, and their fast_low rows): 0.125 uA with EN low at typ (2.50 uA at fast, printed); wake-up 4.32 to 5.70 us and overshoot 5.4 to 27.0 mV over typ, slow, fast, 4.95 us and 5.4 mV at fast_low (limits 1 uA, 10 us, 50 mV). At the crossing slow_bcs the bench stops where the boost ends (X8).
       Planted fault P3.
   * - DR21
     - A boost that ends as the bias arrives brings back the OTA's slew overshoot: with VOTA at VSS the
       PMOS pair sends its whole tail into F1 and the mirror's gate G1 starves; and a wake on a timer
       ends before the slow bias at slow_bcs (X8).
     - high
     - No timer (ketref_pd keeps EN's buffer and the pull-downs). In ketref_ota: VBN's and VBC's
       boosts fade on comparisons of unit stacks with their settled current; O1's hold XSO1 is
       released on HG, which rises once a copy of MNB's current exceeds its reference and G1 has come
       down to its level (G1 is the node a long power-down leaves unheld, at VDD); a slew aid on MID
       and VBG adds equal sinks on F1 and F2 until MID is within ~20 mV of VBG (design notes
       "Power-down: a wake-up ended by the state it waits for", "Wake-up: O1 let go before G1 had
       arrived", "Wake-up: small copies of another W or L carried the wrong share", "Wake-up: aids
       that are off at rest leaked at fast, 95 C").
     - Bench pd with a pulse of 0.2 us of EN low (rows pd_wake, pd_overshoot, pd_wake_pulse,
       pd_overshoot_pulse, their fast_low rows), ``signoff sim`` on commit 857e334: wake 5.83 / 6.17 /
       5.01 us and overshoot 4.70 / 5.65 / 0.03 mV at typ / slow / fast, 4.70 us and 0.37 mV at
       fast_low, 5.46 / 5.70 / 4.67 us and 3.91 / 4.63 / 0.004 mV after the pulse; slow_bcs: see X8.
       OTA block bench: A0 73.19 / 74.68 / 70.66 dB, offset -0.064 / -0.055 / -0.108 mV, PM 63.2 /
       63.3 / 61.7 deg at typ / slow / fast, iq 29.69 uA at typ. Planted fault P4. make crossings on
       673e8f2 (doc/crossings.md): pd met at all ten crossings, wake 4.70 to 6.68 us (slow_hot),
       overshoot at most 5.91 mV (sf_low); after the pulse at most 6.38 us and 4.63 mV.
   * - DR24
     - A timer kept as a limit keeps the fold: any threshold on an RC node snaps.
     - medium
     - No timer at all: each aid is a continuous function of its comparison (gains of a few, no
       feedback); the benches lose their aids: the pd bench takes ngspice's own steps, the dc bench
       its 20 ns steps without cshunt, the normal-mode benches no nodeset.
     - Bench pd at every corner and all ten crossings with ngspice's own steps (DR21; make crossings on
       673e8f2); the dc bench without cshunt: 30 of 30 samples at typ (sample 8 included) and at each
       corner in the step's run, 200 of 200 at slow, fast and fast_low (make mc on fee55aa, doc/mc.md).
   * - DR18
     - Test pads at a rail: sizing can't meet 50 uV while the off middle nodes sit on OUTx.
     - high
     - One two-stage follower of its own reference per buffer (NMOS input for VRHIGH and VRMID, PMOS
       for VRLOW, 2.5 to 3.5 uA from IBT) holds both of its middle nodes through their shunts; the
       sense shunts 2u/4u.
     - Row mux_hold (every off middle node against its own reference): 0.30 to 0.58 mV (limit 5 mV); rows pads_move (R1);
       the mux's leakage rows unchanged (into MID 0.947 nA, into T06 0.906 nA, into the on sense path 14.4 nA at fast; sense path 1.03 kOhm at slow).
   * - R2
     - The reference read (this step) moved VRHIGH by 58 uV at typ and 77 uV at fast: the tester's
       80 nA over the single-stage follower's ~1/gm_eff (design note "Reference read: why the
       tester's current moves the reference by ~60 uV").
     - medium
     - A dummy sink of half the tester's current on VRHIGH and VRMID while their sense paths are off
       (doc/attempts/refread-dist-1..3.md: more bias in the read failed on the offset it moves; 5/8
       of the current on all three met the row but moved VRMID and VRLOW by 53 and 70 uV with
       ATEST_S unloaded).
     - Rows refread_dist (13.3 to 41.9 uV over typ, slow and fast; limit 50) and refread_err (0.0137 to 0.0816 mV; limit 0.2); with ATEST_S unloaded 49 uV worst at fast
       (doc/attempts/refread-dist-3.md). At fast_low 54.3 uV (make crossings on 4dd9aea): pending,
       refread-dist-fast-low.
   * - R3
     - Review of 9f261b5: ketref drew 2.5 uA with EN low at fast and no bench could say where.
     - low
     - Each block's supply through a 0 V source of its own in spice/ketref.spice; the pd bench prints
       each block's current with EN low at every corner and checks that the parts add up to the total
       (design note "Power-down: where the current with EN low goes at fast").
     - Bench pd in the step's run: with EN low at fast 2.62 uA in all, the core 1.28 uA (bufh's and
       bufm's output devices against their outputs held at VSS: 0.59 and 0.55 uA, a scratch deck of
       the helper's run), the test mux 0.68, the OTA 0.60 (its cascodes), the bias 0.044, ketref_pd
       0.014; at typ 0.153 uA (row pd_current, limit 1 uA).
   * - R4
     - Review of 9f261b5: the noise stretch row, 65.3 / 54.3 / 76.4 uVrms at typ / slow / fast
       against 60.
     - medium
     - None kept: the breakdown at fast puts 2082 of the 3600 uV2 that 60 uVrms allows in bufh's and
       bufl's own pairs (drawn cells, redrawn in the class-AB step), and every tap filter that removes
       enough of the OTA's, the ladder's and the bench's share holds the wake-up past 10 us or costs
       row 6 at fast_cold (doc/attempts/noise-stretch-4..6.md, design note "Noise filter: a capacitor across
       the ladder's upper half").
     - Row noise in the step's run: 76.16 uVrms at fast (53.49 at slow); pending, noise-stretch,
       after six recorded attempts. A stretch row gates nothing.
   * - R5
     - Review of 9f261b5: on a machine whose python3 is the system's (externally managed), .ci/run's
       pip install is refused and CI stops in its first second.
     - high
     - make venv builds build/venv (python3 -m venv, Debian's python3-venv installed where missing)
       with the packages the project imports; the Makefile's recipes and .ci/run put its bin first on
       PATH, so every python3 they and signoff's posts call is its own.
     - ``.ci/run setup`` with ``env -i`` and PATH=/usr/local/bin:/usr/bin:/bin (python3 Debian's
       3.13.5): rc 0, build/venv made; then make pytest 90 passed (helper run). ``.ci/run`` on a clean
       clone of ce8209b set up build/venv and ran make test through (it ended on DR9's fault).
   * - R6
     - Review of 9f261b5: doc/kick_typ.png was from 97cab75, before the modes.
     - low
     - make typ on the final commit writes it again.
     - doc/kick_typ.png from make typ on ce8209b (the final netlists; 2026-12-25).
   * - X8
     - make crossings on 4dd9aea: the pd bench stops at slow_bcs where the one-shot's boost ends,
       and the same snap stopped the dc bench in 3 of 120 mismatch samples and the kick bench's
       operating point on the planted fault P2's copy.
     - high
     - First the dc bench stepped at most 10 ns and the normal-mode benches gave the one-shot's state as
       a nodeset (design note "Power-down: the one-shot's snap stopped the dc bench and the kick
       bench's operating point"); then the one-shot went (DR21, DR24), and the aids with it.
     - Rows 1 and 2 at fast and fast_low: 30 of 30 samples each with 10 ns steps (build/lead/dc_mc_fast);
       the modes' run: row 1 395.84 to 403.32 mV, row 2 -3.99 to 3.59 mV (mean +-3 sigma, fast; every sample gave a value).
       pd at slow_bcs since the one-shot went (``signoff sim signoff/ketref_crossings.toml pd --corner
       slow_bcs --samples 0`` on 857e334): wake 5.17 us, overshoot 2.96 mV; after the pulse 4.76 us,
       1.99 mV (limits 10 us, 50 mV).
   * - M2
     - The model took its followers' tables at 5 uA while ketref_bias gives them 4.94 to 5.16 uA:
       after the mux's change the model row missed at fast (16.19 %).
     - high
     - The model bench runs the buffers' block benches at the bias current that ketref_bias gives
       them at the corner (benches/model/bias.sp; design note "Model: the followers' tables taken at
       5 uA while the chip's bias gives them more"); the model's power-down figures come from the pd
       bench at the same corner.
     - Row model: settle_err_pct 5.80 to 14.49 % over typ, slow and fast in the modes' run (14.49 at slow; limit 15; 16.19 at fast before the mend, helper run build/hC/model2_fast).
   * - P3
     - The power-down's planted fault: O1's hold at VDD removed.
     - high
     - tests/faults/pd_o1_hold_removed.patch deletes XSO1 in a copy.
     - Caught by row pd_current (the modes' run, faults); on a patched copy at typ the pd bench gives idd_off_ua 138 uA
       (O1 rests at 0.22 V).
   * - M3
     - The model's supply current left out the test mux (its followers and IBT into their bias
       diode): idd_model_ua 236.79 against idd_tr_ua 250.49 at typ, 13.7 uA low.
     - low
     - IQ_TMUX in the model's sum, from the mux's block bench in normal mode at the IBT that
       ketref_bias gives it (benches/model/bias.sp loads IBT with the mux itself); design note "Model:
       the supply current left out the test mux".
     - Model bench on 7f61ca2 (build/h/model_typ1, model_slow1, model_fast1): idd_tr_ua / idd_model_ua
       250.49 / 249.90 (typ), 225.14 / 225.08 (slow), 271.35 / 270.38 (fast); settle_err_pct 11.58 /
       14.49 / 5.80, unchanged. pytest tests/test_model.py (pass).
   * - P4
     - The wake-up's planted fault: O1's release compared with no reference.
     - high
     - tests/faults/pd_o1_release_unreferenced.patch puts XSH's gate on VSS in a copy.
     - Caught by row pd_overshoot_pulse: on a patched copy at typ the pd bench gives overshoot_pulse_mv
       164.3 mV (207.7 at 1.08 V) against 50, the long power-down's wakes still 4.4 mV.
   * - R7
     - The buffer block benches drove INP from an ideal source and integrated its current on 0.2 ns
       samples: bufl's gate charge read 3.17 fC where the tap's 7 kOhm and a fine step give 5.25 fC
       (row bufl_qgate, 5 fC).
     - medium
     - INP through rtap, the tap switch's Ron at slow (2.7, 3.3, 7 kOhm); the charge integrated by
       ngspice on its own steps (design note "Buffer block benches: the gate charge read low"). The
       row is then missed by the drawn bufl (signoff/pending); the class-AB bufl in progress (an FVF
       pair whose INP device holds its current through a kick) reads 1.49 / 1.55 / 1.57 fC on the
       branch cab, not landed.
     - bufl_qgate with the drawn bufl: 5.17 / 5.45 / 4.90 fC at typ / slow / fast (`signoff sim` on
       739b0a1).
   * - M4
     - Shipped model defaults predated the wake-up: T_WAKE 4.32 us, the pd bench 5.83.
     - medium
     - Rewritten by tools/model_defaults.py; design note "Model: the shipped defaults predated the
       wake-up".
     - Row model_defaults: 25.87 % on bb7acbd, 0.0047 % on f51b82b (.ci/run).
   * - D1
     - The datasheet allowed conversions during a reference read; the tester's 100 pF then makes the
       read reference miss row 3.
     - low
     - The datasheet (Test port and modes) forbids it.
     - Documents only; no bench kicks during a read.
