jormash tone: whole circuit on transistors, -6 dBFS tone at an odd coherent bin
* Row transistor_sndr (typical only): u = 0.5 (-6 dBFS) at bin 3 of a 1024-cycle record
* (7500 Hz, the odd bin nearest 5 kHz beside 2500 Hz; review R1: an odd bin coprime with the
* record, never exactly 5 kHz, which is bin 2),
* after 64 discarded cycles; mid trim code 16; noiseless transient. SNDR over the 20 kHz band
* (bins 0-8) from the Hann-windowed record (jormash_meas.spectrum, run as this bench's post).
* Record length (review R4): a whole-circuit cycle takes 1.7 s at tt (the dc bench's run), so
* the architecture's 4096-cycle record would take about two hours; 1024 cycles take about 31
* minutes, and no shorter record leaves noise bins in the band beside the tone's and DC's.
* Source of the figure: transistors.
.param tramp={6*T} code=16 amp=0.5 nbin=3 nrec=1024 nskip=64
.param fin={nbin/(nrec*T)}
.include include/surround.sp
.include include/combiner.sp
* Input: vcm +- u(t)*Vref/2, 100 ohm per side, 2 pF to ground; the DC part ramps with the
* supply, the tone starts at t = 0.
Vinpdc vinp_d 0 pwl(0 0 {tramp} {vcmv})
Vinp vinp_s vinp_d sin(0 {amp*(vrefpv-vrefnv)/2} {fin} 0 0 0)
Rinp vinp_s vinp 100
Cinp vinp 0 2p
Vinndc vinn_d 0 pwl(0 0 {tramp} {vcmv})
Vinn vinn_s vinn_d sin(0 {-amp*(vrefpv-vrefnv)/2} {fin} 0 0 0)
Rinn vinn_s vinn 100
Cinn vinn 0 2p
.csparam tstep={T/4} tstop={tramp+(nskip+nrec+1)*T}
.csparam first={tramp+(nskip+0.75)*T} vddc={vdd} nrecc={nrec} nbinc={nbin}
.control
set num_threads=1
* ngspice tightens trtol to 1 once the deck holds XSPICE devices (the combiner and its bridges).
* That is kept: with trtol 7 the windowed mean moved by 0.02 FS (design notes).
save yo2 yo1 yo0 y1
tran $&tstep $&tstop
echo "period = 3.90625e-07" > tone.params
echo "first = $&first" >> tone.params
echo "vdd = $&vddc" >> tone.params
echo "length = $&nrecc" >> tone.params
echo "bin = $&nbinc" >> tone.params
echo "osr = 64" >> tone.params
linearize yo2 yo1 yo0 y1
wrdata stream.txt yo2 yo1 yo0 y1
.endc
.end
