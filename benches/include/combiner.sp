* ---------------------------------------------------------------------------
* combiner.sp: the combiner as logic in the whole-circuit decks
* ---------------------------------------------------------------------------
* rtl/combiner.sv, built by 'make rtl' into build/rtl/combiner.vvp, runs in d_cosim with
* Icarus, fed by y1 and y2. Its clock is the bench node at the macro's clk pin, whose falling
* edge the logic takes: y1 and y2 change a few ns after clk rises and hold for the rest of the
* period. Its reset is released when the supply ramp ends. Outputs yo2 yo1 yo0 are the signed
* word's bits.
* Bridge thresholds at vdd/2 and delays of 1 ps, since XSPICE's default is 1 ns a bridge and
* gate. The output bridge's 1 ns edges end long before the post script samples the word at 0.75 T.
Vrstn rstn 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})
abrin [clk rstn y1 y2] [dclk drstn dy1 dy2] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
acomb [dclk drstn dy1 dy2] [dyo2 dyo1 dyo0] combiner_icarus
.model combiner_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/combiner.vvp"] delay=1e-12
abrout [dyo2 dyo1 dyo0] [yo2 yo1 yo0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
