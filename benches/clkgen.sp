jormash clkgen bench: the clock generator alone, non-overlap gaps
* -------------------------------------------------------------------------
* clkgen.sp: clock generator non-overlap gaps
* -------------------------------------------------------------------------
* Supply ramps 0 -> vdd in 100 ns; clk: 2.56 MHz, 50% duty, 1 ns edges, 50 ohm series.
* Each output is loaded with 150 fF (one phase line's switch gates and wiring). Gaps at
* vdd/2 crossings in the fourth period, when start-up is over.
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
save clk phi1 phi2 vdda
tran 0.02n 2.0u
meas tran vddv find v(vdda) at=150n
let half = vddv/2
let tm = 200e-9 + 3*390.625e-9 - 10e-9
* ---- crossings
meas tran t1r when v(phi1)=$&half rise=1 td=$&tm
meas tran t1f when v(phi1)=$&half fall=1 td=$&t1r
meas tran t2r when v(phi2)=$&half rise=1 td=$&t1r
meas tran t2f when v(phi2)=$&half fall=1 td=$&t2r
meas tran t1r2 when v(phi1)=$&half rise=1 td=$&t2r
* ---- gaps
let gap12_ns = (t2r - t1f)*1e9
let gap21_ns = (t1r2 - t2f)*1e9
let gap_min_ns = gap12_ns
if gap21_ns lt gap12_ns
  let gap_min_ns = gap21_ns
end
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_min_ns = $&gap_min_ns"
.endc
.end
