* ota1_loop: the stage-one OTA's AC loop bench network (the ota1 and margins benches). The file
* adds the instance xloop (its own supply, bias block and vcm source) and nothing else: the ota1
* deck includes the shared measurement block ota_loop_meas.sp after it, the margins deck reads
* the op alone.
* The network: the stage-one OTA loaded by its integrator (real kit MIM caps), in both phases.
* Copy A holds the phi1 connections (OTA1 holds v1 on Cf1 while stage two samples it on Cs2,
* 1 kohm switch, and Cs1 is off the virtual ground), copy B the phi2 (integrating) connections
* (Cs1 on the virtual ground through its switch); one bias block from the bench ibias source
* drives both OTAs' gates, as on the chip.
* Differential loop: Tian's method (series voltage and shunt current injection, two AC runs) at the
* OTA outputs, where the whole differential loop passes; T = (Tv*Ti - 1)/(Tv + Ti + 2).
* Common-mode loop: it closes inside the OTA (outputs, Cc, cmc, sinks), so it is measured from two
* common-mode current injections, into both outputs (ICMP/ICMN) and into cmc (ICC), and node
* voltages alone (the measurement block's header gives the return ratio); no device is read.
* R6: the virtual grounds and cmc have no DC path; 1 GH inductors anchor them at DC (each output to
* its virtual ground; cmc to its continuous equivalent vout_cm - vcm + vbn, the steady state of
* the SC CMFB). For the swing (design review R9) the DC values of the series Tian sources VZPD and
* VZND (0 V at zero swing; -V/2 each) set the differential output to about V; AC is unchanged. At zero
* level each copy is an OTA in unity feedback at DC, so its differential output is its
* input-referred offset. Ideal sources here are bench stimuli and anchors only.
.subckt ota1_loop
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
* stage one, side P, phi1
XCFaP0 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP1 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP2 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFaP3 vgna ypa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
CWaP ypa 0 40f
CGaP vgna 0 10f
RSaP ypa saP 1k
XCXaP0 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaP1 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaP2 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaP3 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCUaP0 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP1 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP2 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP3 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP4 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP5 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP6 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP7 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP8 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP9 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP10 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP11 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP12 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP13 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP14 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaP15 vsaP saP sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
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
XCXaN0 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaN1 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaN2 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCXaN3 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58
XCUaN0 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN1 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN2 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN3 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN4 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN5 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN6 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN7 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN8 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN9 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN10 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN11 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN12 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN13 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN14 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
XCUaN15 vsaN saN sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05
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
ICMPb 0 xpb DC 0 AC 0
ICMNb 0 xnb DC 0 AC 0
ICCb 0 xob.cmc DC 0 AC 0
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


.ends ota1_loop

Xloop ota1_loop
