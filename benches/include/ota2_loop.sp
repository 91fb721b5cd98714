* ota2_loop: the stage-two OTA's AC loop bench network, shared by the ota2 and settle benches so
* that the two cannot drift apart. A deck .includes this file once and the shared measurement
* block ota_loop_meas.sp right after it, before the .control block of its own analyses (ota2:
* after a short block that sets ota_full; settle: before its transient's block): the file adds the
* instance xloop (its own supply, bias block and vcm source, so it shares no node with the
* including deck), and the measurement block's .control runs in file order between the deck's
* blocks.
* The network: the stage-two OTA loaded by its integrator (real kit MIM caps), in both phases.
* Copy A holds the phi1 connections, copy B the phi2 (integrating) connections; one bias block
* from the bench ibias source drives both OTAs' gates, as on the chip.
* Differential loop: Tian's method (series voltage and shunt current injection, two AC runs) at the
* OTA outputs, where the whole differential loop passes; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: it closes inside the OTA (outputs, Cc, cmc, sinks), so it is measured from two
* common-mode current injections, into both outputs (ICMP/ICMN) and into cmc (ICC), and node
* voltages alone (the measurement block's header gives the return ratio); no device is read.
* R6: the virtual grounds and cmc have no DC path; 1 GH inductors anchor them at DC (each output to
* its virtual ground; cmc to its continuous equivalent vout_cm - vcm + vbn, the steady state of
* the SC CMFB). For the swing (design review R9) the DC values of the series Tian sources VZPD and
* VZND (0 V at zero swing; -V/2 each) set the differential output to about V; AC is unchanged. Ideal sources
* here are bench stimuli and anchors only.
* Every source is DC, so the op and ac analyses here see only this instance at the corner's supply
* (an including deck's ramped sources are 0 V at DC).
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
ICMPa 0 xpa DC 0 AC 0
ICMNa 0 xna DC 0 AC 0
ICCa 0 xoa.cmc DC 0 AC 0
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
ICMPb 0 xpb DC 0 AC 0
ICMNb 0 xnb DC 0 AC 0
ICCb 0 xob.cmc DC 0 AC 0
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
XCXbP0 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbP1 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbP2 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbP3 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCUbP0 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP1 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP2 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP3 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP4 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP5 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP6 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP7 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP8 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP9 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP10 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP11 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP12 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP13 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP14 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbP15 tbP bsbP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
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
XCXbN0 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbN1 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbN2 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXbN3 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCUbN0 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN1 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN2 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN3 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN4 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN5 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN6 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN7 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN8 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN9 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN10 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN11 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN12 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN13 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN14 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUbN15 tbN bsbN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCYbN tbN bybN sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
XCDbN tbN bdbN sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35
RbsbN bsbN 0 1k
RbybN bybN 0 1k
RbdbN bdbN 0 1k

.ends ota2_loop

Xloop ota2_loop
