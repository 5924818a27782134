* ketref model bench: the current ketref_bias gives each follower's own bias diode, 5 uA into IBIAS, EN high,
* each follower at rest (INP and OUT = INN held at its reference), and the current it gives the test mux's
* follower bias (IBT). The buffer block benches and the mux's feed their IB and IBT an ideal 5 uA; the chip's
* followers get this, and their settling follows it (doc/notes/model-bias-current.md), as the mux's supply
* current does (doc/notes/model-supply-current.md).
VDD vdd 0 DC {vdd}
IIB 0 ibias DC 5u
VEN en 0 DC {vdd}
VENB enb 0 DC 0
XBIAS vdd 0 ibias iota ibh ibm ibl ibt en enb ketref_bias
* the OTA's port on its diode's level (its own branch: it does not load the followers')
VIOTA iota 0 DC {vdd - 0.7}
* the test mux in normal mode (taps on, force and sense paths off, pads unbonded) on the references: IBT
* into its own follower bias diode through a 0 V meter
VMT ibt ibt_d DC 0
XT vdd 0 refh refm refl refh refm refl refh refm refl atf ats vdd vdd vdd 0 0 0 0 0 0 ibt_d ketref_tmux
RATF atf 0 1e9
RATS ats 0 1e9
* each follower on its own port through a 0 V meter (positive: its diode's current, sourced into bufh's and
* bufm's NMOS diodes, sunk out of bufl's PMOS diode)
VMH ibh ibh_d DC 0
VMM ibm ibm_d DC 0
VML ibl_d ibl DC 0
XH vdd 0 refh refh refh ibh_d ketref_bufh
XM vdd 0 refm refm refm ibm_d ketref_bufm
XL vdd 0 refl refl refl ibl_d ketref_bufl
VREFH refh 0 DC 0.8
VREFM refm 0 DC 0.6
VREFL refl 0 DC 0.4
.save i(vmh) i(vmm) i(vml) i(vmt)

.control
set wr_singlescale
set wr_vecnames
* from the operating point, a transient to rest: the currents are the last microsecond's mean (tools/model_bench.py)
tran 10n 4u 0 10n
linearize
let ib_h = i(vmh)
let ib_m = i(vmm)
let ib_l = i(vml)
let ib_t = i(vmt)
wrdata bias.wav ib_h ib_m ib_l ib_t
.endc
.end
