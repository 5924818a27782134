# Buffer block benches: the gate charge read low, INP on an ideal source (mended)

**Failure.** The buffer block benches drove INP from an ideal source and integrated the current it
delivered on the waveform linearized at 0.2 ns. bufl's gate charge per kick read 3.17 fC at typ (row
bufl_qgate, at most 5 fC). The same deck at 0.02 ns steps gave 4.50 fC, and with the tap switch's
7 kOhm in series with INP 5.25 fC (`signoff sim signoff/ketref.toml bufl --corner typ --samples 0` on
scratch copies of the bench, 739b0a1's netlists).
**Cause.** Two things. An ideal source delivers the kick-back in a spike of a fraction of a nanosecond,
which the 0.2 ns samples cut short. And on the chip INP hangs on the tap switch (spice/ketref_tmux.spice:
2.7, 3.3 and 7 kOhm for H, M and L at slow). The pair couples the kick on OUT onto INP and the switch
drains it with its own RC, so the loop answers a moving INP.
**Fix.** INP is driven through rtap, the tap's Ron at slow, in each buffer's deck. The charge is
integrated by ngspice on its own time points (`integ` before `linearize`). bufl then reads 5.17 / 5.45 /
4.90 fC at typ / slow / fast, and bufm 4.00 / 4.40 / 3.72 fC (extracted cells of 739b0a1). bufl's row is
now missed at typ and slow, and the class-AB stage has to mend it (DR22). The same change moved the block
benches' pm_deg by 0.9 to 3.3 deg down (bufl at slow: 63.7 to 60.4 deg) and psrr_db by up to 5 dB down: INP is
no longer an AC ground.
