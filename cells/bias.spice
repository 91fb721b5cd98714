* ---------------------------------------------------------------------------
* bias.spice: mirrors and cascode bias for both OTAs
* ---------------------------------------------------------------------------
* Wide-swing cascode bias from the 10 uA reference current.
* ibias: 10 uA flows INTO this pin (bench: 10 Mohm || 1 pF current source from vdda).
* Five 10 uA branches (reference, vbp, vcasp, vcasn, vbn): 50 uA in all, ibias included.
* No self-biased loop: every branch is fed, directly or through vbp, from the reference diode,
* so there is no zero-current state. The start-up branch exists for speed alone: vbp carries the
* gates of all sixteen OTA top sources (about 7,700 um2), which one 10 uA branch pulls down by
* 1.2 V in 7 us at 1.62 V, -40 C, and vcasn and vbn wait on vbp.
* The outputs drive gates only (both OTAs tie to them). vbn and vbp come from self-cascoded
* diodes built from the OTA's own unit devices (NMOS W=13.5 L=2, PMOS W=96 L=4, 10 uA each; cascodes
* at the OTA's cascode current density), so the OTA's mirrors copy these branches at equal Vds
* and its sink current matches (top - tail/2): the SC CMFB then needs no offset to hold vcm.
* PMOS: the mirror units are plain pfet_01v8 as the OTA's top sources (half the lvt's mismatch);
* the cascodes and the vcasp diode are lvt, which leaves room for vcasp at 1.62 V, -40 C
* (the plain pfet's |Vth| is 1.0-1.17 V there).
.subckt bias ibias vbn vbp vcasn vcasp vdda vssa
* reference diode and its two plain mirrors (their Vds differ, which only scales every current alike)
XMNR ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ reference diode: W/L 3 (Vdsat ~0.15 V) so that its copy under vbp keeps its margin at 1.62 V, -40 C; long L for copies within a few % at unequal Vds
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy of ibias pulled from the vbp diode
XMN2 vcasp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1:1 copy of ibias pulled from the vcasp diode
* vcasp: lvt PMOS diode of low W/L: Vsg = the cascode's Vsg + the top sources' Vsd (0.21-0.31 V)
XMPD vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 5 against the cascode unit's 96: its extra Vsg is the top sources' Vsd, 75-130 mV above their Vdsat over the corners and crossings (least at ss_cold); a smaller W/L would hand that room back to the top sources and starve the cascodes at full scale
* vbp: self-cascoded PMOS diode (the OTA's top-source unit under its cascode)
XMP0 pc0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ PMOS mirror unit, as the OTA's top sources (plain pfet W=96 L=4)
XMPC0 vbp vcasp pc0 vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ cascode at the OTA's PMOS cascode density (10 uA in W=96, L=1); its Vsd is the unit's Vsg less the unit's Vsd (plain pfet: 0.7-1.1 V), so it stays saturated at every corner (R10: the lvt unit left it in triode at ff_hot)
* vcasn: 10 uA from a cascoded PMOS copy into an NMOS diode of low W/L
XMP3 pc3 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ PMOS unit copy, 10 uA
XMPC3 vcasn vcasp pc3 vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ its cascode: Vsd = vdd - Vsd(XMP3) - vcasn, >= 0.4 V at 1.62 V (R10: in triode at 1.62 V, 125 C with the first design's vcasn)
XMND vcasn vcasn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=2 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ W/L 1.05: Vgs = the NMOS cascode's Vgs + the sinks' Vds, 85-93 mV above their Vdsat over the corners and crossings
* vbn: 10 uA from a cascoded PMOS copy into the self-cascoded NMOS unit
XMP4 pc4 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ PMOS unit copy, 10 uA
XMPC4 vbn vcasp pc4 vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ its cascode
XMNC4 vbn vcasn nc4 vssa sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ NMOS cascode at the OTA's density (10 uA in W=24, L=1)
XMN4 nc4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=13.5 l=2 ad=3.915 as=3.915 pd=27.58 ps=27.58 $ NMOS mirror unit, as the OTA's tail and sinks (W=13.5 L=2), at the sinks' Vds
* start-up: pulls vbp down until a copy of the top sources carries half its final current, then latches off
* While sux is high, XMSU pulls vbp down and XMSS lets the reference copy XMSR hold sud low. Once vbp has
* fallen, the detector XMSD outruns XMSR, sud rises, sux falls and XMSS cuts XMSR: the latch holds sud at
* vdda and sux at vssa, and every start-up device then has zero Vgs or zero Vds (leakage only).
* With sux high, a low vbp trips it, so the branch has one stable state and no way to stay on.
XMSU vbp sux vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-down: 180 uA at 1.62 V, -40 C, 18 times the diode branch; L=0.5, not minimum, for less leakage at 125 C with vbp on its drain
XMSD sud vbp vdda vdda sky130_fd_pr__pfet_01v8 w=19.2 l=4 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ detector: the top-source unit at 1/5 of its W (plain pfet, L=4, so that it tracks the top sources at every corner): 2 uA with vbp at its final value
XMSR sud ibias sur vssa sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ reference copy, W/L 1/10 of the reference diode's: 1 uA, so the latch trips at half the detector's final current, vbp 20-35 mV above its final value
XMSS sur sux vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch under the reference copy: opens as the latch trips, so that sud ends at vdda with no current
XMSIP sux sud vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, sud to sux: small, it drives two gates only
XMSIN sux sud vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, NMOS half
XMSC1 vssa sud vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ capacitor holding sud at vssa while the supply ramps: without it the detector's drain junction lifted sud, and the latch started off
XMSC2 vdda sux vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ capacitor that lifts sux with the supply, so that the latch starts on
.ends bias
