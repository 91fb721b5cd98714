jormash comparator bench: decision time at 1 mV, the comparator alone
* ---------------------------------------------------------------------------
* comparator.sp: decision time at 1 mV, the comparator alone
* ---------------------------------------------------------------------------
* Four decisions at +-1 mV from vcm 0.8 V, the first two from the reset state, the
* last two each after a full-scale decision of the other sign, so the latch's memory
* and a drawn mismatch between the om and on halves both show: a wrong sign at
* 1 mV prints 999. Inputs set 100 ns before each edge, through 2 kohm and 0.5 pF
* (an OTA output holding its integrator).
* Loads: q and qb carry y1's eight selector gates (about 125 fF) and 16 fF of wire;
* q also a 10 fF logic input.
* The 20 ps step holds through each regeneration (a 0.25 ns step misread decisions).
.param T=390.625n tr1=300n
Vdd vdda 0 PWL(0 0 100n {vdd})
Vss vssa 0 0
Vclk clks 0 PULSE(0 {vdd} {tr1-0.5n} 1n 1n {T/2-1n} {T})
Rclk clks clk 50

* ---- input: +1 mV, -1 mV, +0.65 V, -1 mV, -0.65 V, +1 mV
Vd dd 0 PWL(0 0
+ {tr1-100n}  0.5m  {tr1-99n}  0.5m
+ {tr1+T-100n} 0.5m {tr1+T-99n} -0.5m
+ {tr1+2*T-100n} -0.5m {tr1+2*T-99n} 0.65
+ {tr1+3*T-100n} 0.65 {tr1+3*T-99n} -0.5m
+ {tr1+4*T-100n} -0.5m {tr1+4*T-99n} -0.65
+ {tr1+5*T-100n} -0.65 {tr1+5*T-99n} 0.5m)
Vcm cm 0 0.8
Ep sp cm dd 0 1
En sn cm dd 0 -1
Rip sp inp 2k
Rin sn inn 2k
Cip inp 0 0.5p
Cin inn 0 0.5p

Xdut inp inn clk q qb vdda vssa comparator

* ---- loads
Cq  q  0 151f
Cqb qb 0 141f

.control
set num_threads=1
save clk q qb vdda
tran 20p 2.3u 0 20p
meas tran vddv find v(vdda) at=250n
let half = vddv/2
let tp = 390.625e-9
let t1 = 300e-9
meas tran start_q_v find v(q) at=290n
let ok = start_q_v lt half
let slowest = 0
let k = 0
let sgn = vector(6)
let sgn[0] = 1
let sgn[1] = -1
let sgn[2] = 1
let sgn[3] = -1
let sgn[4] = -1
let sgn[5] = 1
while k lt 6
  let tw = t1 + k*tp - 20e-9
  let ts = t1 + k*tp + 40e-9
  meas tran qk find v(q) at=$&ts
  let ok = ok * ((qk gt half) eq (sgn[k] gt 0))
  if (k ne 2) & (k ne 4)
    if sgn[k] gt 0
      meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(q) val=$&half rise=1 td=$&tw
    else
      meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(qb) val=$&half rise=1 td=$&tw
    end
    if dk gt slowest
      let slowest = dk
    end
  end
  let k = k + 1
end
let decide_ns = slowest*1e9
if ok eq 0
  let decide_ns = 999
end
echo "decide_ns = $&decide_ns"
echo "correct = $&ok"
.endc
.end
