* jormash_mod: the macro's analog top (a level, .included by the decks; not a leaf).
* Ports follow the architecture's pin table. Stage one and stage two are levels too;
* the leaves (clkgen, bias, ota, comparator, tgate, tgate_trim, trim_array) are
* supplied by the sign-off tool from cells/<leaf>.spice.
.include stage1.spice
.include stage2.spice

.subckt jormash_mod vinp vinn clk ibias vrefp vrefn vcm t0 t1 t2 t3 t4 y1 y2 vdda vssa
xclk clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda vssa clkgen
xbias ibias vbn vbp vcasn vcasp vdda vssa bias
xs1 vinp vinn v1p v1n y1 y1b vrefp vrefn vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcasn vcasp vdda vssa stage1
xs2 v1p v1n y1 y1b v2p v2n y2 y2b vrefp vrefn vcm t0 t1 t2 t3 t4 phi1 phi1b phi1d phi1db
+ phi2 phi2b phi2d phi2db vbn vbp vcasn vcasp vdda vssa stage2
* Estimated wire loads of the clock lines that run from clkgen to both stages
* (about 300 um of metal 1/2 at ~0.1 fF/um each). They stay until the assembly is drawn: the
* drawn clkgen's extraction holds only the wiring inside the cell.
cw_phi1 phi1 vssa 30f
cw_phi1b phi1b vssa 30f
cw_phi1d phi1d vssa 30f
cw_phi1db phi1db vssa 30f
cw_phi2 phi2 vssa 30f
cw_phi2b phi2b vssa 30f
cw_phi2d phi2d vssa 30f
cw_phi2db phi2db vssa 30f
* Bias lines to both OTAs (about 200 um each).
cw_vbn vbn vssa 20f
cw_vbp vbp vssa 20f
cw_vcasn vcasn vssa 20f
cw_vcasp vcasp vssa 20f
.ends jormash_mod
