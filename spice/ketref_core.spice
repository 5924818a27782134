* ketref_core: the drawn core, the three reference buffers and the ladder (layout/ketref_core.py).
.include ketref_bufh.spice
.include ketref_bufm.spice
.include ketref_bufl.spice
.include ketref_ladder.spice

.subckt ketref_core VDD VSS INP_H INN_H OUT_H IB_H INP_M INN_M OUT_M IB_M INP_L INN_L OUT_L IB_L
+ TOP T06 MID T02 BOT
Xbufh VDD VSS INP_H INN_H OUT_H IB_H ketref_bufh
Xbufm VDD VSS INP_M INN_M OUT_M IB_M ketref_bufm
Xbufl VDD VSS INP_L INN_L OUT_L IB_L ketref_bufl
Xlad TOP T06 MID T02 BOT VSS ketref_ladder
.ends ketref_core
