jormash block bench: comparator decision time, polarity, start state, kickback, power
* ---------------------------------------------------------------------------
* comparator.sp: comparator decision time, kickback and power
* ---------------------------------------------------------------------------
* Supply ramps 0 -> vdd in 100 ns with clk low (reset), so the SR latch starts
* from its designed state (q = 0). clk: 2.56 MHz, 50% duty, 1 ns edges, 50 ohm.
* Inputs: vcm 0.8 V +- vd/2, each from a source with 2 kohm and 0.5 pF at the pin
* (an OTA output holding its integrator; kickback is read there). Each value is
* set in the reset phase, 100 ns before the edge that decides it. Eight
* decisions, the sign alternating so every decision flips the outputs:
* +1 mV, -1 mV, +1.3 V, -1 mV, +1 mV, -1.3 V, +1 mV, -1 mV (the small ones after a
* full-scale one show the latch keeps no memory of it).
* Loads on q and qb as y1 and y1b in the macro: the four reference selector pairs of
* stage one's and stage two's DACs (four n and four p switch gates on each output, the
* channels between a DAC node and vrefp or vrefn), the routing between the stages, and
* the logic input on q.
* vos shifts every decision's input by a fixed voltage (0 here: the nominal offset is near 0).
.param T=390.625n tr1=300n vos=0
Vdd vdda 0 PWL(0 0 100n {vdd})
Vss vssa 0 0
Vclk clks 0 PULSE(0 {vdd} {tr1-0.5n} 1n 1n {T/2-1n} {T})
Rclk clks clk 50
* differential input, PWL: each value applied at edge_k - 100 ns
Vdp dp 0 PWL(0 0
+ {tr1-100n}  0.5m  {tr1-99n}  0.5m
+ {tr1+T-100n} 0.5m {tr1+T-99n} -0.5m
+ {tr1+2*T-100n} -0.5m {tr1+2*T-99n} 0.65
+ {tr1+3*T-100n} 0.65 {tr1+3*T-99n} -0.5m
+ {tr1+4*T-100n} -0.5m {tr1+4*T-99n} 0.5m
+ {tr1+5*T-100n} 0.5m {tr1+5*T-99n} -0.65
+ {tr1+6*T-100n} -0.65 {tr1+6*T-99n} 0.5m
+ {tr1+7*T-100n} 0.5m {tr1+7*T-99n} -0.5m)
Vcm cm 0 0.8
Vos dpo dp {vos/2}
Ep sp cm dpo 0 1
En sn cm dpo 0 -1
Rip sp inp 2k
Rin sn inn 2k
Cip inp 0 0.5p
Cin inn 0 0.5p
Xdut inp inn clk q qb vdda vssa comparator
* ---- loads: y1's DAC selectors and wiring
Vrp vrefp_s 0 1.2
Rrp vrefp_s vrefp 100
Crp vrefp 0 100p
Vrn vrefn_s 0 0.4
Rrn vrefn_s vrefn 100
Crn vrefn 0 100p
Xs1p5 d1p vrefp q qb vdda vssa tgate  $ stage one, p side: vrefp when q = 1
Xs1p6 d1p vrefn qb q vdda vssa tgate  $ stage one, p side: vrefn when q = 0
Xs1n5 d1n vrefn q qb vdda vssa tgate  $ stage one, n side
Xs1n6 d1n vrefp qb q vdda vssa tgate
Xsyp3 dyp vrefp q qb vdda vssa tgate  $ stage two's Cy2, p side
Xsyp4 dyp vrefn qb q vdda vssa tgate
Xsyn3 dyn vrefn q qb vdda vssa tgate  $ stage two's Cy2, n side
Xsyn4 dyn vrefp qb q vdda vssa tgate
Cd1p d1p 0 3f                         $ DAC nodes: routing, as in the stages
Cd1n d1n 0 3f
Cdyp dyp 0 3f
Cdyn dyn 0 3f
Cwq q 0 16f                           $ 200 um from stage one to stage two, 0.08 fF/um
Cwqb qb 0 16f
Cq q 0 10f                            $ logic input
.control
set num_threads=1
save clk q qb inp inn sp sn vdda i(vdd)
tran 0.05n 3.5u
meas tran vddv find v(vdda) at=250n
let half = vddv/2
let tp = 390.625e-9
let t1 = 300e-9
meas tran start_q_v find v(q) at=290n
let start_q = start_q_v gt half
echo "start_q = $&start_q"
* decision times (k = 0..7), clk 50% at the comparator to the flipping output at vdd/2
let ok = start_q eq 0
let dmax = 0
let dsmall = 0
let k = 0
let sgn = vector(8)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = 1
let sgn[3] = -1
let sgn[4] = 1
let sgn[5] = -1
let sgn[6] = 1
let sgn[7] = -1
while k lt 8
  let tw = t1 + k*tp - 20e-9
  let ts = t1 + k*tp + 40e-9
  if sgn[k] gt 0
    meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(q) val=$&half rise=1 td=$&tw
  else
    meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(qb) val=$&half rise=1 td=$&tw
  end
  meas tran qk find v(q) at=$&ts
  let right = (qk gt half) eq (sgn[k] gt 0)
  let ok = ok * right
  if dk gt dmax
    let dmax = dk
  end
  if (k eq 0) | (k eq 1) | (k eq 3) | (k eq 4) | (k eq 6) | (k eq 7)
    if dk gt dsmall
      let dsmall = dk
    end
  end
  let k = k + 1
end
let decide_ns = dsmall*1e9
let decide_large_ns = dmax*1e9
let correct = ok
echo "decide_ns = $&decide_ns"
echo "decide_all_ns = $&decide_large_ns"
echo "correct = $&correct"
* power over the last four periods (both signs, small and large inputs)
let ta = t1 + 4*tp - 50e-9
let tb = t1 + 8*tp - 50e-9
meas tran iavg avg i(vdd) from=$&ta to=$&tb
let power_uw = -iavg*vddv*1e6
echo "power_uw = $&power_uw"
* kickback: largest excursion of the input difference in 20 ns after a small-input edge
let vdif = v(inp) - v(inn)
let tk0 = t1 - 1e-9
let tk1 = t1 + 20e-9
meas tran kmax max vdif from=$&tk0 to=$&tk1
meas tran kmin min vdif from=$&tk0 to=$&tk1
meas tran kcm max v(inp) from=$&tk0 to=$&tk1
meas tran kcmn min v(inp) from=$&tk0 to=$&tk1
let kick_diff_mv = (kmax - kmin)*1e3
let kick_cm_mv = (kcm - kcmn)*1e3
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
