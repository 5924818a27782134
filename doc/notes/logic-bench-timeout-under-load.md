# Logic bench: its 600 s guard ended the controller's bench on a loaded machine

**Failure.** In `.ci/run` on a clean clone of 673e8f2, run beside `make crossings` and `make mc` (load
about 18 on 8 cores), the sign-off row logic gave no value: "run_logic: ketref_ctrl_tb: simulation exited
with 124", the `timeout 600` of tb/run_logic.sh. Run again by hand under the same load, ketref_ctrl_tb had
used 4.6 CPU-minutes in 9.2 minutes and had not finished.

**Cause.** The guard, not the bench: ketref_ctrl_tb's length is its simulated time (the model's 0.1 ns
steps through the offset tests, the reference reads and a wake-up), a few CPU-minutes, and a machine
shared by other runs gives it half a core or less. Nothing in the model or the bench changed its length
in this step (the model gained IQ_TMUX, a sum).

**Fix.** The guard is 1800 s, the limit that signoff itself puts on a bench run; it still turns a hang into
a failure. The final `.ci/run` ran alone on the machine.
