jormash bias bench: the block alone, its supply current with ibias
* -------------------------------------------------------------------------
* bias.sp: bias block supply current and outputs
* -------------------------------------------------------------------------
* The reference current enters ibias from the block's own supply, so that it counts.
* Then the wake-up: supply and ibias ramp from zero over 6 cycles (2.34 us); wake_us is when the
* outputs last come within 10 mV of the operating point, and the supply current 10-12 us after
* the start must equal the operating point's. The transient uses uic so that every node starts
* at zero: without it the operating point would seed the transient with the final state.
Vdd vdda 0 dc {vdd} pwl(0 0 2.34375u {vdd})
Vss vssa 0 0
Ib vdda ibias dc 10u pwl(0 0 2.34375u 10u)
Rib vdda ibias 10meg
Cib vdda ibias 1p
* loads: both OTAs' gate capacitance, estimated (vbp: two thirds of 7,700 um2 of gate)
Cbp vbp vdda 40p
Ccp vcasp vdda 4p
Ccn vcasn vssa 2p
Cbn vbn vssa 4p
Xdut ibias vbn vbp vcasn vcasp vdda vssa bias
.control
set num_threads=1
op
let ib = -1e6*i(vdd)
echo "supply_ua = $&ib"
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vcasn_v = $&v(vcasn)"
echo "vcasp_v = $&v(vcasp)"
set ib0 = "$&ib"
set vbp0 = "$&v(vbp)"
set vcasp0 = "$&v(vcasp)"
set vcasn0 = "$&v(vcasn)"
set vbn0 = "$&v(vbn)"
tran 5n 12u uic
meas tran ilate avg i(vdd) from=10u to=12u
let late = -1e6*ilate
let lateerr = abs(late - $ib0)
* wake-up: the last time that any output is 10 mV or more from its operating point
let e = abs(v(vbp) - $vbp0)
let e = 0.5*(e + abs(v(vcasp) - $vcasp0) + abs(e - abs(v(vcasp) - $vcasp0)))
let e = 0.5*(e + abs(v(vcasn) - $vcasn0) + abs(e - abs(v(vcasn) - $vcasn0)))
let e = 0.5*(e + abs(v(vbn) - $vbn0) + abs(e - abs(v(vbn) - $vbn0)))
meas tran tw when e=0.01 fall=last
let wake = 1e6*tw
echo "wake_us = $&wake"
echo "late_ua = $&late"
echo "late_err_ua = $&lateerr"
.endc
.end
