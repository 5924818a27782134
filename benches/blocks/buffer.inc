* Block bench fixture of one reference buffer, included by bufh.sp, bufm.sp and bufl.sp (tools/post.py buffer).
VDD vdd 0 DC {vdd} AC 0
* INP through the tap switch's on-resistance, as in the circuit (the tap's RC and the kick-back it
* passes back onto INP; the mux's tap lists its Ron at slow): rtap from the buffer's deck
VIN vsrc 0 DC {vin}
RTAP vsrc inp {rtap}
VLOOP out inn DC 0 AC 0
XCl out cl cap_cmim w=51.6u l=51.6u m=1
RL cl 0 1e12
.param tk=2u
XCk ck 0 cap_cmim w=51.6u l=51.6u m=1
VPRE pre 0 DC {vpre}
SPRE pre ck spre 0 swideal
SKICK out ck skick 0 swideal
VSPRE spre 0 PWL(0 1 {tk-2n} 1 {tk-1.9n} 0)
VSKICK skick 0 PWL(0 0 {tk} 0 {tk+0.1n} 1)
.model swideal sw vt=0.5 vh=0 ron=10 roff=1e12
VDD2 vdd2 0 DC {vdd}
VIN2 inp2 0 DC {vin}
VHOLD hold 0 DC {vin}
.csparam vin_c={vin}
.csparam vlo={vin-0.1}
.csparam vhi={vin+0.1}
.csparam tstop={tk+400n}
.csparam tstart={tk-1.5u}
.save v(out) v(inp) v(inn) v(inp2) v(ck) i(vin) i(vdd) i(vhold)

.control
set wr_singlescale
set wr_vecnames
op
let offset_mv = (v(out) - v(inp)) * 1e3
let iq_ua = -i(vdd) * 1e6
echo "offset_mv $&offset_mv" > block.txt
echo "iq_ua $&iq_ua" >> block.txt
* loop gain with Cdec alone, then with Cdec + 4 pF
alter @vloop[acmag] = 1
ac dec 20 1 1g
let tre = real(-v(out) / v(inn))
let tim = imag(-v(out) / v(inn))
wrdata loop.wav tre tim
alter rl = 1e-3
ac dec 20 1 1g
let tre = real(-v(out) / v(inn))
let tim = imag(-v(out) / v(inn))
wrdata loop24.wav tre tim
alter rl = 1e12
alter @vloop[acmag] = 0
* supply rejection of the closed follower
alter @vdd[acmag] = 1
ac dec 10 1 100k
let vre = real(v(out))
let vim = imag(v(out))
wrdata psrr.wav vre vim
alter @vdd[acmag] = 0
* class-AB output current against input error, OUT held (positive: sourced out of OUT)
dc vin2 $&vlo $&vhi 1m
let dv_mv = (v(inp2) - vin_c) * 1e3
let iout_ua = i(vhold) * 1e6
wrdata iout.wav iout_ua dv_mv
* the kick: gate charge drawn from INP's source, and the follower's own settling. The charge is
* integrated on ngspice's own time points, before linearize: the kick's current lasts a fraction of
* a nanosecond: with an ideal source, its integral sampled at 0.2 ns read bufl's charge as 3.2 fC
* where a run at 0.02 ns steps gives 4.5 fC
tran 0.1n $&tstop $&tstart 0.2n
let qin = integ(-i(vin))
linearize
let vout = v(out)
let vck = v(ck)
wrdata kick.wav vout vck qin
.endc
