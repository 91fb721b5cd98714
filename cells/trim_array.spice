* trim_array: stage two's input capacitor Cs2 for both sides, a fixed part plus a 5-bit
* binary array of cap_mim_m3_1 units. Cs2 = Cfix + sum(t_k * 2^k * u2), u2 = 1 x 1 um unit.
*   inp, inn : driven (bottom-plate, metal 3) sides, p and n
*   tp, tn   : top plates, toward the OTA's virtual ground
*   vcm      : where an unselected unit's bottom plate sits (never floating)
*   t0..t4   : static trim code, t4 the MSB; code 0..31, delta rises with the code, 16 untrimmed
* Capacitance (typical, C = 2.0 fF/um2 * (w+0.15)*(l+0.15)):
*   u2 = 1 x 1 um: 2.645 fF. Cfix = one 15.45 x 15.45 um instance: 486.7 fF = 184 u2.
*   Cs2 at code 16 = Cfix + 16 u2 = 200 u2 = 529 fF; LSB = 0.5% of it; range 31 LSB, about +-7.8%.
* Cfix (and Cf2, Cy2, Cd2 in stage2) are larger single instances, not arrays of u2: the edge
* term dw does not scale alike on a 1 um and a 15 um plate, so alpha = Cs2/Cf2 and hence delta
* move about 1% between the cap corners. The trim absorbs it; the range (+-7.8%) has room.
* Each unit is its own instance (own mismatch draw); no m or mult.
* Each bit's bottom plates go to inp/inn through a tgate_trim when the bit is 1, and to vcm
* through another when it is 0. Only the bit nodes' own switch resistance (<= 1 kohm at
* ss_cold, in series with at most 16 u2 = 42 fF, 42 ps) sits in the sampling path.
* Wire loads and the bottom-plate parasitic are not here: the level above (stage2) carries
* them until this block is drawn and extracted.
.subckt trim_array inp inn tp tn vcm t0 t1 t2 t3 t4 vdda vssa

* fixed part, one instance per side (c0 = top plate, c1 = bottom plate, metal 3)
XCFP tp inp sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ Cfix p: 486.7 fF = 184 u2, one plate (see header)
XCFN tn inn sky130_fd_pr__cap_mim_m3_1 w=15.45 l=15.45 $ Cfix n: 486.7 fF = 184 u2, one plate (see header)

* code inverters: tkb = not tk, static; standard-cell-like sizes, speed irrelevant
XMIN0 t0b t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP0 t0b t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point
XMIN1 t1b t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP1 t1b t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point
XMIN2 t2b t2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP2 t2b t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point
XMIN3 t3b t3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP3 t3b t3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point
XMIN4 t4b t4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP4 t4b t4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point

* bit 0: 1 unit(s) of u2 per side (2.65 fF typical)
XCB0p0 tp b0p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB0p1 inp b0p t0 t0b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB0p0 vcm b0p t0b t0 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB0n0 tn b0n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB0n1 inn b0n t0 t0b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inn
XSB0n0 vcm b0n t0b t0 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved

* bit 1: 2 unit(s) of u2 per side (5.29 fF typical)
XCB1p0 tp b1p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB1p1 tp b1p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB1p1 inp b1p t1 t1b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB1p0 vcm b1p t1b t1 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB1n0 tn b1n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB1n1 tn b1n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB1n1 inn b1n t1 t1b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inn
XSB1n0 vcm b1n t1b t1 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved

* bit 2: 4 unit(s) of u2 per side (10.58 fF typical)
XCB2p0 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2p1 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2p2 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2p3 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB2p1 inp b2p t2 t2b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB2p0 vcm b2p t2b t2 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB2n0 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2n1 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2n2 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB2n3 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB2n1 inn b2n t2 t2b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inn
XSB2n0 vcm b2n t2b t2 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved

* bit 3: 8 unit(s) of u2 per side (21.16 fF typical)
XCB3p0 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p1 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p2 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p3 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p4 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p5 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p6 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3p7 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB3p1 inp b3p t3 t3b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB3p0 vcm b3p t3b t3 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB3n0 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n1 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n2 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n3 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n4 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n5 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n6 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB3n7 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB3n1 inn b3n t3 t3b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inn
XSB3n0 vcm b3n t3b t3 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved

* bit 4: 16 unit(s) of u2 per side (42.32 fF typical)
XCB4p0 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p1 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p2 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p3 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p4 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p5 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p6 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p7 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p8 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p9 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p10 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p11 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p12 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p13 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p14 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4p15 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB4p1 inp b4p t4 t4b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB4p0 vcm b4p t4b t4 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB4n0 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n1 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n2 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n3 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n4 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n5 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n6 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n7 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n8 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n9 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n10 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n11 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n12 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n13 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n14 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XCB4n15 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ unit u2 = 2.645 fF: 0.5% of Cs2 at mid code
XSB4n1 inn b4n t4 t4b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inn
XSB4n0 vcm b4n t4b t4 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved

.ends trim_array
