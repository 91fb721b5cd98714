* ---------------------------------------------------------------------------
* ota.spice: folded-cascode OTA with switched-capacitor CMFB
* ---------------------------------------------------------------------------
* Fully differential, NMOS lvt input pair.
* One design for both integrators. outp - outn = A*(inp - inn); output common mode = vcm.
* Currents at every corner follow the bias block (10 uA units): tail 40 uA, top sources 2 x 40 uA,
* output branches 2 x 20 uA (>= tail/2, so no cascode cuts off while slewing): 80 uA from vdda.
* Headroom (design review R9, R10, R18): the bias leaves the top sources and the sinks 75-130 mV
* above their Vdsat at every corner and crossing, and the cascodes the rest, so that the gain holds
* over the full-scale +-0.8 V differential (each output 0.4-1.2 V): at 1.62 V only 0.4 V is left
* at each rail. The top sources and sinks run at a low current density (Vdsat 0.13 and 0.14 V
* at 125 C) so that their cascodes keep 50-70 mV above Vdsat at the full-scale swing there.
* Offset (R8): input pair 4 x 67.5 um2 a side (Avt 5.46 mV um); top sources (plain pfet,
* Avt 5.86 mV um, L=4) and sinks (L=2) add their share; 0.70 mV one sigma in all (30 mismatch
* draws at tt, ota1 bench).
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
* input pair: 4 units a side (270 um2 a side, design review R8: 34x the first design's 8 um2)
XM1A fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit: lvt keeps the tail's headroom at 1.62 V, -40 C; W/L 30 at 5 uA is weak inversion (gm ~0.47 mS a side at tt, for gain); L=1.5, not 1, halves its drain conductance at the fold node, which sets the gain at full scale (R18)
XM1B fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inp
XM1C fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inp
XM1D fn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inp
XM2A fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inn, matched to XM1A-D
XM2B fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inn, matched to XM1A-D
XM2C fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inn, matched to XM1A-D
XM2D fp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=45 l=1.5 ad=13.05 as=13.05 pd=90.58 ps=90.58 $ input unit, side inn, matched to XM1A-D
* tail: 4 NMOS units (10 uA each at vbn)
XMT1 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ tail unit: the bias NMOS unit (W/L 6.75, 10 uA at vbn)
XMT2 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ tail unit 2 of 4
XMT3 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ tail unit 3 of 4
XMT4 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ tail unit 4 of 4
* top current sources, 40 uA a side (4 PMOS units each): plain pfet_01v8, whose Avt (5.86 mV um) is half the lvt's
XMPA1 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit, 10 uA (the bias PMOS unit): L=4 keeps its share of the input-referred offset small and its gds small at the fold node; W/L 24 keeps Vdsat near 0.13 V at 125 C, which leaves the cascode its room at full scale
XMPA2 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPA3 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPA4 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPB1 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPB2 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPB3 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
XMPB4 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ top source unit
* PMOS cascodes (fold nodes to outputs), 20 uA each
XMCPN outn vcasp fn vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ cascode: W/L 192 puts it in weak inversion (Vdsat about 0.1 V), so it keeps some gm*ro with the output 0.4 V above vcm at 1.62 V, 125 C; L=1 (not longer) because its gate capacitance sets the fold-node pole
XMCPP outp vcasp fp vdda sky130_fd_pr__pfet_01v8_lvt w=192 l=1 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ cascode, matched
* NMOS cascodes and sinks, 20 uA each; the sinks' gates are the CMFB control node cmc
XMCNN outn vcasn sn vssa sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode: W/L 48 for a low Vgs and Vdsat, so that the sinks keep their margin with vcasn low and the cascode keeps its room with the output 0.4 V above vssa at full scale; L=1 for gm*ro
XMCNP outp vcasn sp vssa sky130_fd_pr__nfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ cascode, matched
XMSN1 sn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ sink unit, 10 uA at cmc = vbn (the bias NMOS unit): W/L 6.75 for Vdsat near 0.14 V at 125 C (the NMOS cascode's room at full scale); L=2, not 4: the sinks' gate capacitance loads cmc against Cc (at L=4, ff_hot, the stage-two integrator stuck at start-up)
XMSN2 sn cmc vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ sink unit
XMSP1 sp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ sink unit
XMSP2 sp cmc vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ sink unit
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
