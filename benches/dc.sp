jormash dc: whole circuit on transistors, DC input u = 0.3, triangular-window mean
* Row dc_accuracy: 256 cycles of the combined stream after 32 settling cycles, averaged
* with the 128-by-128 triangular window (jormash_meas.window, run as this bench's post),
* minus u; offset untrimmed. Row analog_power: the supply's mean power over the
* converting run. Source of every figure: transistors (schematic netlists of the blocks, the
* trim array's extraction).
.param tramp={6*T} code=16 u=0.3 nsettle=32 nwin=256
.include include/surround.sp
.include include/combiner.sp
* Input: vcm +- u*Vref/2, 100 ohm per side, 2 pF to ground; ramps with the supply.
Vinp vinp_s 0 pwl(0 0 {tramp} {vcmv+u*(vrefpv-vrefnv)/2})
Rinp vinp_s vinp 100
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} {vcmv-u*(vrefpv-vrefnv)/2})
Rinn vinn_s vinn 100
Cinn vinn 0 2p
* Values that the control section and the post script need.
.csparam tstep={T/4} tstop={tramp+(nsettle+nwin+1)*T} tpow={tramp+nsettle*T}
.csparam first={tramp+(nsettle+0.75)*T} vddc={vdd} uc={u}
.control
set num_threads=1
* ngspice tightens trtol to 1 once the deck holds XSPICE devices (the combiner and its bridges).
* That is kept: with trtol 7 the windowed mean moved by 0.02 FS (design notes).
save yo2 yo1 yo0 y1 vdda#branch
tran $&tstep $&tstop
meas tran idda avg i(Vdda) from=$&tpow to=$&tstop
let power = -idda*vddc*1e3
echo "analog_power_mw = $&power"
echo "period = 3.90625e-07" > dc.params
echo "first = $&first" >> dc.params
echo "vdd = $&vddc" >> dc.params
echo "u = $&uc" >> dc.params
linearize yo2 yo1 yo0 y1
wrdata stream.txt yo2 yo1 yo0 y1
.endc
.end
