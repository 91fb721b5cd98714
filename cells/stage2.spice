* ---------------------------------------------------------------------------
* stage2.spice: stage two integrator, its DACs and comparator
* ---------------------------------------------------------------------------
* Stage two, a first-order fully differential switched-capacitor integrator
* that samples stage one's output and subtracts stage one's DAC level, with its own DAC and
* comparator. A level (not a leaf): decks .include it; it holds the integrator capacitors, the
* switch instances and the estimated wire loads, and instantiates the leaves trim_array,
* ota, comparator, tgate.
*
* Per cycle, v2 = v2p - v2n, y = +1 for a high bit, -1 for a low one:
*   v2[n+1] = v2[n] + alpha*v1[n] - beta*y1[n]*Vref - gamma*y2[n]*Vref
* alpha = Cs2/Cf2 = 529 fF / 661 fF = 0.8 at mid trim code 16, beta = Cy2/Cf2 = 0.4 = a1*alpha,
* gamma = Cd2/Cf2 = 0.4; so stage two integrates -alpha*a1*q1*Vref - gamma*y2*Vref.
*   phi1: Cs2 (the array) bottom plates to v1p/v1n (phi1d) while OTA1 holds v1; Cy2 and Cd2
*         bottom plates to vcm (phi1d); all top plates to vcm (phi1). CMP2 decides on v2 at
*         phi1's rising edge and latches y2.
*   phi2: top plates to OTA2's virtual ground (phi2); bottom plates (phi2d): Cs2 to vcm,
*         Cy2 p side to vrefp if y1 else vrefn, Cd2 p side to vrefp if y2 else vrefn;
*         n side mirrored.
* Sign check: Cs2p's top charge goes from Cs2*(vcm - v1p) to Cs2*(vcm - vcm), so v2p moves by
* alpha*(v1p - vcm); Cy2p's goes from 0 to Cy2*(vcm - vdac), so v2p moves by beta*(vcm - vdac);
* with the n side mirrored, v2 moves by alpha*v1 - beta*y1*Vref - gamma*y2*Vref.
*
* Capacitors (the kit's model, typical; trim_array's header gives it): Cf2 = one 18.03 x 18.03 um
* instance, 661 fF; Cy2 = Cd2 = one 11.35 x 11.35 um instance each, 265 fF. Cs2 = the array:
* four 7.58 um Cfix plates and 16 units of 1.05 um at code 16, 529 fF extracted. Cf2, Cy2 and Cd2 are
* single plates, not arrays of the array's unit: dw does not scale alike on a 1 um and an
* 11-18 um plate, so Cs2/Cd2, and hence delta, moves +2.0% at cap high and -2.0% at cap low
* (model; +1.9% and -1.8% measured); the trim range (about -8.7% to +8.2% typical) absorbs it.
* Pins: c0 = top plate (toward the virtual ground), c1 = bottom plate (metal 3, driven side).
*
* Estimated wire loads (plain capacitors to vssa; they go when the drawn block's extraction
* replaces them). Basis as in stage1: metal-3 bottom plate to substrate 0.035 fF/um2 over the
* plate (capm + 0.14 um enclosure each side), 0.041 fF/um perimeter fringe, routing about
* 0.08 fF/um; top plates see only their routing.
*   the array (drawn, layout/trim_array.py): its bottom plates, bit nodes, top-plate lines and
*     buses come with its extraction (signoff/jormash.toml names its layout), so no estimate
*     stands here for them. Extracted (signoff extract signoff/trim_array.toml trim_array):
*     inp 24 fF and inn 19 fF to vssa, 17 fF between them; tp and tn 13 fF each to vssa and
*     13 fF between them.
*   shared top-plate node outside the array: to Cy2 and Cd2 2 x 40 um routing: 6 fF
*   Cy2 and Cd2 bottom plates: 11.63^2 * 0.035 = 4.7 fF, 46.5 um * 0.041 = 1.9 fF, 40 um
*     routing 3 fF: 10 fF each
*   virtual ground (OTA input, Cf2 top, switches): 100 um routing: 8 fF
*   output v2p/v2n: Cf2 bottom plate 18.31^2 * 0.035 = 11.7 fF, 73 um * 0.041 = 3.0 fF,
*     100 um routing to CMP2 8 fF: 23 fF
*   DAC nodes: 40 um routing: 3 fF each
.subckt stage2 v1p v1n y1 y1b v2p v2n y2 y2b vrefp vrefn vcm t0 t1 t2 t3 t4 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa

* ---- Cs2, both sides: Cfix + 5-bit trim array (one instance)
XARR a2p a2n t2p t2n vcm t0 t1 t2 t3 t4 vdda vssa trim_array $ Cs2 = 529 fF at code 16 (Cfix 478 fF, 16 units 46 fF, the drawing's 5 fF): alpha = 0.8
* top plates of Cs2, Cy2 and Cd2 share one node per side (t2p, t2n) and one pair of switches:
* all three go to vcm in phi1 and to the virtual ground in phi2, so fewer switches inject charge
XS2AP1 v1p a2p phi1d phi1db vdda vssa tgate $ phi1d: array p samples v1p (OTA1 holds it in phi1)
XS2AP2 a2p vcm phi2d phi2db vdda vssa tgate $ phi2d: array p bottom plates to vcm
XS2AN1 v1n a2n phi1d phi1db vdda vssa tgate $ phi1d: array n samples v1n
XS2AN2 a2n vcm phi2d phi2db vdda vssa tgate $ phi2d: array n bottom plates to vcm
XS2TP1 t2p vcm phi1 phi1b vdda vssa tgate $ phi1: top plates p (Cs2, Cy2, Cd2) to vcm, opens first
XS2TP2 t2p x2n phi2 phi2b vdda vssa tgate $ phi2: top plates p to OTA2 inn
XS2TN1 t2n vcm phi1 phi1b vdda vssa tgate $ phi1: top plates n (Cs2, Cy2, Cd2) to vcm, opens first
XS2TN2 t2n x2p phi2 phi2b vdda vssa tgate $ phi2: top plates n to OTA2 inp

* ---- Cy2: subtracts beta*y1*Vref (beta = 0.4 = a1*alpha)
XCY2P t2p by2p sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35 $ Cy2p 265 fF: beta = Cy2/Cf2 = 0.4
XCY2N t2n by2n sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35 $ Cy2n 265 fF
XSYP1 by2p vcm phi1d phi1db vdda vssa tgate $ phi1d: Cy2p bottom plate to vcm
XSYP2 by2p dyp phi2d phi2db vdda vssa tgate $ phi2d: Cy2p bottom plate to its DAC level
XSYP3 dyp vrefp y1 y1b vdda vssa tgate $ vrefp when y1 = 1
XSYP4 dyp vrefn y1b y1 vdda vssa tgate $ vrefn when y1 = 0
XSYN1 by2n vcm phi1d phi1db vdda vssa tgate $ phi1d: Cy2n bottom plate to vcm
XSYN2 by2n dyn phi2d phi2db vdda vssa tgate $ phi2d: Cy2n bottom plate to its DAC level
XSYN3 dyn vrefn y1 y1b vdda vssa tgate $ vrefn when y1 = 1
XSYN4 dyn vrefp y1b y1 vdda vssa tgate $ vrefp when y1 = 0

* ---- Cd2: stage two's own DAC, gamma*y2*Vref (gamma = 0.4)
XCD2P t2p bd2p sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35 $ Cd2p 265 fF: gamma = Cd2/Cf2 = 0.4
XCD2N t2n bd2n sky130_fd_pr__cap_mim_m3_1 w=11.35 l=11.35 $ Cd2n 265 fF
XSDP1 bd2p vcm phi1d phi1db vdda vssa tgate $ phi1d: Cd2p bottom plate to vcm
XSDP2 bd2p ddp phi2d phi2db vdda vssa tgate $ phi2d: Cd2p bottom plate to its DAC level
XSDP3 ddp vrefp y2 y2b vdda vssa tgate $ vrefp when y2 = 1
XSDP4 ddp vrefn y2b y2 vdda vssa tgate $ vrefn when y2 = 0
XSDN1 bd2n vcm phi1d phi1db vdda vssa tgate $ phi1d: Cd2n bottom plate to vcm
XSDN2 bd2n ddn phi2d phi2db vdda vssa tgate $ phi2d: Cd2n bottom plate to its DAC level
XSDN3 ddn vrefn y2 y2b vdda vssa tgate $ vrefn when y2 = 1
XSDN4 ddn vrefp y2b y2 vdda vssa tgate $ vrefp when y2 = 0

* ---- Cf2: one plate per side, top plate on the virtual ground, bottom plate on the output
XCF2P x2n v2p sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03 $ Cf2p 661 fF: alpha = 0.8 at code 16
XCF2N x2p v2n sky130_fd_pr__cap_mim_m3_1 w=18.03 l=18.03 $ Cf2n 661 fF

* ---- OTA2 and CMP2
XOTA2 x2p x2n v2p v2n vcm vbn vbp vcasn vcasp phi1 phi1b phi2 phi2b vdda vssa ota $ same OTA as stage one; Cf2p closes inn to outp
XCMP2 v2p v2n phi1 y2 y2b vdda vssa comparator $ decides on v2 at phi1's rising edge: y2 = 1 when v2 > 0

* ---- estimated wire loads (basis in the header)
CW2TP t2p vssa 6f $ top plates p outside the array: to Cy2 and Cd2 top 3 + 3 (the array's own is extracted)
CW2TN t2n vssa 6f $ top plates n outside the array
CW2YBP by2p vssa 10f $ Cy2p bottom plate: 4.7 + 1.9 fringe + 3 routing
CW2YBN by2n vssa 10f $ Cy2n bottom plate
CW2DBP bd2p vssa 10f $ Cd2p bottom plate: 4.7 + 1.9 fringe + 3 routing
CW2DBN bd2n vssa 10f $ Cd2n bottom plate
CW2XN x2n vssa 8f $ virtual ground p side: routing
CW2XP x2p vssa 8f $ virtual ground n side: routing
CW2OP v2p vssa 23f $ v2p: Cf2 bottom plate 11.7 + 3.0 fringe + 8 routing to CMP2
CW2ON v2n vssa 23f $ v2n
CW2YDP dyp vssa 3f $ Cy2 DAC node p: routing
CW2YDN dyn vssa 3f $ Cy2 DAC node n: routing
CW2DDP ddp vssa 3f $ Cd2 DAC node p: routing
CW2DDN ddn vssa 3f $ Cd2 DAC node n: routing
.ends stage2
