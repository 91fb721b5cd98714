* -------------------------------------------------------------------------
* tgate_trim.spice: static transmission gate of the trim array
* -------------------------------------------------------------------------
* group, in series with the sampling capacitor units). On when en = 1, enb = 0.
* Static, so its channel charge does not matter; R_on sets it: <= 1 kohm at
* 0.8 V at ss_cold (1.62 V, -40 C). Two nfet fingers and two pfet fingers as
* repeated instances (no m=): R_on = 0.71 kohm at 0.8 V, ss_cold.
* Off leakage at ff_hot 125 C is set by the lvt nfet; see the block bench.
.subckt tgate_trim a b en enb vdda vssa
XMN1 a en b vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ two 7 um fingers: 0.84 kohm at 0.8 V, ss_cold; lvt since a regular nfet has no overdrive there
XMN2 a en b vssa sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ second nfet finger (repeated instance)
XMP1 a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ pfet pair covers 0.85..1.2 V where the nfet is off (1.7 kohm at 0.9 V)
XMP2 a enb b vdda sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ second pfet finger (repeated instance)
.ends tgate_trim
