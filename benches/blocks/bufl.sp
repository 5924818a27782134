* ketref_bufl block bench: offset, quiescent current, loop gain and PM with Cdec, GBW with Cdec + 4 pF,
* supply rejection, output current against input error, gate charge and settling of a DAC kick.
* VRLOW at 0.4 V; the DAC comes from VRHIGH (0.8 V), the largest kick that VRLOW sees. IB is a PMOS
* diode: the 5 uA is drawn out of it.
.param vin=0.4 vpre=0.8
XDUT vdd 0 inp inn out ib ketref_bufl
IIB ib 0 DC 5u
XHOLD vdd2 0 inp2 hold hold ib2 ketref_bufl
IIB2 ib2 0 DC 5u
XCd out 0 cap_cmim w=57.7u l=57.7u m=4
.include benches/blocks/buffer.inc
.end
