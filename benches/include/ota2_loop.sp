* ota2_loop: the stage-two OTA's AC loop bench network and its measurement, shared by the ota2
* and settle benches so that the two cannot drift apart. A deck .includes this file once, before
* the .control block of its own analyses (ota2: after a short block that sets ota2_full; settle:
* before its transient's block): the file adds the instance xloop (its own supply, bias block and
* vcm source, so it shares no node with the including deck) and a .control block, which ngspice
* runs in file order between the deck's blocks.
* The network: the stage-two OTA loaded by its integrator (real kit MIM caps), in both phases.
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
* Every source is DC, so the op and ac analyses here see only this instance at the corner's supply
* (an including deck's ramped sources are 0 V at DC).
* The .control block:
*   always: op; out_cm_err_mv (and per phase); the differential loop in both phases (Tian, AC runs
*     ac1 and ac2: the including deck runs no ac analysis of its own before this file), gain,
*     loop UGF and phase margin per phase, gbw_mhz (|A| at 1 MHz in phi2 x 1 MHz), tau_phi2_ns;
*     gain_db and pm_deg (the smaller of the two phases' margins) only when the op output common
*     mode is within 10 mV of vcm (design review R6); otherwise they are missing.
*   with the variable ota2_full set by the deck (ota2 does): supply_ua and the common-mode loop
*     (a third AC run, ac3) with cm_pm_deg under the same R6 condition. The common-mode loop reads
*     the sinks' gm by device name (@m...[gm]), which needs the schematic netlist of the ota;
*     without ota2_full nothing here reads a device by name.
*   last: the instance's supply, ibias and vcm sources are set to 0 V (0 A), so that it lies dead,
*     all at 0 V, through a later transient of the including deck (settle). Powered, its
*     capacitor-only nodes (Cf between the 1 GH anchors and the series Tian sources) stopped the
*     settle transient at ss_cold with "timestep too small" on a Tian source's branch current at
*     the clock edge at 3 T; dead, the transient reads the same settle_ns as without it.
.subckt ota2_loop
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
* stage two, side P, phi1
XCFaP vgna ypa sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03
CWaP ypa 0 40f
CGaP vgna 0 10f
* stage two, side N, phi1
XCFaN vgpa yna sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03
CWaN yna 0 40f
CGaN vgpa 0 10f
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
* stage two, side P, phi2
XCFbP vgnb ypb sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03
CWbP ypb 0 40f
CGbP vgnb 0 10f
RTbP vgnb tbP 1k
XCXbP tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45
XCUbP0 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP1 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP2 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP3 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP4 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP5 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP6 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP7 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP8 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP9 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP10 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP11 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP12 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP13 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP14 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbP15 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCYbP tbP bybP sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XCDbP tbP bdbP sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
RbsbP bsbP 0 1k
RbybP bybP 0 1k
RbdbP bdbP 0 1k
* stage two, side N, phi2
XCFbN vgpb ynb sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03
CWbN ynb 0 40f
CGbN vgpb 0 10f
RTbN vgpb tbN 1k
XCXbN tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45
XCUbN0 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN1 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN2 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN3 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN4 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN5 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN6 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN7 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN8 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN9 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN10 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN11 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN12 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN13 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN14 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCUbN15 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCYbN tbN bybN sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XCDbN tbN bdbN sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
RbsbN bsbN 0 1k
RbybN bybN 0 1k
RbdbN bdbN 0 1k

.ends ota2_loop

Xloop ota2_loop

.control
set num_threads=1
save v(xloop.xpa) v(xloop.xna) v(xloop.ypa) v(xloop.yna) v(xloop.vgpa) v(xloop.vgna) i(v.xloop.vzpca) i(v.xloop.vznca) v(xloop.xoa.cmc) v(xloop.xpb) v(xloop.xnb) v(xloop.ypb) v(xloop.ynb) v(xloop.vgpb) v(xloop.vgnb) i(v.xloop.vzpcb) i(v.xloop.vzncb) v(xloop.xob.cmc) v(xloop.vcm) v(xloop.vbn) i(v.xloop.vdd)
op
let cm_a = 1000*(0.5*(v(xloop.xpa)+v(xloop.xna)) - v(xloop.vcm))
let cm_b = 1000*(0.5*(v(xloop.xpb)+v(xloop.xnb)) - v(xloop.vcm))
let cmerr = cm_a
if abs(cm_b) > abs(cm_a)
  let cmerr = cm_b
end
set cmerrv = "$&cmerr"
echo "out_cm_err_mv = $&cmerr"
echo "cm_phi1_mv = $&cm_a"
echo "cm_phi2_mv = $&cm_b"
if $?ota2_full
  let gma = @m.xloop.xoa.xmsp1.msky130_fd_pr__nfet_01v8[gm] + @m.xloop.xoa.xmsp2.msky130_fd_pr__nfet_01v8[gm]
  let gmb = @m.xloop.xob.xmsp1.msky130_fd_pr__nfet_01v8[gm] + @m.xloop.xob.xmsp2.msky130_fd_pr__nfet_01v8[gm]
  set gmav = "$&gma"
  set gmbv = "$&gmb"
  let idd = -1e6*i(v.xloop.vdd)
  echo "supply_ua = $&idd"
end
* run 1: differential voltage injection
alter @v.xloop.vzpda[acmag] = 1
alter @v.xloop.vznda[acmag] = 1
alter @v.xloop.vzpdb[acmag] = 1
alter @v.xloop.vzndb[acmag] = 1
ac dec 40 100 10g
* run 2: differential current injection
alter @v.xloop.vzpda[acmag] = 0
alter @v.xloop.vznda[acmag] = 0
alter @v.xloop.vzpdb[acmag] = 0
alter @v.xloop.vzndb[acmag] = 0
alter @i.xloop.izpda[acmag] = 1
alter @i.xloop.iznda[acmag] = 1
alter @i.xloop.izpdb[acmag] = 1
alter @i.xloop.izndb[acmag] = 1
ac dec 40 100 10g
alter @i.xloop.izpda[acmag] = 0
alter @i.xloop.iznda[acmag] = 0
alter @i.xloop.izpdb[acmag] = 0
alter @i.xloop.izndb[acmag] = 0
if $?ota2_full
* run 3: common-mode current at the sink drains
  alter @i.xloop.icmpa[acmag] = 1
  alter @i.xloop.icmna[acmag] = 1
  alter @i.xloop.icmpb[acmag] = 1
  alter @i.xloop.icmnb[acmag] = 1
  ac dec 40 100 10g
end
let f = frequency
* Tian, copy a (phi1) and b (phi2)
let tva = -(ac1.v(xloop.xpa)-ac1.v(xloop.xna))/(ac1.v(xloop.ypa)-ac1.v(xloop.yna))
let ixa = -ac2.i(v.xloop.vzpca) + ac2.i(v.xloop.vznca)
let tia = -ixa/(ixa + 2)
let ta = (tva*tia - 1)/(tva + tia + 2)
let tvb = -(ac1.v(xloop.xpb)-ac1.v(xloop.xnb))/(ac1.v(xloop.ypb)-ac1.v(xloop.ynb))
let ixb = -ac2.i(v.xloop.vzpcb) + ac2.i(v.xloop.vzncb)
let tib = -ixb/(ixb + 2)
let tb = (tvb*tib - 1)/(tvb + tib + 2)
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180/pi*cph(ta)
let tbph = 180/pi*cph(tb)
* open-loop gain of the loaded OTA (run 1: output over input, both differential)
let aa = (ac1.v(xloop.xpa)-ac1.v(xloop.xna))/(ac1.v(xloop.vgpa)-ac1.v(xloop.vgna))
let ab = (ac1.v(xloop.xpb)-ac1.v(xloop.xnb))/(ac1.v(xloop.vgpb)-ac1.v(xloop.vgnb))
let aadb = db(aa)
let abdb = db(ab)
if $?ota2_full
* common-mode return ratio of the sinks
  let ha = v(xloop.xoa.cmc)
  let hb = v(xloop.xob.cmc)
  let tca = $gmav*ha/(1 - $gmav*ha)
  let tcb = $gmbv*hb/(1 - $gmbv*hb)
  let tcadb = db(tca)
  let tcbdb = db(tcb)
  let tcaph = 180/pi*cph(tca)
  let tcbph = 180/pi*cph(tcb)
end
meas ac gain_phi1_db find aadb at=100
meas ac gain_phi2_db find abdb at=100
meas ac loop_phi1_db find tadb at=100
meas ac loop_phi2_db find tbdb at=100
meas ac ugf_phi1 when tadb=0 fall=1
meas ac ugf_phi2 when tbdb=0 fall=1
meas ac ph_phi1 find taph when tadb=0 fall=1
meas ac ph_phi2 find tbph when tbdb=0 fall=1
meas ac a1m_phi2 find abdb at=1e6
if $?ota2_full
  meas ac cmugf_phi1 when tcadb=0 fall=1
  meas ac cmugf_phi2 when tcbdb=0 fall=1
  meas ac cmph_phi1 find tcaph when tcadb=0 fall=1
  meas ac cmph_phi2 find tcbph when tcbdb=0 fall=1
  meas ac cmdc_phi1 find tcadb at=1e3
  meas ac cmdc_phi2 find tcbdb at=1e3
end
let pm1 = 180 + ph_phi1
let pm2 = 180 + ph_phi2
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let gain = gain_phi1_db
if gain_phi2_db < gain_phi1_db
  let gain = gain_phi2_db
end
let ugf1 = ugf_phi1/1e6
let ugf2 = ugf_phi2/1e6
let gbw = 10^(a1m_phi2/20)
let tau = 1e9/(2*pi*ugf_phi2)
echo "pm_phi1_deg = $&pm1"
echo "pm_phi2_deg = $&pm2"
if $?ota2_full
  let cpm1 = 180 + cmph_phi1
  let cpm2 = 180 + cmph_phi2
  let cpm = cpm1
  if cpm2 < cpm1
    let cpm = cpm2
  end
  let cugf1 = cmugf_phi1/1e6
  let cugf2 = cmugf_phi2/1e6
  echo "cm_pm_phi1_deg = $&cpm1"
  echo "cm_pm_phi2_deg = $&cpm2"
end
echo "loop_ugf_phi1_mhz = $&ugf1"
echo "loop_ugf_phi2_mhz = $&ugf2"
if $?ota2_full
  echo "cm_ugf_phi1_mhz = $&cugf1"
  echo "cm_ugf_phi2_mhz = $&cugf2"
end
echo "gbw_mhz = $&gbw"
echo "tau_phi2_ns = $&tau"
let cmerr2 = $cmerrv
if abs(cmerr2) <= 10
  echo "gain_db = $&gain"
  echo "pm_deg = $&pm"
  if $?ota2_full
    echo "cm_pm_deg = $&cpm"
  end
else
  echo "output common mode is $cmerrv mV from vcm: gain_db, pm_deg and cm_pm_deg withheld (R6)"
end
* park the instance for the including deck's later analyses: all sources off, no AC drive
alter @v.xloop.vdd[dc] = 0
alter @i.xloop.ib[dc] = 0
alter @v.xloop.vcms[dc] = 0
alter @i.xloop.icmpa[acmag] = 0
alter @i.xloop.icmna[acmag] = 0
alter @i.xloop.icmpb[acmag] = 0
alter @i.xloop.icmnb[acmag] = 0
.endc
