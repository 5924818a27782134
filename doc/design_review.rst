Second review of the plan: cases and what became of them
========================================================

The cases below came from a second reading of the plan and the specification (the architecture's
"Test mode", "Blocks" and "Layout" sections, and the specification's binding rows 4 and the model).
Each entry says, in the project's words, what the case was, whether it held for the plan, and where
the project now answers it. Figures name the run that made them.

1. A signed read error passes row 4 with an open sense path
-----------------------------------------------------------

Held for the plan. Row 4 has only an upper bound, and the natural signed difference of the read offset
(V(ATEST_S) - V(ATEST_F)) and the pin offset (V(OUTx) - V(INx)) is negative whenever the tester's
current pulls ATEST_S down; an open sense switch (ATEST_S at 0 V, about -800 mV) would pass.

Fixed. ``tools/measure.py`` reports ``read_err_mv`` as the absolute difference, and ``settle_mv`` and
``settle150_mv`` as the largest absolute deviation from idle. The pytest case
``test_open_sense_path_fails_row_4`` feeds an open sense path (ATEST_S at 0 V) and requires a figure
above the limit; ``test_open_force_path_fails_the_run`` requires that a force path that does not
conduct gives no figure. A reading still on its way counts at its worst over the last microsecond of
its hold window. The case stays in the project's configuration as the planted fault
``tests/faults/open_sense_m.patch`` (VRMID's sense gate never closes), which the signoff run on commit
f59f0ea catches on the readout row. The model's ``settle_err_pct`` is not built yet: its row in
``signoff/pending`` carries the rule that it is the absolute relative difference.

2. The assembled core layout is never checked or extracted
----------------------------------------------------------

Held for the plan: ``signoff/ketref.toml`` lists only leaf cells, and the benches join extracted
leaves through the ideal wires of ``spice/ketref.spice``, so a short or an open between cells in the
core would pass every row.

Not built yet (no cell is drawn in this issue). The rule stands in the pending row ``layout``: the
drawn core gets a schematic ``ketref_core`` of the three buffers and the ladder with the straps that
close the buffers' loops, is listed with its GDS for DRC, LVS and extraction, and the extracted rows
run on that core netlist, with the supply and ground resistance between the cells.

3. Two opposite levels for an off T-switch's middle node
--------------------------------------------------------

Held for the plan: the block table holds an off T-switch's middle node at its buffer's output OUTx,
while the last sentence of the second paragraph of "Test mode" shunts it to VSS in normal mode.
Building both would short every reference to VSS; building the VSS version leaks from the ladder taps
at fast.

Fixed. ``spice/ketref_tmux.spice`` holds every off T-switch's middle node at its own OUTx in both
modes, and has no path from a middle node to VSS; the VSS sentence of the plan is not built. The
case stays in the project's configuration as the planted fault ``tests/faults/middle_node_to_vss.patch``,
which builds that sentence for VRHIGH's force T-switch beside its hold at OUTH: the dc bench at typ
then gives VRHIGH - VRLOW = 348.5 mV (``signoff sim ... dc --corner typ --samples 0`` on the patched
copy), and the signoff run on commit f59f0ea catches it on row 1. The plan
itself is a locked document that the project can't edit; this entry is the project's record that the
sentence is void. The dc run at fast with and without the test mux shows the leakage the OUTx hold
leaves: 0.03 mV on VRHIGH - VRLOW (``docs/review.md``, DR1).
