* The macro's surroundings as the architecture's pin table gives them, shared by the
* whole-circuit benches (dc, tone, startup). Every source ramps up with the supply over
* tramp, so a transient starts from all-zero and never from an undefined operating point.
* The including deck sets: tramp, code (trim code 0..31), and the input sources.
.param T=390.625n vcmv=0.8 vrefpv=1.2 vrefnv=0.4
.include ../../cells/jormash_mod.spice

xdut vinp vinn clk ibias vrefp vrefn vcm t0 t1 t2 t3 t4 y1 y2 vdda 0 jormash_mod

* Supply: analog power is measured in Vdda (it feeds the ibias source too).
Vdda vdda 0 pwl(0 0 {tramp} {vdd})
* vcm, vrefp, vrefn: ideal sources, 100 ohm series, 100 pF at each pin.
Vcm vcm_s 0 pwl(0 0 {tramp} {vcmv})
Rcm vcm_s vcm 100
Ccm vcm 0 100p
Vrp vrefp_s 0 pwl(0 0 {tramp} {vrefpv})
Rrp vrefp_s vrefp 100
Crp vrefp 0 100p
Vrn vrefn_s 0 pwl(0 0 {tramp} {vrefnv})
Rrn vrefn_s vrefn 100
Crn vrefn 0 100p
* ibias: 10 uA into the macro from a source of 10 Mohm and 1 pF in parallel.
Ib vdda ibias pwl(0 0 {tramp} 10u)
Rib vdda ibias 10meg
Cib vdda ibias 1p
* clk: 2.56 MHz, 50% duty, 1 ns edges, 50 ohm series; rises at t = k*T.
Vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {T/2-1n} {T})
Rclk clk_s clk 50
* Trim code: static pins at vdda or vssa through 1 kohm (bit k of code).
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.param b4={floor(code/16)-2*floor(code/32)}
Vt0 t0_s 0 pwl(0 0 {tramp} {b0*vdd})
Rt0 t0_s t0 1k
Vt1 t1_s 0 pwl(0 0 {tramp} {b1*vdd})
Rt1 t1_s t1 1k
Vt2 t2_s 0 pwl(0 0 {tramp} {b2*vdd})
Rt2 t2_s t2 1k
Vt3 t3_s 0 pwl(0 0 {tramp} {b3*vdd})
Rt3 t3_s t3 1k
Vt4 t4_s 0 pwl(0 0 {tramp} {b4*vdd})
Rt4 t4_s t4 1k
* y1, y2: 10 fF each, the logic's inputs.
Cy1 y1 0 10f
Cy2 y2 0 10f
