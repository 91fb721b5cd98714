jormash block bench: comparator decision time, polarity, start state, kickback, power
* Supply ramps 0 -> vdd in 100 ns with clk low (reset), so the SR latch starts
* from its designed state (q = 0). clk: 2.56 MHz, 50% duty, 1 ns edges, 50 ohm.
* Inputs: vcm 0.8 V +- vd/2, each from a source with 2 kohm and 0.5 pF at the pin
* (an OTA output holding its integrator; kickback is read there). Each value is
* set in the reset phase, 100 ns before the edge that decides it. Eight
* decisions, the sign alternating so every decision flips the outputs:
* +1 mV, -1 mV, +1.3 V, -1 mV, +1 mV, -1.3 V, +1 mV, -1 mV (the small ones after a
* full-scale one show the latch keeps no memory of it).
* Loads on q and qb: 10 fF (logic input), 4 tgate gate pairs (en on q, enb on qb),
* and an inverter (the complement path).
.param T=390.625n tr1=300n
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
Ep sp cm dp 0 1
En sn cm dp 0 -1
Rip sp inp 2k
Rin sn inn 2k
Cip inp 0 0.5p
Cin inn 0 0.5p
Xdut inp inn clk q qb vdda vssa comparator
* loads
Cq q 0 10f
Cqb qb 0 10f
Xl1 mid mid q qb vdda vssa tgate
Xl2 mid mid q qb vdda vssa tgate
Xl3 mid mid q qb vdda vssa tgate
Xl4 mid mid q qb vdda vssa tgate
Vmid mid 0 0.8
XIP yb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN yb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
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
