jormash bias bench: the block alone, its supply current with ibias
* -------------------------------------------------------------------------
* bias.sp: bias block supply current and outputs
* -------------------------------------------------------------------------
* The reference current enters ibias from the block's own supply, so that it counts.
* Then the wake-up: supply and ibias ramp from zero over 6 cycles (2.34 us), and the
* supply current 10-12 us after the start must equal the operating point's (uic: every node
* starts at zero, as the op would otherwise seed the transient with the final state).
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
tran 5n 12u uic
meas tran ilate avg i(vdd) from=10u to=12u
let late = -1e6*ilate
let lateerr = abs(late - $ib0)
echo "late_ua = $&late"
echo "late_err_ua = $&lateerr"
.endc
.end
