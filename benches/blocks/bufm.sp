* ketref_bufm block bench: offset, quiescent current, loop gain and PM with Cdec, GBW with Cdec + 4 pF,
* supply rejection, output current against input error, gate charge and settling of a DAC kick.
* VRMID at 0.6 V; the DAC comes from VRHIGH (0.8 V), a kick of 0.2 V on the 4 pF.
.param vin=0.6 vpre=0.8
XDUT vdd 0 inp inn out ib ketref_bufm
IIB vdd ib DC 5u
XHOLD vdd2 0 inp2 hold hold ib2 ketref_bufm
IIB2 vdd2 ib2 DC 5u
XCd out 0 cap_cmim w=57.7u l=57.7u m=4
.include benches/blocks/buffer.inc
.end
