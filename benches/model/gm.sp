* ketref model bench: each buffer's transconductance from INN against frequency at each input error, OUT held.
* Each IB at the current ketref_bias gives it (benches/model/bias.sp; tools/model_bench.py sets the values).
.param ib_h=5u ib_m=5u ib_l=5u
VDD vdd 0 DC {vdd}
XGH vdd 0 inph innh outh ibh ketref_bufh
IIBH vdd ibh DC {ib_h}
VOUTH outh 0 DC 0.8
VINNH innh 0 DC 0.8 AC 1
VINPH inph 0 DC 0.8
XGM vdd 0 inpm innm outm ibm ketref_bufm
IIBM vdd ibm DC {ib_m}
VOUTM outm 0 DC 0.6
VINNM innm 0 DC 0.6 AC 1
VINPM inpm 0 DC 0.6
XGL vdd 0 inpl innl outl ibl ketref_bufl
IIBL ibl 0 DC {ib_l}
VOUTL outl 0 DC 0.4
VINNL innl 0 DC 0.4 AC 1
VINPL inpl 0 DC 0.4
.save i(vouth) i(voutm) i(voutl) i(vinph) i(vinpm) i(vinpl)

.control
set wr_singlescale
set wr_vecnames
* input errors (V): the model's curve grid, -100 to +100 mV in 12.5 mV steps
let errs = vector(17) * 12.5e-3 - 0.1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let e = errs[$k]
  let vh = 0.8 + e
  let vm = 0.6 + e
  let vl = 0.4 + e
  alter vinph dc = $&vh
  alter vinpm dc = $&vm
  alter vinpl dc = $&vl
  ac dec 20 100k 1g
  let gh_re = real(i(vouth))
  let gh_im = imag(i(vouth))
  let gm_re = real(i(voutm))
  let gm_im = imag(i(voutm))
  let gl_re = real(i(voutl))
  let gl_im = imag(i(voutl))
  let ch_re = real(i(vinph))
  let ch_im = imag(i(vinph))
  let cm_re = real(i(vinpm))
  let cm_im = imag(i(vinpm))
  let cl_re = real(i(vinpl))
  let cl_im = imag(i(vinpl))
  wrdata gm_$k gh_re gh_im gm_re gm_im gl_re gl_im ch_re ch_im cm_re cm_im cl_re cl_im
  destroy
end
* at rest, 1 V ac on INP
alter vinph dc = 0.8
alter vinpm dc = 0.6
alter vinpl dc = 0.4
alter @vinnh[acmag] = 0
alter @vinnm[acmag] = 0
alter @vinnl[acmag] = 0
alter @vinph[acmag] = 1
alter @vinpm[acmag] = 1
alter @vinpl[acmag] = 1
ac dec 20 100k 1g
let ch_re = real(i(vinph))
let ch_im = imag(i(vinph))
let cm_re = real(i(vinpm))
let cm_im = imag(i(vinpm))
let cl_re = real(i(vinpl))
let cl_im = imag(i(vinpl))
wrdata gm_in ch_re ch_im cm_re cm_im cl_re cl_im
.endc
.end
