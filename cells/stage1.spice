* ---------------------------------------------------------------------------
* stage1.spice: stage one integrator, its DAC and comparator
* ---------------------------------------------------------------------------
* Stage one, a first-order fully differential switched-capacitor integrator
* with bottom-plate sampling, one capacitor for input and DAC, and its comparator.
* A level (not a leaf): decks .include it; it holds the integrator capacitors, the switch
* instances and the estimated wire loads, and instantiates the leaves ota, comparator, tgate.
*
* Per cycle: v1[n+1] = v1[n] + a1*(u[n] - y1[n])*Vref, v1 = v1p - v1n,
* u = (vinp - vinn)/Vref, y1 = +1 (y1 high) when v1 > 0 at phi1's rising edge, else -1.
*   phi1: Cs1 bottom plate to vinp (phi1d), top plate to vcm (phi1); OTA1 holds v1 on Cf1
*         (stage two samples it); CMP1 decides on v1 at phi1's rising edge, latches y1.
*   phi2: Cs1 top plate to OTA1's virtual ground (phi2), bottom plate (phi2d) to the DAC
*         level: p side vrefp if y1 else vrefn; n side mirrored.
* The switch on the virtual-ground side (phi1, phi2) opens 2-4 ns before the bottom-plate
* switch (phi1d, phi2d): the sampled charge does not depend on the input switch's injection.
* Sign check: top charge of Cs1p goes from Cs1*(vcm - vinp) to Cs1*(vcm - vdacp), so the
* charge Cs1*(vinp - vdacp) moves onto Cf1p and v1p rises by a1*(vinp - vdacp); with the n
* side mirrored, v1 rises by a1*(u - y1)*Vref.
*
* a1 = Cs1/Cf1 = 2 units / 4 units = 0.5, one unit geometry (cap_mim_m3_1 11.03 x 11.03 um;
* the kit's model, Ca*(w + dw)*(l + dw): 2.0 fF/um2 * 11.18^2 = 0.250 pF typical, 0.284 pF at
* cap high, 0.219 pF at cap low), so dw moves Cs1 and Cf1 alike and a1 holds at every cap
* corner. Cs1 = 0.5 pF per side meets the kT/C budget (>= 0.25 pF keeps 68 dB).
* Capacitor pins: c0 = top plate (toward the virtual ground), c1 = bottom plate (metal 3,
* driven side). Cf1's bottom plate faces the OTA output.
*
* Estimated wire loads (plain capacitors to vssa; they go when the drawn block's extraction
* replaces them). Basis: metal-3 bottom plate to substrate 0.035 fF/um2 over the plate (capm
* + 0.14 um enclosure each side) plus 0.041 fF/um of perimeter fringe (Magic's sky130 figure;
* Magic's own area figure, 0.012 fF/um2, is a third of the one used here, which also covers
* lower metals under the plate), plus routing at about 0.08 fF/um (metal 2/3, 0.14-0.3 um wide,
* area and both fringes). The top plate (capm, contacted from metal 4) sits over its own bottom
* plate and sees only its routing.
*   Cs1 bottom plate node: 2 x 11.31^2 um2 * 0.035 = 9.0 fF, 90 um * 0.041 = 3.7 fF,
*     50 um routing 4 fF: 17 fF
*   Cs1 top plate node: 60 um routing: 5 fF
*   virtual ground (OTA input, Cf1 top, switch): 100 um routing: 8 fF
*   output v1p/v1n: Cf1 bottom plates 4 x 11.31^2 * 0.035 = 17.9 fF, 181 um * 0.041 = 7.4 fF,
*     200 um routing to CMP1 and stage two's switches 16 fF: 41 fF
*   DAC node (between phi2d switch and the reference selectors): 40 um routing: 3 fF
.subckt stage1 vinp vinn v1p v1n y1 y1b vrefp vrefn vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa

* ---- p side: Cs1p (2 units), input and DAC in one capacitor
XCS1P0 s1tp s1bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs1 unit 0.25 pF: Cs1 = 0.5 pF for kT/C
XCS1P1 s1tp s1bp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs1 unit 0.25 pF: same geometry as Cf1, a1 holds at every corner
XS1P1 vinp s1bp phi1d phi1db vdda vssa tgate $ phi1d: bottom plate samples vinp, opens after the top switch
XS1P2 s1tp vcm phi1 phi1b vdda vssa tgate $ phi1: top plate to vcm, opens first (bottom-plate sampling)
XS1P3 s1tp x1n phi2 phi2b vdda vssa tgate $ phi2: top plate to OTA1's virtual ground (inn)
XS1P4 s1bp d1p phi2d phi2db vdda vssa tgate $ phi2d: bottom plate to the DAC level
XS1P5 d1p vrefp y1 y1b vdda vssa tgate $ DAC p side: vrefp when y1 = 1
XS1P6 d1p vrefn y1b y1 vdda vssa tgate $ DAC p side: vrefn when y1 = 0
* Cf1p (4 units) from OTA1 inn (top plate) to outp = v1p (bottom plate)
XCF1P0 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF: Cf1 = 1.0 pF, a1 = 0.5
XCF1P1 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF
XCF1P2 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF
XCF1P3 x1n v1p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF

* ---- n side, mirrored: vinn, top plate to OTA1 inp, DAC vrefn when y1 = 1 else vrefp
XCS1N0 s1tn s1bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs1 unit 0.25 pF: Cs1 = 0.5 pF for kT/C
XCS1N1 s1tn s1bn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cs1 unit 0.25 pF: same geometry as Cf1, a1 holds at every corner
XS1N1 vinn s1bn phi1d phi1db vdda vssa tgate $ phi1d: bottom plate samples vinn
XS1N2 s1tn vcm phi1 phi1b vdda vssa tgate $ phi1: top plate to vcm, opens first
XS1N3 s1tn x1p phi2 phi2b vdda vssa tgate $ phi2: top plate to OTA1's virtual ground (inp)
XS1N4 s1bn d1n phi2d phi2db vdda vssa tgate $ phi2d: bottom plate to the DAC level
XS1N5 d1n vrefn y1 y1b vdda vssa tgate $ DAC n side: vrefn when y1 = 1
XS1N6 d1n vrefp y1b y1 vdda vssa tgate $ DAC n side: vrefp when y1 = 0
* Cf1n (4 units) from OTA1 inp (top plate) to outn = v1n (bottom plate)
XCF1N0 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF: Cf1 = 1.0 pF, a1 = 0.5
XCF1N1 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF
XCF1N2 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF
XCF1N3 x1p v1n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ Cf1 unit 0.25 pF

* ---- OTA1 and CMP1
XOTA1 x1p x1n v1p v1n vcm vbn vbp vcasn vcasp phi1 phi1b phi2 phi2b vdda vssa ota $ outp - outn = A*(inp - inn); Cf1p closes inn to outp
XCMP1 v1p v1n phi1 y1 y1b vdda vssa comparator $ decides on v1 at phi1's rising edge: y1 = 1 when v1 > 0

* ---- estimated wire loads (basis in the header)
CW1SBP s1bp vssa 17f $ Cs1p bottom plate: 9.0 area + 3.7 fringe + 4 routing
CW1SBN s1bn vssa 17f $ Cs1n bottom plate
CW1STP s1tp vssa 5f $ Cs1p top plate: routing only
CW1STN s1tn vssa 5f $ Cs1n top plate
CW1XN x1n vssa 8f $ virtual ground p side: routing
CW1XP x1p vssa 8f $ virtual ground n side: routing
CW1OP v1p vssa 41f $ v1p: Cf1 bottom plates 17.9 + 7.4 fringe + 16 routing to CMP1 and stage two
CW1ON v1n vssa 41f $ v1n
CW1DP d1p vssa 3f $ DAC node p: routing
CW1DN d1n vssa 3f $ DAC node n: routing
.ends stage1
