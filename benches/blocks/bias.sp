* ketref_bias block bench: each output's current over its port's range, and the master branch's supply current
VDD vdd 0 DC {vdd}
IIB 0 ibias DC 5u
VEN en 0 DC {vdd}
VENB enb 0 DC 0
XDUT vdd 0 ibias iota ibh ibm ibl ibt en enb ketref_bias
VMBT ibt pibt DC 0
BIBT pibt 0 V = 0.35 + 0.2 * v(s)
VS s 0 DC 0
BIOTA piota 0 V = {vdd} - 0.7 + 0.25 * v(s)
BIBL pibl 0 V = {vdd} - 0.7 + 0.25 * v(s)
BIBH pibh 0 V = 0.35 + 0.2 * v(s)
BIBM pibm 0 V = 0.35 + 0.2 * v(s)
VMOTA piota iota DC 0
VMBL pibl ibl DC 0
VMBH ibh pibh DC 0
VMBM ibm pibm DC 0

.control
set wr_singlescale
set wr_vecnames
dc vs 0 1 0.05
let iota_ua = i(vmota) * 1e6
let ibl_ua = i(vmbl) * 1e6
let ibh_ua = i(vmbh) * 1e6
let ibm_ua = i(vmbm) * 1e6
let own_ua = (-i(vdd) - i(vmbh) - i(vmbm) - i(vmbt)) * 1e6
wrdata bias.wav iota_ua ibl_ua ibh_ua ibm_ua own_ua
.endc
.end
