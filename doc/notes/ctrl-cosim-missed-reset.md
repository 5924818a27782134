# ctrl: under d_cosim the controller missed a reset held low from t = 0

**Failure.** The first d_cosim deck (a probe of the atest bench's tester sequence) held RST_N low from
t = 0 to 100 ns, as the PWL bench before it did. Icarus, inside ngspice, never reset the controller:
its debug print showed TAP_EN, TST_EN, sel and nbits at X through the whole run, and after the H word
the outputs went to TAP_EN = x11, TST_EN = x00. The dac bridges turned each X into their undefined level on the
switch drivers.

**Cause.** d_cosim's Icarus shim sets every input to 0 when the simulation starts, before the
`always_ff @(posedge TCK or negedge RST_N)` process waits on its events, and the bridge then keeps
RST_N at 0: no falling edge ever reaches the process. A reset that is low from power-up is a level in
silicon, but an edge in the RTL's event model.

**Fix.** The tester's RST_N in benches/atest.sp starts high for 1 ns and falls at 2 ns; the controller
resets then, and tools/post.py checks the controller's state in every hold window from the waveform,
so a controller left in X yields no figure. The reset test (tb/ketref_ctrl_reset_tb.sv) first checks
that the outputs are X before any reset, so its X detector is known to see X.
