* ketref_core block bench: the drawn core alone, ladder TOP held at 0.8 V, rows 1 and 2 and its supply current
VDD vdd 0 DC {vdd}
VTOP top 0 DC 0.8
IIBH vdd ibh DC 5u
IIBM vdd ibm DC 5u
IIBL ibl 0 DC 5u
XDUT vdd 0 top outh outh ibh t06 outm outm ibm mid outl outl ibl top t06 mid t02 0 ketref_core

.control
op
let vdiff_mv = (v(outh) - v(outl)) * 1e3
let vmid_err_mv = (v(outm) - 0.5 * (v(outh) + v(outl))) * 1e3
let idd_ua = -i(vdd) * 1e6
echo "vdiff_mv = $&vdiff_mv"
echo "vmid_err_mv = $&vmid_err_mv"
echo "idd_ua = $&idd_ua"
.endc
.end
