jormash block bench: clkgen non-overlap gaps, phase widths, delayed-phase delays, power
* -------------------------------------------------------------------------
* clkgen.sp: clock generator gaps, widths and delays
* -------------------------------------------------------------------------
* Supply ramps 0 -> vdd in 100 ns; clk: 2.56 MHz, 50% duty, 1 ns edges, 50 ohm
* series. Each of the eight outputs is loaded with 150 fF (the estimated switch
* gates and wiring of one phase line). Figures at vdd/2 crossings, read in the
* fourth period (start-up is over by then):
*   gap12_ns  phi1 falls -> phi2 rises    gap21_ns  phi2 falls -> phi1 rises
*   phi1_ns, phi2_ns  high widths
*   d1_ns, d2_ns  phi1d fall after phi1 fall, phi2d fall after phi2 fall
*   gapd12_ns, gapd21_ns  phi1d falls -> phi2 rises, phi2d falls -> phi1 rises
*   gapd_min_ns  the smaller of the two: how long before the other phase rises the delayed
*             phase has fallen (architecture, clkgen budget: >= 1 ns at every corner and crossing)
*   skew_ns  largest |phiN - phiNb| crossing difference at the four edges of phi1, phi2
*   power_uw  supply power over four periods, loads included
.param T=390.625n t0=200n cl=150f
Vdd vdda 0 PWL(0 0 100n {vdd})
Vss vssa 0 0
Vclk clks 0 PULSE(0 {vdd} {t0-0.5n} 1n 1n {T/2-1n} {T})
Rclk clks clk 50
Xdut clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda vssa clkgen
C1 phi1 0 {cl}
C2 phi1b 0 {cl}
C3 phi1d 0 {cl}
C4 phi1db 0 {cl}
C5 phi2 0 {cl}
C6 phi2b 0 {cl}
C7 phi2d 0 {cl}
C8 phi2db 0 {cl}
.control
set num_threads=1
save clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda i(vdd)
tran 0.02n 3.2u
meas tran vddv find v(vdda) at=150n
let half = vddv/2
let tm = 200e-9 + 3*390.625e-9 - 10e-9
meas tran t1r when v(phi1)=$&half rise=1 td=$&tm
meas tran t1f when v(phi1)=$&half fall=1 td=$&t1r
meas tran t1df when v(phi1d)=$&half fall=1 td=$&t1r
meas tran t2r when v(phi2)=$&half rise=1 td=$&t1r
meas tran t2f when v(phi2)=$&half fall=1 td=$&t2r
meas tran t2df when v(phi2d)=$&half fall=1 td=$&t2r
meas tran t1r2 when v(phi1)=$&half rise=1 td=$&t2r
meas tran b1f when v(phi1b)=$&half fall=1 td=$&tm
meas tran b1r when v(phi1b)=$&half rise=1 td=$&b1f
meas tran b2f when v(phi2b)=$&half fall=1 td=$&b1r
meas tran b2r when v(phi2b)=$&half rise=1 td=$&b2f
let gap12_ns = (t2r - t1f)*1e9
let gap21_ns = (t1r2 - t2f)*1e9
let phi1_ns = (t1f - t1r)*1e9
let phi2_ns = (t2f - t2r)*1e9
let d1_ns = (t1df - t1f)*1e9
let d2_ns = (t2df - t2f)*1e9
let gapd12_ns = (t2r - t1df)*1e9
let gapd21_ns = (t1r2 - t2df)*1e9
let sk = vector(4)
let sk[0] = abs(b1f - t1r)
let sk[1] = abs(b1r - t1f)
let sk[2] = abs(b2f - t2r)
let sk[3] = abs(b2r - t2f)
let skew_ns = vecmax(sk)*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "phi1_ns = $&phi1_ns"
echo "phi2_ns = $&phi2_ns"
echo "d1_ns = $&d1_ns"
echo "d2_ns = $&d2_ns"
echo "gapd12_ns = $&gapd12_ns"
echo "gapd21_ns = $&gapd21_ns"
let gapd_min_ns = gapd12_ns
if gapd21_ns lt gapd12_ns
  let gapd_min_ns = gapd21_ns
end
echo "gapd_min_ns = $&gapd_min_ns"
echo "skew_ns = $&skew_ns"
let ta = 200e-9 + 3*390.625e-9
let tb = ta + 4*390.625e-9
meas tran iavg avg i(vdd) from=$&ta to=$&tb
let power_uw = -iavg*vddv*1e6
echo "power_uw = $&power_uw"
.endc
.end
