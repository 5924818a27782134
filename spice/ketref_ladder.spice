* ketref_ladder: rppd divider of four equal 12.5 kOhm units from TOP (VOTA, 0.8 V) down to its own foot BOT.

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
