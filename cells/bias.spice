* bias: mirrors and wide-swing cascode bias for the two OTAs, from the 10 uA reference current.
* ibias: 10 uA flows INTO this pin (bench: 10 Mohm || 1 pF current source from vdda).
* Five 10 uA branches (reference, vbp, vcasp, vcasn, vbn): 50 uA in all, ibias included.
* No self-biased loop: every branch is fed, directly or through vbp, from the reference diode,
* so there is no zero-current state and no start-up circuit.
* The outputs drive gates only (both OTAs tie to them). vbn and vbp come from self-cascoded
* diodes built from the OTA's own unit devices (NMOS W=6 L=2, PMOS lvt W=16 L=2, 10 uA each; cascodes
* at the OTA's cascode current density), so the OTA's mirrors copy these branches at equal Vds
* and its sink current matches (top - tail/2): the SC CMFB then needs no offset to hold vcm.
* PMOS are lvt: the plain pfet_01v8 (|Vth| ~1.0-1.15 V) leaves no room for vcasp at 1.62 V, -40 C.
.subckt bias ibias vbn vbp vcasn vcasp vdda vssa
* reference diode and its two plain mirrors (their Vds differ, which only scales every current alike)
XMNR ibias ibias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reference diode: long L so the plain mirrors copy within a few % at unequal Vds
XMN1 vbp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 copy of ibias pulled from the vbp diode
XMN2 vcasp ibias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 copy of ibias pulled from the vcasp diode
* vcasp: PMOS diode of low W/L, Vsg = |Vth| + ~2.5 Vov: the OTA's top sources keep ~0.25 V of Vsd
XMPD vcasp vcasp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.67 against the cascode's 8: its extra Vsg (~0.35 V) is the top sources' Vsd
* vbp: self-cascoded PMOS diode (the OTA's top-source unit under its cascode)
XMP0 pc0 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS mirror unit, as the OTA's top sources
XMPC0 vbp vcasp pc0 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode at the OTA's PMOS cascode density (10 uA in W=8, L=1)
* vcasn: 10 uA from a cascoded PMOS copy into an NMOS diode of low W/L
XMP3 pc3 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS unit copy, 10 uA
XMPC3 vcasn vcasp pc3 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its cascode: Vsd equal to the vbp diode's
XMND vcasn vcasn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L 0.5 against the cascode's 6: Vgs = Vth + ~2.5 Vov, the sinks keep ~0.2-0.27 V of Vds
* vbn: 10 uA from a cascoded PMOS copy into the self-cascoded NMOS unit
XMP4 pc4 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PMOS unit copy, 10 uA
XMPC4 vbn vcasp pc4 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its cascode
XMNC4 vbn vcasn nc4 vssa sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NMOS cascode at the OTA's density (10 uA in W=3)
XMN4 nc4 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NMOS mirror unit, as the OTA's tail and sinks, at their Vds
.ends bias
