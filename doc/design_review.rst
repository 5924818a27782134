ketref design review table
==========================

One row for each finding of the reviews of the plan (DR1 to DR10 of the first round, the cases 1 to 3
filed on their own after it, DR11 to DR15 of the second round), for each crossing that broke a block
or missed a row (X1 to X5), and for the faults that building the layout found in the tools (T1, T2).
Severity: high, a binding row fails or can't be judged; medium, a plan figure or a stretch row, or a
check that would pass a fault; low, margin only. "signoff run" is ``signoff run signoff/ketref.toml``
on commit 54a0e8d (2026-12-25), with bufh, bufm, bufl and the ladder extracted from their drawn
cells; "crossings" is ``make crossings`` (doc/crossings.md); "mc" is ``make mc`` (doc/mc.md). Corners:
typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs), fast (ff, 1.32 V, 95 C, bcs); crossings: fast_low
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
     - Block bench ``tmux`` (rows mux_leak_mid, mux_leak_t06, mux_leak_on of the signoff run): at fast
       leakage into MID 0.95 nA, into T06 0.91 nA, into the on sense path 14.4 nA (plan 4, 8 and 30 nA), the worst of all ten crossings (doc/crossings.md). atest at fast in the signoff run.
   * - DR2
     - The buffers' gate charge on MID and T06 returns on VOTA and so on VRHIGH, after a kick on
       another reference.
     - medium
     - Ru = 12.5 kOhm, Cu = 40 pF, fixed tails in bufl and bufm (gate charge <= 5 fC); budget 30 uV on
       every reference a kick did not touch and on VOTA.
     - kick bench, its figures unkicked_mv and vota_err_mv (crossings); block benches' qgate_fc (rows
       bufm_qgate, bufl_qgate): unkicked_mv 0.0095 to 0.0163 mV and vota_err_mv 0.0085 to 0.0163 mV over the ten crossings (budget 0.030, met since the OTA change of doc/notes/ota-kick-ringing.md; 0.075 and 0.100 mV at fast_low before it); qgate 3.04 fC bufm, 3.54 fC bufl at slow (plan 5 fC). bufh draws 21 fC from VOTA since its Cdec got a series rppd (X3), inside the same budget.
   * - DR3
     - Single-stage buffers lack DC loop gain with fast mirror poles: a follower error of mV in row 1.
     - high
     - Cascoded output branches where headroom allows; plan >= 56 dB at every corner.
     - Rows bufh_gain, bufm_gain, bufl_gain of the signoff run (block benches, extracted) and the pm
       bench at every crossing: worst 62.4 dB bufh, 66.2 dB bufm, 63.4 dB bufl at fast; bufh 56.4 dB at fast_low and 58.1 dB at slow_hot (plan 56 dB, met everywhere).
   * - DR4
     - bufh's NMOS pair has no drain headroom at slow with PMOS diode loads.
     - high
     - bufh folded; since the crossings work its pair drains and cascode sources are set by rppd
       drops (doc/notes/bufh-pair-triode-fast-low.md).
     - headroom bench (``make crossings``, on the schematic): the least Vds - Vdsat of the tight devices is +0.031 V (bufh pair at fast_low); every crossing positive, +0.075 V at slow.
   * - DR5
     - Row 2's shares filled 99% of its limit, judged on 30 samples.
     - high
     - Shares cut (bufm 0.9 mV, bufh and bufl 1.0 mV, systematic 1.0 mV); design to 1.21 sigma.
     - Rows vdiff and vmid (30 samples at typ, slow, fast, and at fast_low as rows vdiff_fast_low and
       vmid_fast_low) in the signoff run; 200 samples at slow, fast and fast_low in doc/mc.md: 30 samples, mean +-3 sigma: row 1 396.03 to 403.67 mV, row 2 -4.24 to 3.19 mV (worst corner fast, CI run of 54a0e8d); 200 samples: met at fast and fast_low, and at slow over 199 samples (sample 130 stalled at power-up, so doc/mc.md marks slow missed; signoff/pending).
   * - DR6
     - The kick bench was not the SAR's kick (isolated kicks, one sample, uncharged first kick,
       overlapping phases, a weak switch).
     - high
     - Pre-charged cap, back-to-back bursts through every transition, worst error in the last 10 ns,
       non-overlapping phases, a kick that delivers < 90% fails the run.
     - pytest test_ringing_waveform_does_not_pass, test_drifting_waveform_does_not_pass,
       test_short_kick_fails_the_run, test_overlapping_phases_fail_the_run (pass); the block benches'
       own kick: test_smeared_kick_fails, test_kick_that_never_came_fails (pass).
   * - DR7
     - The buffers' phase margin could not be measured on extracted cells.
     - high
     - Buffer ports VDD VSS INP INN OUT IB; the loop closes outside the cell and outside the core.
     - pm bench on the extracted leaves (row 6 of the signoff run): row 6 worst 60.7 deg at slow (the OTA and the three buffers); the drawn buffers alone: bufh 75.3, bufm 62.9, bufl 63.7 deg worst; each drawn buffer's own
       configuration runs its block bench's PM on its extraction (SIGNOFF PASS).
   * - DR8
     - Switches at 0.6 V barely conduct at slow; a dead force path could read right.
     - high
     - Transmission gates with L = 1 um sized at slow; the bench forces the tap + 20 mV and fails at
       \|V(INx) - V(ATEST_F)\| >= 0.05 mV.
     - Block bench ``tmux``: sense path 1.03 kOhm at slow, 1.18 kOhm at slow_hot (row mux_sense, plan 1.5 kOhm); atest at slow (row 4);
       pytest test_open_force_path_fails_the_run (pass).
   * - DR9
     - The .ac and .noise benches trusted an operating point nobody checked.
     - high
     - Every .ac and .noise bench checks its own operating point; exactly one unity crossing; a
       missing case fails the aggregate; dc refuses > 50 uV peak-to-peak.
     - Planted fault tests/faults/starve_bufl_bias.patch, caught by row psrr (signoff run, faults);
       pytest cases for a dead operating point and for none or two unity crossings (pass).
   * - DR10
     - The model would take its GBW with another load than the kick's.
     - medium
     - The block benches print GBW with Cdec + 4 pF (gbw_mhz) beside the PM with Cdec alone.
     - Rows bufh_gbw, bufm_gbw, bufl_gbw of the signoff run: worst 6.07 MHz bufh, 6.71 MHz bufm, 7.69 MHz bufl at fast (floor 4.9 MHz); bufh 4.65 MHz at slow_hot (X5). The model itself is the next
       issue's (signoff/pending: ketref:spec:model).
   * - case 1
     - A signed read error passes row 4 with an open sense path.
     - high
     - read_err_mv, settle_mv and settle150_mv are absolute values.
     - pytest test_open_sense_path_fails_row_4 (pass); planted fault tests/faults/open_sense_m.patch,
       caught by row readout (signoff run, faults).
   * - case 2
     - The assembled core layout was never checked or extracted: a short or an open between cells
       would pass every row.
     - high
     - The core has its schematic spice/ketref_core.spice and its own configuration
       signoff/ketref_core.toml (DRC, LVS, extraction, a row on the core's bench).
     - ``signoff run signoff/ketref_core.toml``: DRC clean, LVS matched (108 devices, 19 ports),
       core_vdiff 399.75 to 399.86 mV at typ, slow, fast (CI run of 54a0e8d); planted fault tests/faults/core_foot_to_vss.patch caught by LVS.
   * - case 3
     - Two opposite levels for an off T-switch's middle node in the plan.
     - high
     - The OUTx hold is built; the plan's VSS sentence is void.
     - Planted fault tests/faults/middle_node_to_vss.patch, caught by row vdiff (signoff run, faults).
   * - DR11
     - With the core listed flat, the block benches and the model would lose the buffers.
     - high
     - signoff/cells.toml lists the leaves, each drawn one with its own GDS cell; the core is never
       listed there and has its own configuration.
     - The signoff run runs the block benches on the extracted leaves (rows bufh_gbw ... mux_sense);
       the model's part waits for the next issue.
   * - DR12
     - A model taking gm_eff at the kick's size misses the 15% agreement by construction.
     - medium
     - The buffer block bench writes the small-signal GBW with Cdec + 4 pF and the output current
       against input error with OUT held (iout.wav), the model's two inputs.
     - Model bench: next issue (signoff/pending: ketref:spec:model).
   * - DR13
     - The crossings ran benches that could not show what each crossing stresses, and only once.
     - medium
     - Block benches print PM with Cdec alone, quiescent current and supply rejection; ``make
       crossings`` runs every block bench and dc, kick, pm, psrr and headroom at all ten crossings
       and records the commit.
     - doc/crossings.md, on commit fa411e6 (its working tree differed only in docs and the output folder of tools/mc.py) (after the last netlist change).
   * - DR14
     - A kept crossing as a project corner would run every locked row there.
     - medium
     - fast_low, fast_cold and slow_hot cases are rows on the locked corner with ``at``;
       signoff/ketref_crossings.toml holds the own corners (no case broke there, so no row).
     - Rows vdiff_fast_low, vmid_fast_low, settle_fast_low, psrr_fast_low, pm_fast_low, pm_fast_cold,
       settle150_slow_hot (stretch) of the signoff run: row 1 395.91 to 403.45 mV and row 2 -4.08 to 3.22 mV at fast_low (30 samples), settle 0.016 mV, psrr 58.3 dB, PM 66.5 deg at fast_low, PM 56.4 deg at fast_cold, settle150 0.145 mV at slow_hot: all met
   * - DR15
     - The ladder's foot on the buffers' VSS moves row 1 one for one (1.2 mV for 5 Ohm).
     - high
     - The ladder's foot BOT is its own port on its own lead, beside the core's VSS pin, joined to VSS
       only outside the core; its lead is drawn wide with 78 cuts a via level.
     - ``make layout`` prints 0.598 Ohm, 9.6 uV at 16 uA (typical resistances) and 0.946 Ohm, 15.1 uV
       (high-end), under 20 uV; planted fault core_foot_to_vss.patch (BOT strapped to VSS) caught by
       LVS of the core.
   * - X1
     - fast_low: bufh's pair in triode (Vds - Vdsat -0.131 V), loop gain 40.4 dB, 1.4 MHz; row 3
       6.83 mV; row 5 31.9 dB.
     - high
     - bufh's pair drains and cascode sources set by rppd drops; sources re-sized
       (doc/notes/bufh-pair-triode-fast-low.md).
     - Rows settle_fast_low, psrr_fast_low, pm_fast_low of the signoff run and crossings: settle_mv 0.016 mV, psrr 58.3 dB, PM 66.5 deg at fast_low; bufh loop gain 56.4 dB there (crossings)
   * - X2
     - fast_low and fast: the OTA's NMOS cascode mirror leaves saturation, A0 55 dB against 70.
     - medium
     - Folded-cascode first stage, PMOS second stage compensated through the cascode
       (doc/notes/ota-fast-cascode.md, ota-pmos-stage-psrr.md).
     - Row ota_a0 of the signoff run: 68.9 dB at fast, 67.4 dB at fast_low, 71.7 dB at typ (plan 70); three attempts in doc/attempts/ota-a0-fast-low-1.md to -3.md;
       in signoff/pending.
   * - X3
     - fast_cold: bufh's phase margin 49.0 deg once extracted (row 6).
     - high
     - A series rppd (about 0.35 kOhm) with VRHIGH's Cdec (doc/notes/bufh-pm-fast-cold-extracted.md).
     - Row pm_fast_cold of the signoff run: 56.4 deg worst of all loops at fast_cold (bufh 71.2 deg, doc/notes/bufh-pm-fast-cold-extracted.md)
   * - X4
     - slow_hot: the 150 ns stretch settling, 0.251 mV in the review's run.
     - medium
     - The Cdec series rppd of X3 and the OTA change of DR2.
     - Row settle150_slow_hot (stretch) of the signoff run: 0.145 mV, met (the OTA change of DR2 also helped); settle150 0.078 mV worst of the locked corners
   * - X5
     - slow_hot: bufh's unity gain with Cdec + 4 pF under the specification's 4.9 MHz settling
       floor (weak-inversion gm at ss and 95 C).
     - low
     - None yet: row 3 holds there with margin; in signoff/pending.
     - crossings, bufh.gbw_mhz at slow_hot: 4.65 MHz (floor 4.9 MHz); row 3 there 0.016 mV
   * - T1
     - The kit's KLayout deck never flags the wide-metal spacing rules (each wide line shields its own
       copy), so the sign-off DRC passes a 0.23 um gap between wide Metal2 lines.
     - medium
     - layout/rules.py measures LU.b and the wide-metal rules as the kit words them
       (doc/notes/rules-wide-metal-shielded.md).
     - pytest tests/test_rules.py (tie at 19 um passes, at 21 um fails; 0.23 um fails, 0.24 um passes;
       a GDS with no such layer fails); ``make rules`` on the core in ``make test``: 0 and 0.
   * - T2
     - signoff refuses a command bench that reads no netlist, so the core's rows lu_b and wide_metal
       of rules.py can't run under it.
     - medium
     - None in signoff (its own check); ``make rules`` stands in, in ``make test``.
     - signoff/pending rows ketref_core:spec:lu_b and ketref_core:spec:wide_metal (tool:).
