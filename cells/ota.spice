* ota: fully differential folded-cascode OTA, NMOS lvt input pair, switched-capacitor CMFB.
* One design for both integrators. outp - outn = A*(inp - inn); output common mode = vcm.
* Currents at every corner follow the bias block (10 uA units): tail 40 uA, top sources 2 x 40 uA,
* output branches 2 x 20 uA (>= tail/2, so no cascode cuts off while slewing): 80 uA from vdda.
* Slew: tail/2 per output into ~0.85 pF (Cc + integrator, phi2): ~23 V/us per side, ~47 V/us differential.
* SC CMFB (Castello): Cc from each output to the control node cmc, which drives the sinks' gates.
*   phi2 (refresh): each Cs is charged to vcm - vbn (its plates switched to vcm and vbn).
*   phi1 (apply):   each Cs sits in parallel with Cc, between its output and cmc.
* In steady state every Cc holds vcm - vbn, so cmc = vbn exactly when the outputs sit at vcm, and
* vbn is the gate voltage at which the sinks carry (top - tail/2) (bias block: same unit devices).
* Cc (0.4 pF per side, always on the outputs) is also the load that keeps OTA2's phi1 loop, where the
* integrator leaves only Cf2 and the comparator, near its phi2 bandwidth (design note: phi1 phase margin).
* Cs switches: the smallest lvt gates; Ron ~10-30 kohm is ample (Ron*Cs <= 6 ns in 185 ns).
* MIM plates: c1 (bottom, metal 3) faces the outputs (driven side), c0 (top) faces cmc.
.subckt ota inp inn outp outn vcm vbn vbp vcasn vcasp phi1 phi1b phi2 phi2b vdda vssa
* input pair and tail
XM1 fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input: lvt keeps the tail's headroom at 1.62 V, -40 C (Vgs ~0.6 V); W/L 32 near weak inversion: gm ~ 0.4 mS at 20 uA, for DC gain
XM2 fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ input, matched to XM1
XMT1 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail unit 1 of 4 (10 uA each, the bias NMOS unit; L=2 for low gds)
XMT2 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail unit 2 of 4
XMT3 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail unit 3 of 4
XMT4 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail unit 4 of 4
* top current sources, 40 uA per side (4 PMOS units each)
XMPA1 fn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit, 10 uA (the bias PMOS unit; L=2: fold-node gds sets the gain)
XMPA2 fn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPA3 fn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPA4 fn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPB1 fp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPB2 fp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPB3 fp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
XMPB4 fp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ top source unit
* PMOS cascodes (fold nodes to outputs), 20 uA each
XMCPN outn vcasp fn vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode at the bias density (20 uA in W=16, L=1 for gm*ro ~ 60); its gm sets the fold-node pole
XMCPP outp vcasp fp vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascode, matched
* NMOS cascodes and sinks, 20 uA each; the sinks' gates are the CMFB control node cmc
XMCNN outn vcasn sn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode at the bias density (20 uA in W=6)
XMCNP outp vcasn sp vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ cascode, matched
XMSN1 sn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit, 10 uA at cmc = vbn (the bias NMOS unit, L=2)
XMSN2 sn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit
XMSP1 sp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit
XMSP2 sp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sink unit
* SC CMFB capacitors: units of 0.2 pF (w=l=9.85: 2 fF/um2 x 10 x 10)
XCCP1 cmc outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cc = 2 units (0.4 pF) per side: senses the output common mode, and its fixed
XCCP2 cmc outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ load holds OTA2's phi1 phase margin (phi1 loop bandwidth ~5x phi2's): see the design notes
XCCN1 cmc outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cc, outn side, unit 1
XCCN2 cmc outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cc, outn side, unit 2
XCSP csap csbp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs = Cc/2: the CM error falls to 2/3 each cycle, 1e-4 in 25 cycles after start-up
XCSN csan csbn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ Cs, outn side
* CMFB switches: transmission gates of the smallest lvt devices, for low charge injection into cmc
XNRAP csap phi2 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi2 refresh, Cs outp side, top plate to vbn: NMOS half, minimum size
XPRAP csap phi2b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi2 refresh, Cs outp side, top plate to vbn: PMOS half, minimum L, twice W for the outputs' upper range
XNRBP csbp phi2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi2 refresh, Cs outp side, bottom plate to vcm: NMOS half, minimum size
XPRBP csbp phi2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi2 refresh, Cs outp side, bottom plate to vcm: PMOS half, minimum L, twice W for the outputs' upper range
XNRAN csan phi2 vbn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi2 refresh, Cs outn side, top plate to vbn: NMOS half, minimum size
XPRAN csan phi2b vbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi2 refresh, Cs outn side, top plate to vbn: PMOS half, minimum L, twice W for the outputs' upper range
XNRBN csbn phi2 vcm vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi2 refresh, Cs outn side, bottom plate to vcm: NMOS half, minimum size
XPRBN csbn phi2b vcm vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi2 refresh, Cs outn side, bottom plate to vcm: PMOS half, minimum L, twice W for the outputs' upper range
XNAAP csap phi1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi1 apply, Cs outp side, top plate to cmc: NMOS half, minimum size
XPAAP csap phi1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi1 apply, Cs outp side, top plate to cmc: PMOS half, minimum L, twice W for the outputs' upper range
XNABP csbp phi1 outp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi1 apply, Cs outp side, bottom plate to outp: NMOS half, minimum size
XPABP csbp phi1b outp vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi1 apply, Cs outp side, bottom plate to outp: PMOS half, minimum L, twice W for the outputs' upper range
XNAAN csan phi1 cmc vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi1 apply, Cs outn side, top plate to cmc: NMOS half, minimum size
XPAAN csan phi1b cmc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi1 apply, Cs outn side, top plate to cmc: PMOS half, minimum L, twice W for the outputs' upper range
XNABN csbn phi1 outn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ phi1 apply, Cs outn side, bottom plate to outn: NMOS half, minimum size
XPABN csbn phi1b outn vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phi1 apply, Cs outn side, bottom plate to outn: PMOS half, minimum L, twice W for the outputs' upper range
.ends ota
