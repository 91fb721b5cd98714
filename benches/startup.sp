jormash startup: supply ramp 0 to vdd in 10 us with the clock running
* Row startup: both integrators' output common mode from vcm, 25 cycles after the ramp: the
* largest |(vXp + vXn)/2 - vcm| of stage one and stage two at the two instants of the 25th
* clock cycle after the ramp where the outputs are used: the end of phi1 (0.45 T, when stage
* two's sampling ends) and the end of phi2 (0.95 T, the integrated value). The clock rises at
* k*T from t = 0 and the ramp (10 us = 25.6 T) ends inside a cycle, so the first whole cycle
* after it starts at kfirst*T. The nanosecond kicks of the switch edges in between are not a
* common-mode error and are not sampled. Mid trim code, input at vcm (u = 0). Source: transistors.
.param tramp=10u code=16
.param kfirst={floor(tramp/T)+1}
.include include/surround.sp
Vinp vinp_s 0 pwl(0 0 {tramp} {vcmv})
Rinp vinp_s vinp 100
Cinp vinp 0 2p
Vinn vinn_s 0 pwl(0 0 {tramp} {vcmv})
Rinn vinn_s vinn 100
Cinn vinn 0 2p
.csparam tstep={T/4} tstop={(kfirst+25)*T} ta={(kfirst+24.45)*T} tb={(kfirst+24.95)*T}
.control
set num_threads=1
save xdut.v1p xdut.v1n xdut.v2p xdut.v2n vcm
tran $&tstep $&tstop
let cm1 = abs((v(xdut.v1p)+v(xdut.v1n))/2-v(vcm))
let cm2 = abs((v(xdut.v2p)+v(xdut.v2n))/2-v(vcm))
meas tran cm1_a find cm1 at=$&ta
meas tran cm1_b find cm1 at=$&tb
meas tran cm2_a find cm2 at=$&ta
meas tran cm2_b find cm2 at=$&tb
let worst1 = 0.5*(cm1_a+cm1_b+abs(cm1_a-cm1_b))
let worst2 = 0.5*(cm2_a+cm2_b+abs(cm2_a-cm2_b))
let worst = 1e3*0.5*(worst1+worst2+abs(worst1-worst2))
echo "cm_error_mv = $&worst"
.endc
.end
