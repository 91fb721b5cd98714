* ota1: stage-one OTA loop gain and phase margin in both phases
* AC loop analysis of the stage-one OTA loaded by its integrator (real kit MIM caps), in both phases.
* Copy A holds the phi1 connections, copy B the phi2 (integrating) connections; one bias block
* from the bench ibias source drives both OTAs' gates, as on the chip.
* Differential loop: Tian's method (series voltage and shunt current injection, two AC runs) at the
* OTA outputs, where the whole differential loop passes; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: the loop closes inside the OTA (Cc -> cmc -> sinks), so it is measured as the
* return ratio of the sinks' transconductance (Bode's definition, which Tian's method approximates):
* a common-mode current i injected at both sink drains gives H = v(cmc)/i with the loop closed,
* and T = gm*H/(1 - gm*H), gm being the op transconductance of one side's sinks.
* R6: the virtual grounds and cmc have no DC path; 1 GH inductors anchor them at DC (each output to
* its virtual ground; cmc to its continuous equivalent vout_cm - vcm + vbn, the steady state of
* the SC CMFB). Ideal sources here are bench stimuli and anchors only.
* The deck prints gain_db, pm_deg, cm_pm_deg only when the op output common mode is within 10 mV
* of vcm (design review R6); otherwise those figures are missing and the bench fails.
Vdd vdda 0 {vdd}
* reference current into the macro's ibias pin: 10 uA source, 10 Mohm || 1 pF
Ib vdda ibias 10u
Rib vdda ibias 10meg
Cib vdda ibias 1p
Xbias ibias vbn vbp vcasn vcasp vdda 0 bias
* vcm: ideal source, 100 ohm series, 100 pF at the pin
Vcms vcms 0 0.8
Rcm vcms vcm 100
Ccm vcm 0 100p
* ---- copy a: phi1 connections
Xoa vgpa vgna xpa xna vcm vbn vbp vcasn vcasp vdda 0 0 vdda vdda 0 ota
* Tian injection at copy a's outputs (x: OTA side, y: network side)
VZPCa mpa xpa DC 0 AC 0
VZPDa ypa mpa DC 0 AC 0
VZNCa mna xna DC 0 AC 0
VZNDa mna yna DC 0 AC 0
IZPDa 0 ypa DC 0 AC 0
IZNDa yna 0 DC 0 AC 0
ICMPa 0 xoa.sp DC 0 AC 0
ICMNa 0 xoa.sn DC 0 AC 0
* R6 anchors
LAPa ypa vgna 1e9
LANa yna vgpa 1e9
BCMa cmeqa 0 V = 0.5*(v(xpa)+v(xna)) - v(vcm) + v(vbn)
LCMa xoa.cmc cmeqa 1e9
* stage one, side P, phi1
XCFaP0 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP1 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP2 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP3 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWaP ypa 0 40f
CGaP vgna 0 10f
RSaP ypa saP 1k
XCXaP vsaP saP sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45
XCUaP0 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP1 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP2 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP3 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP4 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP5 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP6 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP7 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP8 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP9 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP10 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP11 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP12 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP13 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP14 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaP15 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
RVaP vsaP 0 1k
CPaP saP 0 0.1p
* stage one, side N, phi1
XCFaN0 vgpa yna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaN1 vgpa yna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaN2 vgpa yna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaN3 vgpa yna sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWaN yna 0 40f
CGaN vgpa 0 10f
RSaN yna saN 1k
XCXaN vsaN saN sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45
XCUaN0 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN1 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN2 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN3 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN4 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN5 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN6 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN7 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN8 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN9 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN10 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN11 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN12 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN13 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN14 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUaN15 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
RVaN vsaN 0 1k
CPaN saN 0 0.1p
* ---- copy b: phi2 connections
Xob vgpb vgnb xpb xnb vcm vbn vbp vcasn vcasp 0 vdda vdda 0 vdda 0 ota
* Tian injection at copy b's outputs (x: OTA side, y: network side)
VZPCb mpb xpb DC 0 AC 0
VZPDb ypb mpb DC 0 AC 0
VZNCb mnb xnb DC 0 AC 0
VZNDb mnb ynb DC 0 AC 0
IZPDb 0 ypb DC 0 AC 0
IZNDb ynb 0 DC 0 AC 0
ICMPb 0 xob.sp DC 0 AC 0
ICMNb 0 xob.sn DC 0 AC 0
* R6 anchors
LAPb ypb vgnb 1e9
LANb ynb vgpb 1e9
BCMb cmeqb 0 V = 0.5*(v(xpb)+v(xnb)) - v(vcm) + v(vbn)
LCMb xob.cmc cmeqb 1e9
* stage one, side P, phi2
XCFbP0 vgnb ypb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbP1 vgnb ypb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbP2 vgnb ypb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbP3 vgnb ypb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWbP ypb 0 40f
CGbP vgnb 0 10f
RTbP vgnb tbP 1k
XCSbP0 tbP bbP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSbP1 tbP bbP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
RBbP bbP 0 1k
* stage one, side N, phi2
XCFbN0 vgpb ynb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbN1 vgpb ynb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbN2 vgpb ynb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFbN3 vgpb ynb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWbN ynb 0 40f
CGbN vgpb 0 10f
RTbN vgpb tbN 1k
XCSbN0 tbN bbN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSbN1 tbN bbN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
RBbN bbN 0 1k

.control
set num_threads=1
save v(xpa) v(xna) v(ypa) v(yna) v(vgpa) v(vgna) i(vzpca) i(vznca) v(xoa.cmc) v(xpb) v(xnb) v(ypb) v(ynb) v(vgpb) v(vgnb) i(vzpcb) i(vzncb) v(xob.cmc) v(vcm) v(vbn) i(vdd)
op
let cm_a = 1000*(0.5*(v(xpa)+v(xna)) - v(vcm))
let cm_b = 1000*(0.5*(v(xpb)+v(xnb)) - v(vcm))
let cmerr = cm_a
if abs(cm_b) > abs(cm_a)
  let cmerr = cm_b
end
let gma = @m.xoa.xmsp1.msky130_fd_pr__nfet_01v8[gm] + @m.xoa.xmsp2.msky130_fd_pr__nfet_01v8[gm]
let gmb = @m.xob.xmsp1.msky130_fd_pr__nfet_01v8[gm] + @m.xob.xmsp2.msky130_fd_pr__nfet_01v8[gm]
set gmav = "$&gma"
set gmbv = "$&gmb"
let idd = -1e6*i(vdd)
set cmerrv = "$&cmerr"
echo "out_cm_err_mv = $&cmerr"
echo "cm_phi1_mv = $&cm_a"
echo "cm_phi2_mv = $&cm_b"
echo "supply_ua = $&idd"
* run 1: differential voltage injection
alter @vzpda[acmag] = 1
alter @vznda[acmag] = 1
alter @vzpdb[acmag] = 1
alter @vzndb[acmag] = 1
ac dec 40 100 10g
* run 2: differential current injection
alter @vzpda[acmag] = 0
alter @vznda[acmag] = 0
alter @vzpdb[acmag] = 0
alter @vzndb[acmag] = 0
alter @izpda[acmag] = 1
alter @iznda[acmag] = 1
alter @izpdb[acmag] = 1
alter @izndb[acmag] = 1
ac dec 40 100 10g
* run 3: common-mode current at the sink drains
alter @izpda[acmag] = 0
alter @iznda[acmag] = 0
alter @izpdb[acmag] = 0
alter @izndb[acmag] = 0
alter @icmpa[acmag] = 1
alter @icmna[acmag] = 1
alter @icmpb[acmag] = 1
alter @icmnb[acmag] = 1
ac dec 40 100 10g
let f = frequency
* Tian, copy a (phi1) and b (phi2)
let tva = -(ac1.v(xpa)-ac1.v(xna))/(ac1.v(ypa)-ac1.v(yna))
let ixa = -ac2.i(vzpca) + ac2.i(vznca)
let tia = -ixa/(ixa + 2)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -(ac1.v(xpb)-ac1.v(xnb))/(ac1.v(ypb)-ac1.v(ynb))
let ixb = -ac2.i(vzpcb) + ac2.i(vzncb)
let tib = -ixb/(ixb + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
* open-loop gain of the loaded OTA (run 1: output over input, both differential)
let aa = (ac1.v(xpa)-ac1.v(xna))/(ac1.v(vgpa)-ac1.v(vgna))
let ab = (ac1.v(xpb)-ac1.v(xnb))/(ac1.v(vgpb)-ac1.v(vgnb))
let aadb = db(aa)
let abdb = db(ab)
* common-mode return ratio of the sinks
let ha = v(xoa.cmc)
let hb = v(xob.cmc)
let tca = $gmav*ha/(1 - $gmav*ha)
let tcb = $gmbv*hb/(1 - $gmbv*hb)
let tcadb = db(tca)
let tcbdb = db(tcb)
let tcaph = 180/pi*cph(tca)
let tcbph = 180/pi*cph(tcb)
meas ac gain_phi1_db find aadb at=100
meas ac gain_phi2_db find abdb at=100
meas ac loop_phi1_db find tadb at=100
meas ac loop_phi2_db find tbdb at=100
meas ac ugf_phi1 when tadb=0 fall=1
meas ac ugf_phi2 when tbdb=0 fall=1
meas ac ph_phi1 find taph when tadb=0 fall=1
meas ac ph_phi2 find tbph when tbdb=0 fall=1
meas ac a1m_phi2 find abdb at=1e6
meas ac cmugf_phi1 when tcadb=0 fall=1
meas ac cmugf_phi2 when tcbdb=0 fall=1
meas ac cmph_phi1 find tcaph when tcadb=0 fall=1
meas ac cmph_phi2 find tcbph when tcbdb=0 fall=1
meas ac cmdc_phi1 find tcadb at=1e3
meas ac cmdc_phi2 find tcbdb at=1e3
let pm1 = 180 + ph_phi1
let pm2 = 180 + ph_phi2
let cpm1 = 180 + cmph_phi1
let cpm2 = 180 + cmph_phi2
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let cpm = cpm1
if cpm2 < cpm1
  let cpm = cpm2
end
let gain = gain_phi1_db
if gain_phi2_db < gain_phi1_db
  let gain = gain_phi2_db
end
let ugf1 = ugf_phi1/1e6
let ugf2 = ugf_phi2/1e6
let gbw = 10^(a1m_phi2/20)
let cugf1 = cmugf_phi1/1e6
let cugf2 = cmugf_phi2/1e6
let tau = 1e9/(2*pi*ugf_phi2)
echo "pm_phi1_deg = $&pm1"
echo "pm_phi2_deg = $&pm2"
echo "cm_pm_phi1_deg = $&cpm1"
echo "cm_pm_phi2_deg = $&cpm2"
echo "loop_ugf_phi1_mhz = $&ugf1"
echo "loop_ugf_phi2_mhz = $&ugf2"
echo "cm_ugf_phi1_mhz = $&cugf1"
echo "cm_ugf_phi2_mhz = $&cugf2"
echo "gbw_mhz = $&gbw"
echo "tau_phi2_ns = $&tau"
let cmerr2 = $cmerrv
if abs(cmerr2) <= 10
  echo "gain_db = $&gain"
  echo "pm_deg = $&pm"
  echo "cm_pm_deg = $&cpm"
else
  echo "output common mode is $cmerrv mV from vcm: gain_db, pm_deg and cm_pm_deg withheld (R6)"
end
.endc
.end
