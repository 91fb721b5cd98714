jormash settle: stage two's largest integrator step, settling to 0.1% within phi2
* Row stage2_settling (settle_ns <= 150 ns at ss_cold). Stage two's level (trim code 16) with
* clkgen, bias and the references; stage one's output v1 is held by a source through 1 kohm
* per side (about OTA1's closed-loop output resistance in phi1), and CMP1 (the comparator leaf)
* decides y1 on it at phi1's rising edge, as in the modulator.
* The largest step: y1 = sgn(v1) always, so alpha*v1 - beta*y1*Vref lies within +-0.32 V and
* the largest step is 0.64 V differential, reached with v1 = +0.8 V (its largest, u = 1:
* a1*(1 + 1)*Vref), y1 = 1 and y2 = 0 (v2 < 0): 0.8*0.8 - 0.32 + 0.32 = +0.64 V.
* Preparing it: from the supply ramp, v1 = +10 mV for 9 cycles (y1 = 1, stage-two input
* -0.312 V per cycle), which drives v2 below 0 (a v2 above 0 gets -0.632 V, one below 0 creeps
* up 8 mV a cycle). During phi2 of cycle 9, v1 moves to +0.8 V; in cycle 10 the array samples
* it and phi2 makes the step.
* The comparator regenerates in tens of picoseconds: breakpoints every 50 ps from 3.5 to 14 ns
* after clk's rising edges (phi1 rises 4.4-10.3 ns after them) resolve every decision up to
* the step: ngspice restarts at a tenth of the spacing after each breakpoint, so the step there
* stays under 26 ps (a breakpoint costs about four steps; a 20 ps spacing doubled the run). At
* the 0.25 ns step alone the regeneration fell inside two steps, the trapezoidal rule rang, and
* the held +10 mV read as negative at ff_hot.
* Figures:
*   settle_ns : from phi2's rising 50% crossing in cycle 10 to the last time v2 = v2p - v2n is
*               further than 0.1% of the step from its final value; final = v2 1 ns before
*               phi2's falling 50% crossing (the end of phi2, before the opening switch's
*               injection). If the step is not the intended one (|step| < 0.55 V) settle_ns
*               prints 1000, a failure.
*   step_v    : v2 at the end of phi2 minus v2 1 ns before phi2's rising 50% crossing (held
*               since phi1 ended); intended +0.64 V. With beta = gamma the Cy2 and Cd2 charges
*               cancel in this step, so step_v/0.8 V reads alpha (0.8 at code 16)
*   v2_start_v, v2_final_v : the two ends
*   gbw_mhz, pm_deg and the rest of the ota2 bench's differential figures (design review R5: the
*               settling time and the OTA's GBW and PM at ss_cold together): the ota2 bench's own
*               AC network and measurement, included below, run in the same deck at the same
*               corner, before the transient. Its instance has its own DC supply, bias block and
*               vcm and no node in common with the circuit here; its op and ac analyses see only
*               it (the ramped sources here are 0 V at DC), and after them its sources are set to
*               0, so it lies dead through the transient (settle_ns reads the same as without it).
*               The common-mode loop is left to the ota2 bench. pm_deg is the smaller of the
*               two phases' margins and, with gain_db, is withheld when the loop's op output
*               common mode is more than 10 mV from vcm (R6), as in the ota2 bench. gbw_mhz is the loaded OTA's |A| at 1 MHz in phi2 x 1 MHz.
.include ../cells/stage2.spice

.param tr=1u          $ supply and level ramp: every node starts at 0 V, a defined state
.param tclk=390.625n  $ fs = 2.56 MHz
.param k=10           $ the measured cycle

Vdd vdda 0 PWL(0 0 {tr} {vdd})
Vss vssa 0 0
* levels: ideal sources, 100 ohm series, 100 pF at the pin; they ramp with the supply
Vcm vcm_s 0 PWL(0 0 {tr} 0.8)
Rcm vcm_s vcm 100
Ccm vcm 0 100p
Vrp vrefp_s 0 PWL(0 0 {tr} 1.2)
Rrp vrefp_s vrefp 100
Crp vrefp 0 100p
Vrn vrefn_s 0 PWL(0 0 {tr} 0.4)
Rrn vrefn_s vrefn 100
Crn vrefn 0 100p
* stage one's output, held: v1 = +10 mV, then +0.8 V from phi2 of cycle k-1 (5 ns edge)
Vv1p v1p_s 0 PWL(0 0 {tr} 0.805 {(k-1)*tclk+250n} 0.805 {(k-1)*tclk+255n} 1.2)
Rv1p v1p_s v1p 1k
Vv1n v1n_s 0 PWL(0 0 {tr} 0.795 {(k-1)*tclk+250n} 0.795 {(k-1)*tclk+255n} 0.4)
Rv1n v1n_s v1n 1k
* bias current 10 uA into the macro from vdda, 10 Mohm || 1 pF across the source
Ib vdda ibias PWL(0 0 {tr} 10u)
Rib vdda ibias 10meg
Cib vdda ibias 1p
* clock 2.56 MHz, 50 ohm, 1 ns edges; rises at t = n*tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
* trim code 16 (t4 = 1): static pins through 1 kohm
Rt0 t0 vssa 1k
Rt1 t1 vssa 1k
Rt2 t2 vssa 1k
Rt3 t3 vssa 1k
Rt4 t4 vdda 1k
* breakpoint carrier: its PWL is set in the control block
Vbrk brk 0 PWL(0 0 5u 0)
Rbrk brk 0 1k
* the logic's inputs on the bit streams
Cy1 y1 0 10f
Cy1b y1b 0 10f
Cy2 y2 0 10f
Cy2b y2b 0 10f

XCLK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda vssa clkgen
XBIAS ibias vbn vbp vcasn vcasp vdda vssa bias
XCMP1 v1p v1n phi1 y1 y1b vdda vssa comparator
XS2 v1p v1n y1 y1b v2p v2n y2 y2b vrefp vrefn vcm t0 t1 t2 t3 t4 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa stage2

* the stage-two OTA's AC loop (ota2 bench): its .control block runs first, then parks it
.include include/ota2_loop.sp
.include include/ota_loop_meas.sp

* maximum step 0.25 ns: the settling time reads to about that; (a step of 0.1 ns with a 0.2 ns
* limit stopped ngspice 45 with "timestep too small" at a clock edge)
.control
set num_threads=1
save v(v2p) v(v2n) v(phi2) v(vdda) v(y1) v(y2)

* ---- breakpoints: 50 ps from 3.5 to 14 ns after clk's rising edges in cycles 1-10
let fine = 50e-12
let nwin = 211
let ncyc = 10
let brk  = vector(2*nwin*ncyc + 2)
let n = 1
let j = 0
while n le ncyc
  let i = 0
  while i lt nwin
    let brk[2*j] = n*390.625e-9 + 3.5e-9 + i*fine
    let j = j + 1
    let i = i + 1
  end
  let n = n + 1
end
let brk[2*j] = 5e-6
alter @vbrk[pwl] = brk

tran 0.2n 4.5u 0 0.25n
let tk = 10*390.625e-9
meas tran m_vdd find v(vdda) at=$&tk
let half = m_vdd/2
meas tran tp2r when v(phi2)=$&half rise=1 td=$&tk
meas tran tp2f when v(phi2)=$&half fall=1 td=$&tp2r
let tend = tp2f - 1e-9
meas tran m_y1 find v(y1) at=$&tend
meas tran m_y2 find v(y2) at=$&tend
let tbeg = tp2r - 1e-9
meas tran m_s2p find v(v2p) at=$&tbeg
meas tran m_s2n find v(v2n) at=$&tbeg
meas tran m_f2p find v(v2p) at=$&tend
meas tran m_f2n find v(v2n) at=$&tend
let v2_start_v = m_s2p - m_s2n
let v2_final_v = m_f2p - m_f2n
let step_v = v2_final_v - v2_start_v
let tol = 1e-3*abs(step_v)
let v2err = abs(v(v2p) - v(v2n) - v2_final_v)
let inwin = (time gt tp2r) * (time lt tend)
let tlast = vecmax(time * inwin * (v2err gt tol))
let settle_ns = 1e9*(tlast - tp2r)
if abs(step_v) lt 0.55
  let settle_ns = 1000
end
let y1_v = m_y1
let y2_v = m_y2
echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
echo "v2_start_v = $&v2_start_v"
echo "v2_final_v = $&v2_final_v"
echo "y1_v = $&y1_v"
echo "y2_v = $&y2_v"
.endc
.end
