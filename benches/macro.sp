jormash macro: whole circuit on transistors at the picked trim code, DC input u = 0.3
* ---------------------------------------------------------------------------
* macro.sp: whole circuit at one trim code, DC input
* ---------------------------------------------------------------------------
* benches/macro.py sets code and nsettle on their own lines before the run.
.param tramp={6*T} u=0.3 nwin=256
.param code=16
.param nsettle=8
.include include/surround.sp
.include include/combiner.sp

* Input: vcm +- u*Vref/2, 100 ohm per side, 2 pF to ground; ramps with the supply
Vinp vinp_s 0 pwl(0 0 {tramp} {vcmv+u*(vrefpv-vrefnv)/2})
Rinp vinp_s vinp 100
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} {vcmv-u*(vrefpv-vrefnv)/2})
Rinn vinn_s vinn 100
Cinn vinn 0 2p

* Values for the control section and the post
.csparam tstep={T/4} tstop={tramp+(nsettle+nwin+1)*T} tpow={tramp+nsettle*T}
.csparam first={tramp+(nsettle+0.75)*T} vddc={vdd} uc={u} codec={code}

.control
set num_threads=1
* ngspice tightens trtol to 1 once the deck holds XSPICE devices (the combiner and its bridges).
* That is kept: with trtol 7 the windowed mean moved by 0.02 FS.
save yo2 yo1 yo0 y1 y2 xdut.v1p xdut.v1n xdut.v2p xdut.v2n vdda#branch
tran $&tstep $&tstop
meas tran idda avg i(Vdda) from=$&tpow to=$&tstop
let power = -idda*vddc*1e3
echo "analog_power_mw = $&power"
echo "period = 3.90625e-07" > macro.params
echo "first = $&first" >> macro.params
echo "vdd = $&vddc" >> macro.params
echo "u = $&uc" >> macro.params
echo "code = $&codec" >> macro.params

* States on the simulator's own time points, before linearize replaces the plot
wrdata states.txt xdut.v1p xdut.v1n xdut.v2p xdut.v2n y1 y2
linearize yo2 yo1 yo0 y1
wrdata stream.txt yo2 yo1 yo0 y1
.endc
.end
