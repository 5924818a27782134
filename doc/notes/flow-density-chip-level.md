# flow: the kit's density rules on the controller's 140 um block

**Failure.** The first run of the kit's DRC (run_drc.py, its default tables) on the routed ketref_ctrl gave 7
violations, all of them global density: Activ 12.5 % (min 35 %), GatPoly 10.6 % (min 15 %), Metal1 to
Metal5 10.7 to 22 % (min 35 %); no spacing, width or enclosure fault (the antenna table, run since, is clean too).

**Cause.** The rules AFil.g, GFil.g and M1.j to M5.j hold for the chip's whole area. The flow's own
metal fill (USE_FILL) adds little on a core of 100 um holding 2549 um2 of cells (64 after synthesis, with buffers and hold cells added), and the kit's filler
(libs.tech/klayout/tech/scripts/filler.py) fills only inside the seal ring (EdgeSeal), so on a block it
adds nothing: a second DRC run on its output gave the same 7. Run over the block inside a temporary
frame of EdgeSeal (a trial outside the flow), the filler reached Activ 35.8 %, GatPoly 23.8 % and
Metal1 to Metal5 32.4, 36.2, 30.0, 35.7 and 36.5 %: Metal1 and Metal3 still short, as a 100 um core of
power rails and cells leaves little room for fill.

**Fix.** flow/run.sh runs the kit's DRC with --no_density: every width, space, enclosure, pin, offgrid
and antenna rule stays, the chip-wide density rules are met by the chip's own fill inside its seal ring.
That is also what signoff's DRC of the drawn analog leaves judges (it runs no density deck). Open: the
chip's assembly must run the density table after its fill.
