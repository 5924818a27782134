* ketref_ladder: rppd divider from the OTA output to ground, VOTA = 0.8 V at TOP.
* Four equal units Ru = 12.5 kOhm (typ), 50 kOhm in all: 16 uA at 0.8 V.
* TOP - T06 - MID - T02 - BOT; MID is the OTA's feedback tap (beta = 1/2). BOT, the foot, carries the
* ladder's 16 uA alone on its own strap to the core's VSS pin (DR15); VSS is the bars' body.
* VRHIGH - VRLOW = VBG * (Ru1 + Ru2) / (Ru3 + Ru4): the ratio of two unit pairs sets row 1.
*
* Each unit is 4 series segments of w = 5u, l = 60u (3.13 kOhm each at typ, 260 Ohm/sq
* plus end contacts), so a layout can interdigitate the 16 segments A B C D A B C D ...
* Size for matching: the kit's rppd sheet mismatch is 1.5 % / sqrt(W L / um^2) per bar;
* 4 x 300 um^2 per unit gives sigma(Ru)/Ru = 0.043 % and sigma(Ru_i/Ru_j) = 0.061 %
* (limit 0.1 %). The bars' thermal noise is set by Ru, their 1/f noise by area, which the
* same width keeps low: 18 uVrms in VOTA - MID from 10 Hz to 1 MHz with the 40 pF Cu
* (1/f corner ~100 Hz).
* Layout (not in this netlist): one dummy bar of the same w, l at each end of the row,
* tied to VSS; all bars in one direction, the bridging Cu caps are drawn outside this cell.
* Bodies (third node) to VSS.

.subckt ketref_ladder TOP T06 MID T02 BOT VSS
* unit 1: TOP to T06
XRA1 TOP  na1  VSS rppd w=5u l=60u b=0 m=1
XRA2 na1  na2  VSS rppd w=5u l=60u b=0 m=1
XRA3 na2  na3  VSS rppd w=5u l=60u b=0 m=1
XRA4 na3  T06  VSS rppd w=5u l=60u b=0 m=1
* unit 2: T06 to MID
XRB1 T06  nb1  VSS rppd w=5u l=60u b=0 m=1
XRB2 nb1  nb2  VSS rppd w=5u l=60u b=0 m=1
XRB3 nb2  nb3  VSS rppd w=5u l=60u b=0 m=1
XRB4 nb3  MID  VSS rppd w=5u l=60u b=0 m=1
* unit 3: MID to T02
XRC1 MID  nc1  VSS rppd w=5u l=60u b=0 m=1
XRC2 nc1  nc2  VSS rppd w=5u l=60u b=0 m=1
XRC3 nc2  nc3  VSS rppd w=5u l=60u b=0 m=1
XRC4 nc3  T02  VSS rppd w=5u l=60u b=0 m=1
* unit 4: T02 to VSS
XRD1 T02  nd1  VSS rppd w=5u l=60u b=0 m=1
XRD2 nd1  nd2  VSS rppd w=5u l=60u b=0 m=1
XRD3 nd2  nd3  VSS rppd w=5u l=60u b=0 m=1
XRD4 nd3  BOT  VSS rppd w=5u l=60u b=0 m=1
.ends ketref_ladder
