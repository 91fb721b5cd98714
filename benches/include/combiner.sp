* The combiner (rtl/combiner.sv, built by 'make rtl' into build/rtl/combiner.vvp) as logic
* in the run: d_cosim with Icarus, fed by y1 and y2. Its clock is the macro's own phase
* phi2 (clkgen's output inside the macro, node xdut.phi2) through a bridge: y1 and y2 are
* valid from phi2's rising edge to the next phi1 (the comparators decide at phi1's rising
* edge and their latches hold through phi2). Its reset is released when the supply ramp
* ends. Outputs yo2 yo1 yo0: the signed word's bits.
* Bridge thresholds at vdd/2 and delays of 1 ps (XSPICE's default is 1 ns a bridge and gate);
* the output bridge's 1 ns edges end long before the post script samples the word at 0.75 T.
Vrstn rstn 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})
abrin [xdut.phi2 rstn y1 y2] [dclk drstn dy1 dy2] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
acomb [dclk drstn dy1 dy2] [dyo2 dyo1 dyo0] combiner_icarus
.model combiner_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/combiner.vvp"] delay=1e-12
abrout [dyo2 dyo1 dyo0] [yo2 yo1 yo0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
