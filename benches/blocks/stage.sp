jormash stage_blk: stage one and stage two together, DC input u = 0.3, 16 cycles from the sixteenth
* ---------------------------------------------------------------------------
* stage.sp: both stages at a DC input, charge steps checked
* ---------------------------------------------------------------------------
* Both integrators with clkgen, bias and the references, everything from a supply ramp.
* Figures (differential volts are p minus n; samples late in phi1, when OTA1 holds v1[n]):
*   v1_mv_sN, v2_mv_sN : v1 and v2 at cycles N = 4, 8, 12
*   a1_est   : mean over 15 steps of (v1[n+1] - v1[n]) / ((u - y1[n])*Vref); 0.5 by design,
*              negative if stage one's loop sign were wrong
*   y1_mean  : mean of y1 (as +-1) over 16 cycles
*   u_est    : y1_mean + (v1[16] - v1[0])/(a1*Vref*16), stage one's charge balance: u = 0.3
*   res2_mv  : rms over 15 steps of v2[n+1] - v2[n] - (alpha*v1[n] - beta*y1[n]*Vref
*              - gamma*y2[n]*Vref) with the design values 0.8, 0.4, 0.4: a few mV if stage
*              two's signs are right, hundreds if any is wrong
*   g2_est   : least-squares gain of the measured v2 step against the predicted one (about 1)
*   cm1_mv, cm2_mv : output common mode minus vcm at the last sample
.include ../../cells/stage1.spice
.include ../../cells/stage2.spice

.param tr=1u          $ supply and level ramp: every node starts at 0 V, a defined state
.param tclk=390.625n  $ fs = 2.56 MHz
.param u=0.3

* supply and ground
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
* input u = 0.3: vcm +- u*Vref/2, 100 ohm per side, 2 pF to ground
Vip vinp_s 0 PWL(0 0 {tr} {0.8+u*0.4})
Rip vinp_s vinp 100
Cip vinp 0 2p
Vin vinn_s 0 PWL(0 0 {tr} {0.8-u*0.4})
Rin vinn_s vinn 100
Cin vinn 0 2p
* bias current 10 uA into the macro from vdda, 10 Mohm || 1 pF across the source
Ib vdda ibias PWL(0 0 {tr} 10u)
Rib vdda ibias 10meg
Cib vdda ibias 1p
* clock 2.56 MHz, 50 ohm, 1 ns edges; rises at t = k*tclk
Vclk clk_s 0 PULSE(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
Rclk clk_s clk 50
* trim code 16 (t4 = 1): static pins through 1 kohm
Rt0 t0 vssa 1k
Rt1 t1 vssa 1k
Rt2 t2 vssa 1k
Rt3 t3 vssa 1k
Rt4 t4 vdda 1k
* the logic's inputs on the bit streams
Cy1 y1 0 10f
Cy1b y1b 0 10f
Cy2 y2 0 10f
Cy2b y2b 0 10f

XCLK clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda vssa clkgen
XBIAS ibias vbn vbp vcasn vcasp vdda vssa bias
XS1 vinp vinn v1p v1n y1 y1b vrefp vrefn vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa stage1
XS2 v1p v1n y1 y1b v2p v2n y2 y2b vrefp vrefn vcm t0 t1 t2 t3 t4 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa stage2

.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(y1) v(y2) v(vcm) v(vdda)
* 16 cycles of ramp and settling (start at 16*tclk), then 16 cycles: samples n = 0..16.
* The fit starts where the first bias block, without its start-up branch, had let both
* integrators leave the rails at ss, 1.62 V, -40 C, low capacitors (cycle 13); the rows keep it.
tran 1n 13u 0 2n
let t0 = 16*390.625e-9
let n = 0
let a1sum = 0
let ysum = 0
let r2sum = 0
let g2num = 0
let g2den = 0
let v1prev = 0
let v2prev = 0
let y1prev = 0
let y2prev = 0
let vref = 0.8
let uu = 0.3
while n <= 16
  let ts = t0 + n*390.625e-9 + 180e-9
  let ty = t0 + n*390.625e-9 + 300e-9
  meas tran m_v1p find v(v1p) at=$&ts
  meas tran m_v1n find v(v1n) at=$&ts
  meas tran m_v2p find v(v2p) at=$&ts
  meas tran m_v2n find v(v2n) at=$&ts
  let m_v1 = m_v1p - m_v1n
  let m_v2 = m_v2p - m_v2n
  meas tran m_y1 find v(y1) at=$&ty
  meas tran m_y2 find v(y2) at=$&ty
  meas tran m_vd find v(vdda) at=$&ty
  let y1n = 2*(m_y1 gt m_vd/2) - 1
  let y2n = 2*(m_y2 gt m_vd/2) - 1
  if n > 0
    let a1sum = a1sum + (m_v1 - v1prev)/((uu - y1prev)*vref)
    let pred2 = 0.8*v1prev - 0.4*y1prev*vref - 0.4*y2prev*vref
    let d2 = m_v2 - v2prev
    let r2sum = r2sum + (d2 - pred2)^2
    let g2num = g2num + d2*pred2
    let g2den = g2den + pred2*pred2
  end
  if n < 16
    let ysum = ysum + y1n
  end
  if n = 0
    let v1first = m_v1
  end
  if n = 4
    let v1s4 = m_v1*1000
    let v2s4 = m_v2*1000
  end
  if n = 8
    let v1s8 = m_v1*1000
    let v2s8 = m_v2*1000
  end
  if n = 12
    let v1s12 = m_v1*1000
    let v2s12 = m_v2*1000
  end
  let v1prev = m_v1
  let v2prev = m_v2
  let y1prev = y1n
  let y2prev = y2n
  let n = n + 1
end
let tl = t0 + 16*390.625e-9 + 180e-9
meas tran m_c1p find v(v1p) at=$&tl
meas tran m_c1n find v(v1n) at=$&tl
meas tran m_c2p find v(v2p) at=$&tl
meas tran m_c2n find v(v2n) at=$&tl
meas tran m_vcm find v(vcm) at=$&tl
let a1_est = a1sum/16
let y1_mean = ysum/16
let u_est = y1_mean + (v1prev - v1first)/(0.5*vref*16)
let res2_mv = 1000*sqrt(r2sum/16)
let g2_est = g2num/g2den
let cm1_mv = 1000*((m_c1p + m_c1n)/2 - m_vcm)
let cm2_mv = 1000*((m_c2p + m_c2n)/2 - m_vcm)
echo "v1_mv_s4 = $&v1s4"
echo "v1_mv_s8 = $&v1s8"
echo "v1_mv_s12 = $&v1s12"
echo "v2_mv_s4 = $&v2s4"
echo "v2_mv_s8 = $&v2s8"
echo "v2_mv_s12 = $&v2s12"
echo "a1_est = $&a1_est"
echo "y1_mean = $&y1_mean"
echo "u_est = $&u_est"
echo "res2_mv = $&res2_mv"
echo "g2_est = $&g2_est"
echo "cm1_mv = $&cm1_mv"
echo "cm2_mv = $&cm2_mv"
.endc
.end
