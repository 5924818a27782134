* ketref_bufm block bench at 0.6 V, the DAC from VRHIGH (0.8 V): the buffer's plan figures (benches/blocks/buffer.inc)
.param vin=0.6 vpre=0.8 rtap=3.3k
* rtap: the tap switch's Ron (XTAPM at slow, 0.6 V, spice/ketref_tmux.spice)
XDUT vdd 0 inp inn out ib ketref_bufm
IIB vdd ib DC 5u
XHOLD vdd2 0 inp2 hold hold ib2 ketref_bufm
IIB2 vdd2 ib2 DC 5u
XCd out 0 cap_cmim w=57.7u l=57.7u m=4
.include benches/blocks/buffer.inc
.end
