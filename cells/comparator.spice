* ---------------------------------------------------------------------------
* comparator.spice: StrongARM comparator with NAND SR latch
* ---------------------------------------------------------------------------
* q = 1 when inp > inn at clk's rising edge; clk low resets the StrongARM core, and the
* SR latch holds q and qb through it.
* Start: a supply ramp with clk low leaves q = 0, qb = 1. MOS capacitors hold qi to vssa
* and qbi to vdda while the supply ramps, because the sizing asymmetry alone lost to the
* macro's heavier load on q (a 10 fF logic input) at ff, 125 C.
.subckt comparator inp inn clk q qb vdda vssa
* ---- StrongARM core
XMT  t clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch: low drop at 1.62 V so the pair keeps its Vgs
XM1  dp inp t vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input pair: lvt for overdrive at 0.8 V, -40 C; 24x the minimum gate area: sigma(Vos) 4.25 mV, under 5 mV
XM2  dn inn t vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ input pair, matched to XM1
XM3  om on dp vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled nfet of the latch; 8x the minimum area, its offset second after the pair's
XM4  on om dn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled nfet, matched to XM3
XM5  om on vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled pfet: restores the winning side to vdda; 8x the minimum area for matching
XM6  on om vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cross-coupled pfet, matched to XM5
XM7  om clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output reset: precharges in the ~190 ns low phase, small for low load
XM8  on clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ output reset, matched to XM7
XM9  dp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pair-drain reset: removes memory of the last decision (hysteresis)
XM10 dn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pair-drain reset, matched to XM9
* om falls when inp > inn (XM1 draws more); on falls when inn > inp.
* ---- buffers: om/on drive only these equal inverters, whose input capacitance is
* the same on both sides until the decision. (Driving the SR latch directly made
* the load on om/on depend on the held state: a state-dependent offset > 1 mV.)
XC1 omb om vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer pfet: small load on the latch node
XC2 omb om vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer nfet: small load on the latch node
XC3 onb on vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer pfet, matched to XC1
XC4 onb on vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ buffer nfet, matched to XC2
XC5 sn omb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter: restores the active-low set input of the NAND latch
XC6 sn omb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second inverter nfet
XC7 rn onb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second inverter: active-low reset input of the NAND latch
XC8 rn onb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second inverter nfet
* ---- NAND SR latch: set_n = sn (low when inp > inn), reset_n = rn
* qi = NAND(sn, qbi): sn low -> qi high.   qbi = NAND(rn, qi): rn low -> qbi high.
XA1 qi sn vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND pull-up (set input)
XA2 qi qbi vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND pull-up (feedback)
XA3 qi sn a1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND series pull-down
XA4 a1 qbi vssa vssa sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ NAND series pull-down; wider than XB4 so a supply ramp settles qi low (q = 0)
XB1 qbi rn vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND pull-up (reset input)
XB2 qbi qi vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND pull-up (feedback)
XB3 qbi rn b1 vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND series pull-down
XB4 b1 qi vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NAND series pull-down
* ---- output drivers: q = not(qbi) = qi, qb = not(qi); each loads the latch equally
XQP q qbi vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ q driver pull-up: ~200 fF load in ~1 ns at ss_cold
XQN q qbi vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ q driver pull-down, half the pfet for balanced edges
XRP qb qi vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ qb driver pull-up, same as q
XRN qb qi vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ qb driver pull-down, same as q
* ---- start-up preset
XKP vdda qbi vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ couples qbi up with the ramp; holds q = 0 against 60 fF more on q than on qb at ff_hot
XKN vssa qi vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds qi at vssa during the ramp; pairs with XKP
.ends comparator
