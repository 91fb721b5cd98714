* bias_blk: the bias block from the bench ibias source, loaded by the two OTAs that it feeds
* -------------------------------------------------------------------------
* bias.sp: bias block loaded by both OTAs
* -------------------------------------------------------------------------
* Operating point at the corner: bias voltages, the bias block's supply current (ibias included),
* each OTA's supply current, and the headroom of the OTA's mirrors (sink Vds, tail Vds, top-source
* Vsd). The OTAs sit as in their loops: inputs at DC through 1 GH inductors from their outputs,
* CMFB node anchored to its continuous equivalent (design review R6), phi2 (integrating) state.
* Then the wake-up: a transient from all-zero, supplies, ibias and vcm ramping over the macro's
* 6 cycles (2.34 us). wake_cycles: cycles after the ramp's end until vbp, vcasp, vcasn and vbn stay
* within 10 mV of their operating point. startup_ua: the bias block's supply current 10-12 us
* after the start, less its operating-point value: what the start-up branch still draws.
* The operating point itself holds the start-up branch off (its only stable state).
* supplies: the DC value for op, the ramp for tran
Vddb vddb 0 dc {vdd} pwl(0 0 2.34375u {vdd})
Vdd1 vdd1 0 dc {vdd} pwl(0 0 2.34375u {vdd})
Vdd2 vdd2 0 dc {vdd} pwl(0 0 2.34375u {vdd})
* reference current into the ibias pin, drawn from the bias block's own supply so that it counts
Ib vddb ibias dc 10u pwl(0 0 2.34375u 10u)
Rib vddb ibias 10meg
Cib vddb ibias 1p
Xbias ibias vbn vbp vcasn vcasp vddb 0 bias
Vcms vcms 0 dc 0.8 pwl(0 0 2.34375u 0.8)
Rcm vcms vcm 100
Ccm vcm 0 100p
Xo1 vgp1 vgn1 op1 on1 vcm vbn vbp vcasn vcasp 0 vdd1 vdd1 0 vdd1 0 ota
L1p op1 vgn1 1e9
L1n on1 vgp1 1e9
B1 cq1 0 V = 0.5*(v(op1)+v(on1)) - v(vcm) + v(vbn)
L1c xo1.cmc cq1 1e9
Xo2 vgp2 vgn2 op2 on2 vcm vbn vbp vcasn vcasp 0 vdd2 vdd2 0 vdd2 0 ota
L2p op2 vgn2 1e9
L2n on2 vgp2 1e9
B2 cq2 0 V = 0.5*(v(op2)+v(on2)) - v(vcm) + v(vbn)
L2c xo2.cmc cq2 1e9
.control
set num_threads=1
save v(vbn) v(vbp) v(vcasn) v(vcasp) v(ibias) v(op1) v(on1) v(vcm) v(vddb) v(xo1.sp) v(xo1.tail) v(xo1.fp) i(vddb) i(vdd1) i(vdd2)
op
let ib = -1e6*i(vddb)
let io1 = -1e6*i(vdd1)
let io2 = -1e6*i(vdd2)
let sink = v(xo1.sp)
let tail = v(xo1.tail)
let topsd = v(vddb) - v(xo1.fp)
let cmerr = 1000*(0.5*(v(op1)+v(on1)) - v(vcm))
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vcasn_v = $&v(vcasn)"
echo "vcasp_v = $&v(vcasp)"
echo "ibias_pin_v = $&v(ibias)"
echo "bias_ua = $&ib"
echo "ota1_ua = $&io1"
echo "ota2_ua = $&io2"
echo "sink_vds_v = $&sink"
echo "tail_vds_v = $&tail"
echo "top_vsd_v = $&topsd"
echo "out_cm_err_mv = $&cmerr"
* wake-up from the ramp
set vbp0 = "$&v(vbp)"
set vcasp0 = "$&v(vcasp)"
set vcasn0 = "$&v(vcasn)"
set vbn0 = "$&v(vbn)"
set ib0 = "$&i(vddb)"
tran 2n 12u
let e = abs(v(vbp) - $vbp0)
let e = 0.5*(e + abs(v(vcasp) - $vcasp0) + abs(e - abs(v(vcasp) - $vcasp0)))
let e = 0.5*(e + abs(v(vcasn) - $vcasn0) + abs(e - abs(v(vcasn) - $vcasn0)))
let e = 0.5*(e + abs(v(vbn) - $vbn0) + abs(e - abs(v(vbn) - $vbn0)))
meas tran tw when e=0.01 fall=last
meas tran ilate avg i(vddb) from=10u to=12u
let wake = (tw - 2.34375u)/390.625n
let su = 1e6*($ib0 - ilate)
echo "wake_cycles = $&wake"
echo "startup_ua = $&su"
.endc
.end
