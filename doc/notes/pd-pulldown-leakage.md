# Power-down: 1u/1u pull-downs leaked 13 nA at fast

**Failure.** The first pull-downs of VOTA and the references (NMOS 1u/1u, gate at VSS in normal mode)
leak 13.4 nA each at fast (ff, 95 C) with 0.8 V across (op of the device alone, kit models; build/hA/diag/
leak), and the bias block's first switches (NMOS 1u/0.5u) 12 nA at 0.55 V, 0.24% of a 5 uA output.
**Cause.** The ff model's long NMOS leak more than its short ones (0.13 um: 1.9 nA per um of width;
1 um: 13 nA; 0.5 um: 14 nA), so a long L bought nothing.
**Fix.** NMOS switches of 0.3u/0.13u: 0.56 nA at 0.8 V and 0.46 nA at 0.55 V at fast, with ~60 uA of
on-current at slow (20 pF emptied in ~0.3 us). PMOS switches stay 1u/0.5u (0.46 nA at fast; the
0.3u/0.13u PMOS leaks 1.3 nA).
