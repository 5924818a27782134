* ketref_bufh block bench at 0.8 V, the DAC from VRLOW (0.4 V): the buffer's plan figures (benches/blocks/buffer.inc)
.param vin=0.8 vpre=0.4 rtap=2.7k
* rtap: the tap switch's Ron (XTAPH at slow, 0.8 V, spice/ketref_tmux.spice)
XDUT vdd 0 inp inn out ib ketref_bufh
IIB vdd ib DC 5u
XHOLD vdd2 0 inp2 hold hold ib2 ketref_bufh
IIB2 vdd2 ib2 DC 5u
* Cdec with its series rppd, as in ketref.spice
XCd cd 0 cap_cmim w=57.7u l=57.7u m=4
XRd out cd 0 rppd w=5u l=6u b=0 m=1
.include benches/blocks/buffer.inc
.end
