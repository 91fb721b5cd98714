* -------------------------------------------------------------------------
* tgate.spice: transmission gate of the SC stages
* -------------------------------------------------------------------------
* On when en = 1, enb = 0. Sized at ss_cold (1.62 V, -40 C), where mid-supply
* is the weak point: at 0.8 V the nfet has about 0.1 V of overdrive after body
* effect and the pfet less. R_on = 1.4 kohm at 0.8 V, 3.0 kohm worst over
* 0.4..1.2 V (near 0.9 V); R_on*C = 0.75 ns (0.8 V) and 1.5 ns (worst) on 0.5 pF.
* Minimum L on both devices keeps the channel charge (charge injection) small:
* about 9 fC of total channel charge at 1.8 V.
.subckt tgate a b en enb vdda vssa
XMN a en b vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1.7 kohm alone at 0.8 V, ss_cold; L minimum for least channel charge; W=7 is a model bin
XMP a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ carries 0.85..1.2 V where the nfet is off; L=0.35 is the lvt pfet minimum; W=7 largest bin
.ends tgate
