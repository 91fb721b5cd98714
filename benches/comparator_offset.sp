jormash comparator offset, hysteresis and decision time, resolved in time
* ---------------------------------------------------------------------------
* comparator_offset.sp: offset and hysteresis by bisection, decision time
* ---------------------------------------------------------------------------
* Each trial starts from a supply ramp with clk low and makes two decisions a
* period apart: edge A on a full-scale input (+-0.8 V, v1's largest) sets the
* state, edge B on the trial input. The trip point after a +1 and after a -1
* decision is found by bisection; offset_mv is their mean, hyst_mv their
* difference (positive when the comparator favours its last decision).
* decide_ns: clk at 50% to the flipping output at vdd/2, 1 mV past the trip point
* in each direction, the slower of the two.
* Breakpoints every 5 ps from 0.1 ns before to 5 ns after each rising edge of clk
* hold the step there; a 0.25 ns step rang through the regeneration and misread a
* held +10 mV (settle bench).

* ---- timing
.param T=390.625n ta=150n

* ---- supply, clock: ramp 50 ns with clk low, 1 ns edges, 50 ohm
Vdd vdda 0 PWL(0 0 50n {vdd})
Vss vssa 0 0
Vclk clks 0 PULSE(0 {vdd} {ta-0.5n} 1n 1n {T/2-1n} {T})
Rclk clks clk 50

* ---- input: vcm 0.8 V +- vd/2 through 2 kohm and 0.5 pF per side, as from OTA1
Vd vd 0 PWL(0 0 1u 0)
Vcm cm 0 0.8
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rip sp inp 2k
Rin sn inn 2k
Cip inp 0 0.5p
Cin inn 0 0.5p

Xdut inp inn clk q qb vdda vssa comparator

* ---- loads on q and qb: y1's DAC selectors, the wire to stage two, the logic input
Vrp vrefp_s 0 1.2
Rrp vrefp_s vrefp 100
Crp vrefp 0 100p
Vrn vrefn_s 0 0.4
Rrn vrefn_s vrefn 100
Crn vrefn 0 100p
Xs1p5 d1p vrefp q qb vdda vssa tgate
Xs1p6 d1p vrefn qb q vdda vssa tgate
Xs1n5 d1n vrefn q qb vdda vssa tgate
Xs1n6 d1n vrefp qb q vdda vssa tgate
Xsyp3 dyp vrefp q qb vdda vssa tgate
Xsyp4 dyp vrefn qb q vdda vssa tgate
Xsyn3 dyn vrefn q qb vdda vssa tgate
Xsyn4 dyn vrefp qb q vdda vssa tgate
Cd1p d1p 0 3f
Cd1n d1n 0 3f
Cdyp dyp 0 3f
Cdyn dyn 0 3f
Cwq q 0 16f
Cwqb qb 0 16f
Cq q 0 10f

* ---- breakpoint carrier: its PWL is set in the control block
Vbrk brk 0 PWL(0 0 1u 0)
Rbrk brk 0 1k

.control
set num_threads=1
save clk q qb vdda

* ---- constants
let tp     = 390.625e-9
let ta     = 150e-9
let tb     = ta + tp
let tstop  = tb + 15e-9
let prior  = 0.8
let range  = 60e-3
let steps  = 12
let fine   = 5e-12

* ---- breakpoints: 5 ps from 0.1 ns before to 5 ns after edges A and B
let nwin = 1021
let brk = vector(4*nwin + 2)
let k = 0
while k lt nwin
  let brk[2*k]            = ta - 0.1e-9 + k*fine
  let brk[2*k + 1]        = 0
  let brk[2*(nwin + k)]     = tb - 0.1e-9 + k*fine
  let brk[2*(nwin + k) + 1] = 0
  let k = k + 1
end
let brk[4*nwin]     = tstop + 1e-9
let brk[4*nwin + 1] = 0
alter @vbrk[pwl] = brk

* ---- input waveform: prior value, then the trial value 100 ns before edge B
let wave = vector(8)
let wave[2] = tb - 100e-9
let wave[4] = tb - 99e-9
let wave[6] = tstop + 1e-9
let tq     = tb + 15e-9
let tprior = tb - 2e-9

* ---- results and loop state, made before the first run so every plot sees them
let wrong     = 0
let undecided = 0
let trip      = vector(2)
let side      = 0
let sgn       = 0
let low       = 0
let high      = 0
let step      = 0
let middle    = 0
let edge      = 0
let half      = 0
let tw        = 0
let slowest   = 0
let offset_mv = 0
let hyst_mv   = 0
let decide_ns = 0
let trip_plus_mv  = 0
let trip_minus_mv = 0
while side lt 2
  let sgn  = 1 - 2*side
  let low  = -range
  let high = range
  let step = 0
  while step lt steps
    let middle = (low + high)/2
    let wave[1] = sgn*prior
    let wave[3] = sgn*prior
    let wave[5] = middle
    let wave[7] = middle
    alter @vd[pwl] = wave
    tran 0.1n $&tstop 0 1n
    meas tran supply find v(vdda) at=$&tq
    meas tran before find v(q) at=$&tprior
    meas tran after find v(q) at=$&tq
    if (before gt supply/2) ne (sgn gt 0)
      let wrong = wrong + 1
    end
    if (after gt 0.1*supply) & (after lt 0.9*supply)
      let undecided = undecided + 1
    end
    if after gt supply/2
      let high = middle
    else
      let low = middle
    end
    let half = supply/2
    destroy all
    let step = step + 1
  end
  let edge = range*(1 - 2^(1 - steps))
  if (abs(low) ge edge) | (abs(high) ge edge)
    let wrong = wrong + 1
  end
  let trip[side] = (low + high)/2
  let side = side + 1
end

* ---- decision time at 1 mV past each trip point
let tw = tb - 5e-9
let slowest = 0
let side = 0
while side lt 2
  let sgn = 1 - 2*side
  let wave[1] = -sgn*prior
  let wave[3] = -sgn*prior
  let wave[5] = trip[1 - side] + sgn*1e-3
  let wave[7] = wave[5]
  alter @vd[pwl] = wave
  tran 0.1n $&tstop 0 1n
  if sgn gt 0
    meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(q) val=$&half rise=1 td=$&tw
  else
    meas tran dk trig v(clk) val=$&half rise=1 td=$&tw targ v(qb) val=$&half rise=1 td=$&tw
  end
  meas tran after find v(q) at=$&tq
  if (after gt half) ne (sgn gt 0)
    let wrong = wrong + 1
  end
  if dk gt slowest
    let slowest = dk
  end
  destroy all
  let side = side + 1
end

* ---- figures: a failed check prints 999, a failure under every row
let offset_mv = 1e3*(trip[0] + trip[1])/2
let hyst_mv   = 1e3*(trip[1] - trip[0])
let decide_ns = 1e9*slowest
let trip_plus_mv  = 1e3*trip[0]
let trip_minus_mv = 1e3*trip[1]
if (wrong gt 0) | (undecided gt 0)
  let offset_mv = 999
  let hyst_mv   = 999
  let decide_ns = 999
end
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "decide_ns = $&decide_ns"
echo "trip_plus_mv = $&trip_plus_mv"
echo "trip_minus_mv = $&trip_minus_mv"
echo "wrong = $&wrong"
echo "undecided = $&undecided"
.endc
.end
