* ---------------------------------------------------------------------------
* trim_array.spice: stage two's trimmed input capacitor, both sides
* ---------------------------------------------------------------------------
* Cs2 = Cfix + sum(t_k * 2^k * u2), a fixed part plus a 5-bit binary array of cap_mim_m3_1
* units, with its static switches and code inverters. Drawn by layout/trim_array.py, which
* follows this file.
*   inp, inn : driven (bottom-plate, metal 3) sides, p and n
*   tp, tn   : top plates, toward the OTA's virtual ground
*   vcm      : where an unselected unit's bottom plate sits (never floating)
*   t0..t4   : static trim code, t4 the MSB; code 0..31, delta rises with the code, 16 untrimmed
* Capacitance: the kit's model, C = Ca*(w + dw)*(l + dw), no perimeter term:
*               Ca (fF/um2)   dw (um)
*   typical   2.00          0.150
*   cap high  2.23          0.245
*   cap low   1.78          0.055
*   u2 = 1.05 x 1.05 um: 2.880 fF typical (3.740 cap high, 2.173 cap low).
*   Cfix = four plates of 7.58 x 7.58 um a side, 119.5 fF each: 478.0 fF.
*   Cs2 at code 16 = Cfix + 16 u2 = 524.1 fF here; the drawing adds about 5 fF between the
*   top plates and their own bottom-plate routing, so that the extracted Cs2(16) is 529 fF:
*   alpha = Cs2/Cf2 = 0.80 with Cf2 = 661 fF (array bench, tt, extracted; design notes).
*   LSB of delta = u2/(2*Cd2): 0.544% typical, 0.624% cap high, 0.469% cap low; the extraction
*   adds each unit's routing, and the trim bench measures 0.654% at ss_cold. Range to code 31,
*   15 LSB: 8.2%, 9.4%, 7.0% (the locked array_range asks 6%); a little more extracted.
* Why these sizes (design review R14):
* - Cfix is four equal plates a side, not one, so that the p and n sides and every bit share
*   one centroid in the drawing (one plate a side has no common centre with the other side).
*   Not 1 um units: Cs2 would follow the units' dw while Cy2 and Cd2 (one 11.35 um plate
*   each) hardly do, moving Cs2/Cd2 by +15.3% at cap high and -14.4% at cap low.
* - Four 7.58 um plates and 16 units still carry more dw per area than Cd2: Cs2/Cd2, and so
*   delta, moves +2.0% at cap high and -2.0% at cap low against typical (the model above;
*   +1.9% and -1.8% measured). The trim range absorbs it; delta at codes 0, 16, 31 was
*   simulated at ss_cold and ff_hot (design notes).
* - The unit is 1.05 um, not 1 um: with 1 um the range to code 31 at cap low is 15 x 0.43%
*   = 6.4% against the locked 6%; 1.05 um gives 7.0% there. At cap high its LSB is 0.654%
*   (measured), so the best code lies within 0.33% of delta = 0 and its neighbours within 0.98%.
* Each unit and each plate is its own instance (own mismatch draw); no m or mult.
* Each bit's bottom plates go to inp/inn through a tgate_trim when the bit is 1, and to vcm
* through another when it is 0. Only the bit nodes' own switch resistance (<= 1 kohm at
* ss_cold, in series with at most 16 u2 = 46 fF, 46 ps) sits in the sampling path.
* The drawing's dummy units (a ring, and two inside the unit block) have both plates on one
* net and are not listed here (LVS drops them).
.subckt trim_array inp inn tp tn vcm t0 t1 t2 t3 t4 vdda vssa

* fixed part: four plates a side (c0 = top plate, c1 = bottom plate, metal 3)
XCFP0 tp inp sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix p plate 1 of 4: 119.5 fF; four make 478.0 fF, with 16 u2 and the drawing's 5 fF alpha = 0.8
XCFP1 tp inp sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix p plate 2 of 4
XCFP2 tp inp sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix p plate 3 of 4
XCFP3 tp inp sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix p plate 4 of 4
XCFN0 tn inn sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix n plate 1 of 4: as on the p side
XCFN1 tn inn sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix n plate 2 of 4
XCFN2 tn inn sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix n plate 3 of 4
XCFN3 tn inn sky130_fd_pr__cap_mim_m3_1 w=7.58 l=7.58 $ Cfix n plate 4 of 4

* code inverters: tkb = not tk, static; standard-cell-like sizes, speed irrelevant
XMIN0 t0b t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static inverter: minimum-length logic device
XMIP0 t0b t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter: about 1.5x the n width for a mid trip point
XMIN1 t1b t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as bit 0
XMIP1 t1b t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XMIN2 t2b t2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as bit 0
XMIP2 t2b t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XMIN3 t3b t3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as bit 0
XMIP3 t3b t3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XMIN4 t4b t4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as bit 0
XMIP4 t4b t4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0

* bit 0: 1 unit a side (2.88 fF typical)
XCB0P0 tp b0p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2 = 2.88 fF: 0.550% of Cs2 at mid code, 0.544% of delta
XSB0P1 inp b0p t0 t0b vdda vssa tgate_trim $ bit = 1: units in Cs2, bottom plates driven from inp
XSB0P0 vcm b0p t0b t0 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm, no charge moved
XCB0N0 tn b0n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2, n side
XSB0N1 inn b0n t0 t0b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inn
XSB0N0 vcm b0n t0b t0 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm

* bit 1: 2 units a side (5.76 fF typical)
XCB1P0 tp b1p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB1P1 tp b1p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB1P1 inp b1p t1 t1b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inp
XSB1P0 vcm b1p t1b t1 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm
XCB1N0 tn b1n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB1N1 tn b1n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB1N1 inn b1n t1 t1b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inn
XSB1N0 vcm b1n t1b t1 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm

* bit 2: 4 units a side (11.52 fF typical)
XCB2P0 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2P1 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2P2 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2P3 tp b2p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB2P1 inp b2p t2 t2b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inp
XSB2P0 vcm b2p t2b t2 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm
XCB2N0 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2N1 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2N2 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB2N3 tn b2n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB2N1 inn b2n t2 t2b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inn
XSB2N0 vcm b2n t2b t2 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm

* bit 3: 8 units a side (23.04 fF typical)
XCB3P0 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P1 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P2 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P3 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P4 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P5 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P6 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3P7 tp b3p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB3P1 inp b3p t3 t3b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inp
XSB3P0 vcm b3p t3b t3 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm
XCB3N0 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N1 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N2 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N3 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N4 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N5 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N6 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB3N7 tn b3n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB3N1 inn b3n t3 t3b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inn
XSB3N0 vcm b3n t3b t3 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm

* bit 4: 16 units a side (46.08 fF typical)
XCB4P0 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P1 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P2 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P3 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P4 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P5 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P6 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P7 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P8 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P9 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P10 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P11 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P12 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P13 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P14 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4P15 tp b4p sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB4P1 inp b4p t4 t4b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inp
XSB4P0 vcm b4p t4b t4 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm
XCB4N0 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N1 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N2 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N3 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N4 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N5 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N6 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N7 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N8 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N9 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N10 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N11 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N12 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N13 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N14 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XCB4N15 tn b4n sky130_fd_pr__cap_mim_m3_1 w=1.05 l=1.05 $ unit u2
XSB4N1 inn b4n t4 t4b vdda vssa tgate_trim $ bit = 1: bottom plates driven from inn
XSB4N0 vcm b4n t4b t4 vdda vssa tgate_trim $ bit = 0: bottom plates held at vcm

.ends trim_array
