jormash array bench: the trim array alone, Cs2(code) from the charge its top plates take
* -------------------------------------------------------------------------
* array.sp: trim array alone, Cs2 from its top-plate charge
* -------------------------------------------------------------------------
* range_pct is the smaller of |Cs2(0)/Cs2(16) - 1| and |Cs2(31)/Cs2(16) - 1|, the worse side.
* A step from a code whose lowest zero bit is j equals w_j - (w_0 + ... + w_(j-1)), so the
* five bit steps give every step's error (step_err_pct).
Vdd vdda 0 {vdd}
Vss vssa 0 0
Vcm vcm 0 0.8
Vtp tp 0 0.8
Vtn tn 0 0.8
Vinp inp 0 pwl(0 0.8 10n 0.8 11n 1.0)
Vinn inn 0 pwl(0 0.8 10n 0.8 11n 0.6)
* the code: bit k is vdd when its control source is 1, 0 V when 0
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Et0 t0 0 c0 0 {vdd}
Et1 t1 0 c1 0 {vdd}
Et2 t2 0 c2 0 {vdd}
Et3 t3 0 c3 0 {vdd}
Et4 t4 0 c4 0 {vdd}
Xdut inp inn tp tn vcm t0 t1 t2 t3 t4 vdda vssa trim_array
.control
set num_threads=1
* code 0
tran 0.02n 30n
meas tran qp0 integ i(vtp) from=5n to=30n
set qp0 = $&qp0
meas tran qn0 integ i(vtn) from=5n to=30n
set qn0 = $&qn0
* code 1
alter vc0 dc = 1
tran 0.02n 30n
meas tran qp1 integ i(vtp) from=5n to=30n
set qp1 = $&qp1
meas tran qn1 integ i(vtn) from=5n to=30n
set qn1 = $&qn1
alter vc0 dc = 0
* code 2
alter vc1 dc = 1
tran 0.02n 30n
meas tran qp2 integ i(vtp) from=5n to=30n
set qp2 = $&qp2
meas tran qn2 integ i(vtn) from=5n to=30n
set qn2 = $&qn2
alter vc1 dc = 0
* code 4
alter vc2 dc = 1
tran 0.02n 30n
meas tran qp4 integ i(vtp) from=5n to=30n
set qp4 = $&qp4
meas tran qn4 integ i(vtn) from=5n to=30n
set qn4 = $&qn4
alter vc2 dc = 0
* code 8
alter vc3 dc = 1
tran 0.02n 30n
meas tran qp8 integ i(vtp) from=5n to=30n
set qp8 = $&qp8
meas tran qn8 integ i(vtn) from=5n to=30n
set qn8 = $&qn8
alter vc3 dc = 0
* code 16
alter vc4 dc = 1
tran 0.02n 30n
meas tran qp16 integ i(vtp) from=5n to=30n
set qp16 = $&qp16
meas tran qn16 integ i(vtn) from=5n to=30n
set qn16 = $&qn16
* code 31
alter vc0 dc = 1
alter vc1 dc = 1
alter vc2 dc = 1
alter vc3 dc = 1
tran 0.02n 30n
meas tran qp31 integ i(vtp) from=5n to=30n
set qp31 = $&qp31
meas tran qn31 integ i(vtn) from=5n to=30n
set qn31 = $&qn31
* Cs2 in fF: the step is 0.2 V; the top-plate source takes the charge the plates give
* (each measure is kept as a variable: the next transient starts a new plot)
let s = 1e15/0.2
let cp0 = abs($qp0)*s
let cp1 = abs($qp1)*s
let cp2 = abs($qp2)*s
let cp4 = abs($qp4)*s
let cp8 = abs($qp8)*s
let cp16 = abs($qp16)*s
let cp31 = abs($qp31)*s
let cn0 = abs($qn0)*s
let cn1 = abs($qn1)*s
let cn2 = abs($qn2)*s
let cn4 = abs($qn4)*s
let cn8 = abs($qn8)*s
let cn16 = abs($qn16)*s
let cn31 = abs($qn31)*s
* range per side, then the worse side
let rp = 100*abs(cp0/cp16 - 1)
if 100*abs(cp31/cp16 - 1) < rp
  let rp = 100*abs(cp31/cp16 - 1)
end
let rn = 100*abs(cn0/cn16 - 1)
if 100*abs(cn31/cn16 - 1) < rn
  let rn = 100*abs(cn31/cn16 - 1)
end
let range = rp
if rn < range
  let range = rn
end
* LSB and the five distinct steps per side
let lp = (cp31 - cp0)/31
let ln = (cn31 - cn0)/31
let wp0 = cp1 - cp0
let wp1 = cp2 - cp0
let wp2 = cp4 - cp0
let wp3 = cp8 - cp0
let wp4 = cp16 - cp0
let wn0 = cn1 - cn0
let wn1 = cn2 - cn0
let wn2 = cn4 - cn0
let wn3 = cn8 - cn0
let wn4 = cn16 - cn0
let ep = abs(wp0 - lp)
let ep = max(ep, abs(wp1 - wp0 - lp))
let ep = max(ep, abs(wp2 - wp1 - wp0 - lp))
let ep = max(ep, abs(wp3 - wp2 - wp1 - wp0 - lp))
let ep = max(ep, abs(wp4 - wp3 - wp2 - wp1 - wp0 - lp))
let en = abs(wn0 - ln)
let en = max(en, abs(wn1 - wn0 - ln))
let en = max(en, abs(wn2 - wn1 - wn0 - ln))
let en = max(en, abs(wn3 - wn2 - wn1 - wn0 - ln))
let en = max(en, abs(wn4 - wn3 - wn2 - wn1 - wn0 - ln))
let lsb = 100*lp/cp16
if 100*ln/cn16 > lsb
  let lsb = 100*ln/cn16
end
let stepe = 100*ep/cp16
if 100*en/cn16 > stepe
  let stepe = 100*en/cn16
end
let rpp = rp
let rnp = rn
echo "range_pct = $&range"
echo "lsb_pct = $&lsb"
echo "step_err_pct = $&stepe"
echo "range_p_pct = $&rpp"
echo "range_n_pct = $&rnp"
echo "cs2p_c16_ff = $&cp16"
echo "cs2n_c16_ff = $&cn16"
.endc
.end
