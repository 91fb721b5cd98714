jormash ytiming: y1 and y2 against clk's falling edge, the logic's capturing edge
* ---------------------------------------------------------------------------
* ytiming.sp: y1 and y2 timing at the macro's pins
* ---------------------------------------------------------------------------
* The logic (rtl/jormash_dig.sv) registers y1 and y2 on clk's falling edge: clk is the macro's
* own pin, so the logic needs no analog port, and y1 and y2 change a few ns after clk's rising
* edge, half a period from the capturing edge on either side. Figures: y_setup_ns, the smallest
* time from a change of y1 or y2 to the next falling edge of clk at the macro's pin; y_hold_ns,
* the smallest time from a falling edge to the next change; y_delay_min_ns and y_delay_max_ns,
* each change's delay after the rising edge before it. Source: transistors.

.param tramp={6*T} code=16 u=0.3 nsettle=4 nmeas=20
.include include/surround.sp

* input
Vinp vinp_s 0 pwl(0 0 {tramp} {vcmv+u*(vrefpv-vrefnv)/2})
Rinp vinp_s vinp 100
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} {vcmv-u*(vrefpv-vrefnv)/2})
Rinn vinn_s vinn 100
Cinn vinn 0 2p

* logic's input load beyond the surroundings' 10 fF
* 15 fF more a pin: the input buffer that the flow puts on each port (under 5 fF in the
* kit's Liberty) and up to 150 um of route from the macro's pin to the logic at about
* 0.1 fF/um. A heavier load only moves the change later, toward the next capturing edge.
Cyl1 y1 0 15f
Cyl2 y2 0 15f

* Truncation tolerance 1, as in the decks that hold the combiner: at the default the
* latches of y1 and y2 flipped in one long step across clk's edge and back half a period later.
.option trtol=1

.csparam tstep={T/4} tstop={tramp+(nsettle+nmeas)*T} tstart={tramp+nsettle*T}
.csparam vddc={vdd} cycles={tramp/T+nsettle+nmeas}
.control
set num_threads=1
save clk y1 y2
tran $&tstep $&tstop
echo "vdd = $&vddc" > ytiming.params
echo "start = $&tstart" >> ytiming.params
wrdata ytiming.txt clk y1 y2
echo "cycles = $&cycles"
rusage time
.endc
.end
