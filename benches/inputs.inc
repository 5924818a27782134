* ketref bench inputs, steady: the bandgap's 0.4 V through 10 kOhm into VBG and 5 uA into IBIAS.
VBGS vbgs 0 DC 0.4
RBG vbgs vbg 10k
IIB 0 ibias DC 5u
