* -------------------------------------------------------------------------
* clkgen.spice: two-phase non-overlapping clock generator
* -------------------------------------------------------------------------
* phi1 high while clk is high (less the gap), phi2 while clk is low. Each phase
* starts only after the other's delayed phase (phiNd, the loaded output line) has
* fallen, so gap = d + NOR + early delay, and phiNd never overlaps the next phase.
* phiNd falls d after phiN (bottom-plate sampling: the virtual-ground switch opens
* first). Delay stages are lvt inverters at L = 1-2 um: their delay moves 1.3x
* between ss_cold and ff_hot (minimum-length regular inverters: 1.9x), so the
* gap and d fit their windows (gap 4-12 ns, d 2-4 ns) at the three corners.
* Over the whole box (ss/ff, 1.62-1.98 V, -40..125 C) they are fastest at ff,
* 1.98 V, -40 C and slowest at ss, 1.62 V, 125 C: gap 4.4-10.3 ns, d 1.6-3.7 ns.
* Drivers sized for ~150 fF per line (tgate gates and wiring); at 300 fF the gap
* grows (it waits for the loaded phiNd) and d is unchanged.
.subckt clkgen clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdda vssa
* ---- input: the bench clock (50 ohm, 1 ns edges) squared up, both polarities
XI1P ckb clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input inverter: small load on the 50 ohm source (pull-up)
XI1N ckb clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ input inverter: small load on the 50 ohm source (pull-down)
XI2P ck ckb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ true clock for NOR2 (pull-up)
XI2N ck ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ true clock for NOR2 (pull-down)
* ---- phase 1: a1 = NOR(ckb, phi2d) is high only once phi2d has fallen
XN1PA n1m ckb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR1, cross-coupled through phi2d (the loaded output) so the gap holds under load: series pull-up, 4x the nfet for the stack
XN1PB a1 phi2d n1m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR1, cross-coupled through phi2d (the loaded output) so the gap holds under load: series pull-up
XN1NA a1 ckb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR1, cross-coupled through phi2d (the loaded output) so the gap holds under load: pull-down
XN1NB a1 phi2d vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR1, cross-coupled through phi2d (the loaded output) so the gap holds under load: pull-down
* early delay: four lvt stages set the gap beyond phi2d's fall
XE11P e11 a1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay stage, lvt L=2, W=1: ~2 ns into E2, least spread over corners (pull-up)
XE11N e11 a1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay stage, lvt L=2, W=1: ~2 ns into E2, least spread over corners (pull-down)
XE12P e12 e11 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gap delay stage; W=7 is E11's load (~4x its own) and sets the gap (pull-up)
XE12N e12 e11 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gap delay stage; W=7 is E11's load (~4x its own) and sets the gap (pull-down)
XE13P e13 e12 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1: ~0.3 ns, keeps the gap >= 4 ns at ff, 1.98 V, -40 C (pull-up)
XE13N e13 e12 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1: ~0.3 ns, keeps the gap >= 4 ns at ff, 1.98 V, -40 C (pull-down)
XE14P e14 e13 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1 (pull-up)
XE14N e14 e13 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1 (pull-down)
* phi1 drivers: g11/g12 square up the slow delay-stage edge; phi1b lags phi1 by g12 (<= 0.15 ns)
XG11P g11 e14 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow edge of e14; drives the phi1 driver (pull-up)
XG11N g11 e14 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow edge of e14; drives the phi1 driver (pull-down)
XG12P g12 g11 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second polarity for phi1b (pull-up)
XG12N g12 g11 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second polarity for phi1b (pull-down)
XP1BP phi1 g11 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver: ~150 fF phase line, edges < 1 ns at ss_cold (pull-up)
XP1BN phi1 g11 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver: ~150 fF phase line, edges < 1 ns at ss_cold (pull-down)
XP1CP phi1b g12 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement driver, same size (pull-up)
XP1CN phi1b g12 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement driver, same size (pull-down)
* late delay: phi1d falls d after phi1 (bottom-plate sampling, 2-4 ns)
XK1P k1 g11 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the late delay chain, so its load stays off phi1b (pull-up)
XK1N k1 g11 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the late delay chain, so its load stays off phi1b (pull-down)
XD11P f11 k1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom-plate delay stage, lvt L=2, W=3 (pull-up)
XD11N f11 k1 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom-plate delay stage, lvt L=2, W=3 (pull-down)
XD12P f12 f11 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bottom-plate delay stage; W=5 against D11's 3 sets d = 2.3-3.0 ns over the corners (pull-up)
XD12N f12 f11 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bottom-plate delay stage; W=5 against D11's 3 sets d = 2.3-3.0 ns over the corners (pull-down)
XH11P h11 f12 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow edge of f12 (pull-up)
XH11N h11 f12 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow edge of f12 (pull-down)
XH12P h12 h11 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second polarity for phi1db (pull-up)
XH12N h12 h11 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second polarity for phi1db (pull-down)
XQ1BP phi1d h11 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver of phi1d: ~150 fF line (pull-up)
XQ1BN phi1d h11 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver of phi1d: ~150 fF line (pull-down)
XQ1CP phi1db h12 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement driver of phi1d (pull-up)
XQ1CN phi1db h12 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement driver of phi1d (pull-down)
* ---- phase 2: a2 = NOR(ck, phi1d) is high only once phi1d has fallen
XN2PA n2m ck vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2, cross-coupled through phi1d (the loaded output) so the gap holds under load: series pull-up, 4x the nfet for the stack
XN2PB a2 phi1d n2m vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR2, cross-coupled through phi1d (the loaded output) so the gap holds under load: series pull-up
XN2NA a2 ck vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2, cross-coupled through phi1d (the loaded output) so the gap holds under load: pull-down
XN2NB a2 phi1d vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR2, cross-coupled through phi1d (the loaded output) so the gap holds under load: pull-down
* early delay: four lvt stages set the gap beyond phi1d's fall
XE21P e21 a2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay stage, lvt L=2, W=1: ~2 ns into E2, least spread over corners (pull-up)
XE21N e21 a2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap delay stage, lvt L=2, W=1: ~2 ns into E2, least spread over corners (pull-down)
XE22P e22 e21 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gap delay stage; W=7 is E21's load (~4x its own) and sets the gap (pull-up)
XE22N e22 e21 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ gap delay stage; W=7 is E21's load (~4x its own) and sets the gap (pull-down)
XE23P e23 e22 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1: ~0.3 ns, keeps the gap >= 4 ns at ff, 1.98 V, -40 C (pull-up)
XE23N e23 e22 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1: ~0.3 ns, keeps the gap >= 4 ns at ff, 1.98 V, -40 C (pull-down)
XE24P e24 e23 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1 (pull-up)
XE24N e24 e23 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gap trim stage, lvt L=1 (pull-down)
* phi2 drivers: g21/g22 square up the slow delay-stage edge; phi2b lags phi2 by g22 (<= 0.15 ns)
XG21P g21 e24 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow edge of e24; drives the phi2 driver (pull-up)
XG21N g21 e24 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow edge of e24; drives the phi2 driver (pull-down)
XG22P g22 g21 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second polarity for phi2b (pull-up)
XG22N g22 g21 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second polarity for phi2b (pull-down)
XP2BP phi2 g21 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver: ~150 fF phase line, edges < 1 ns at ss_cold (pull-up)
XP2BN phi2 g21 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver: ~150 fF phase line, edges < 1 ns at ss_cold (pull-down)
XP2CP phi2b g22 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement driver, same size (pull-up)
XP2CN phi2b g22 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement driver, same size (pull-down)
* late delay: phi2d falls d after phi2 (bottom-plate sampling, 2-4 ns)
XK2P k2 g21 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the late delay chain, so its load stays off phi2b (pull-up)
XK2N k2 g21 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the late delay chain, so its load stays off phi2b (pull-down)
XD21P f21 k2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom-plate delay stage, lvt L=2, W=3 (pull-up)
XD21N f21 k2 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ bottom-plate delay stage, lvt L=2, W=3 (pull-down)
XD22P f22 f21 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bottom-plate delay stage; W=5 against D21's 3 sets d = 2.3-3.0 ns over the corners (pull-up)
XD22N f22 f21 vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bottom-plate delay stage; W=5 against D21's 3 sets d = 2.3-3.0 ns over the corners (pull-down)
XH21P h21 f22 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the slow edge of f22 (pull-up)
XH21N h21 f22 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squares the slow edge of f22 (pull-down)
XH22P h22 h21 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second polarity for phi2db (pull-up)
XH22N h22 h21 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second polarity for phi2db (pull-down)
XQ2BP phi2d h21 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ driver of phi2d: ~150 fF line (pull-up)
XQ2BN phi2d h21 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ driver of phi2d: ~150 fF line (pull-down)
XQ2CP phi2db h22 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ complement driver of phi2d (pull-up)
XQ2CN phi2db h22 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ complement driver of phi2d (pull-down)
.ends clkgen
