# jormash datasheet

## 1. Description

jormash is a trimmed MASH 1-1 switched-capacitor sigma-delta modulator, a hard macro on SKY130
(sky130A) for an industrial sensor interface. It samples at 2.56 MHz with an oversampling ratio of
64, so the signal band is 20 kHz, and the on-macro logic delivers 21-bit words at 40 kS/s. Two
fully differential first-order SC loops feed a digital combiner that cancels stage one's
quantisation error. The cancellation holds only when stage one's error reaches stage two with
exactly the designed gain, so a 5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage
gain over about +-8 %. The trim code is static and is chosen once per part by the procedure of
section 5.

Every figure names its source: **model** (the real-number SystemVerilog model with parameters
from block simulations of the same corner and mismatch sample), **schematic** (ngspice on the
hand-written transistor netlists with junction areas and estimated wire loads), **extracted**
(the drawn leaves' extractions, trim array, transmission gate, clock generator, bias block,
comparator and OTA, inside the schematic of the levels above them) or **routed** (the logic after the stock OpenROAD flow). Noise in the
model is a `.noise` estimate of each integrator in its integrating phase plus the sampling kT/C,
with OTA1's flicker noise as a kf1/f term fitted to the same run, because ngspice has no
periodic noise analysis and its devices are silent in transient. Every figure also names its
run (section 10).

## 2. Pins

The analog macro (`cells/jormash_mod.spice`) has the following pins.

| pin | direction | level | function |
|---|---|---|---|
| vdda, vssa | supply | 1.62-1.98 V | analog supply and ground |
| vinp, vinn | input | vcm +- u*Vref/2 | differential input; -6 dBFS is u = 0.5 |
| vrefp, vrefn | input | 1.20 / 0.40 V | references, Vref = 0.8 V differential; decoupled at the pin |
| vcm | input | 0.80 V | common mode of the input, the integrators and the outputs |
| ibias | input | 10 uA into the pin | reference current of the bias block |
| clk | input | 0 / vdda, 50 % duty | 2.56 MHz sampling clock; the phases are made inside |
| t0..t4 | input | 0 / vdda, static | trim code, t4 the MSB; driven by the logic's trim_out |
| y1, y2 | output | 0 / vdda | the comparators' bits; they change after clk rises (section 4) |

The logic (`rtl/jormash_dig.sv`, synthesisable SystemVerilog, routed on sky130_fd_sc_hd) has
the following pins.

| pin | direction | function |
|---|---|---|
| clk | input | the macro's clk pin; the logic captures on the edge given in section 4 |
| rst_n | input | asynchronous, active low, released through a two-register synchroniser |
| y1, y2 | input | the macro's bit streams |
| trim_in[4:0] | input | static trim code from the chip's pins or fuses |
| trim_out[4:0] | output | the same code to t0..t4, held through reset |
| dout[20:0] | output | two's-complement word, u = +-1 at +-2^18, one word every 64 cycles |
| dvalid | output | high for one clock cycle after each new word |

## 3. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdda | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 2.56 | | MHz |
| signal band | | 20 | | kHz |
| ibias | | 10 | | uA |
| input, differential | -1 | | +1 | FS (1 FS = Vref = 0.8 V) |

The input range is the range over which the OTA gain rows hold: at full scale stage one swings
+-0.8 V differential, and +-0.815 V with three sigma of the comparator's 5 mV offset, which stage
one's integrator absorbs; both OTAs keep at least 60 dB there at every corner and at ff and ss,
1.62 V, 125 C (section 6). Sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
passives high) and ff_hot (ff, 1.98 V, 125 C, passives low). Five more crossings are run
outside CI (`crossings/README.md`).

## 4. Timing and transfer

The comparators decide at phi1's rising edge, which follows clk's rising edge, and their latches
hold y1 and y2 for the rest of the period. The logic therefore captures y1 and y2 on clk's
falling edge, the macro's own pin, half a period from either change. The ytiming bench measures
both windows on the transistors with 25 fF on each output (10 fF of logic input and 15 fF of
route), at every corner and at -40 and 125 C.

| figure | value | limit (own) | source, run |
|---|---|---|---|
| y1, y2 change after clk rises | 11.82 to 28.53 ns | - | extracted, CI |
| change to the capturing edge (setup window) | >= 166.78 ns (ss_cold, 125 C) | >= 25 ns | extracted, CI |
| capturing edge to the next change (hold window) | >= 207.13 ns (ff_hot, -40 C) | >= 25 ns | extracted, CI |

The 25 ns margin covers a clk duty cycle of 45-55 % (19.5 ns) and the logic's clock tree and
registers (under 5 ns). The flow's constraints take the same figures as input delays, referred
to the falling edge: 243 ns at most and 179 ns at least.

The combiner forms y[n] = y1[n-1] + y2[n] - y2[n-1] (levels -3, -1, 1, 3). The decimator is
sinc3 by 64, H(z) = ((1 - z^-64)/(1 - z^-1))^3, with a gain of 2^18 and 21-bit registers that
wrap modulo 2^21 by design.
## 5. Trim procedure

The trim code is chosen once per part. Bench `macro` runs the procedure at each corner and
mismatch sample, and `make trim` runs it over 20 samples a corner.

1. A stage record of the macro's transistors (stage one driving stage two, every drawn leaf
   extracted)
   steps the trim code through 0, 1, 2, 4, 8 and 16 under a seeded input. Least squares on the
   integrators' charge steps gives stage one's coefs (a1u, a1y, eps1, offset) and stage
   two's (alpha for each code, beta, gamma, eps2). delta(code) = alpha(code)*a1y/gamma - 1 for
   all 32 codes follows by superposing the bits. A comparator run gives the decision time and
   `.noise` runs give the thermal noise estimate.
2. The model, with thermal noise and integrator leakage off, is driven by a seeded white input
   uniform in +-0.5 FS, the same 2^18 samples for every code. The code of least quantisation
   noise from 100 Hz to 2 kHz (Blackman-Harris window, the input and its first difference
   fitted out) is picked, and a tie goes to the code nearer 16. The code of least abs(delta)
   is printed beside it, and a pick more than one code away is a printed miss.
3. At the picked code the model with everything on gives the SNDR (-6 dBFS at bin 127 of
   2^16, 4960.9 Hz). The leak-free pair (picked code against ideal gain) gives the low-band
   excess under the -6 dBFS tone at bin 511 of 2^18 and under the white stimulus.
4. The whole circuit then converts a DC input of 0.3 FS at the picked code. Its combined stream
   gives the windowed mean, its supply current the power, and its integrator states at the
   decision instants give stage two's fitted gain at that code, the gain error after trim. The
   model at the same parameters runs beside it over the same window.

## 6. Performance

The following table gives every locked row and the project's own rows over the corners and
mismatch samples that each row names, from run CI. "own" marks a row of the project's own; the
others are the locked specification's.

| row | condition | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| gain_error_trimmed | gain error at the model's pick, fitted on the whole circuit, 5 samples | -0.242 to -0.103 % | -0.282 to -0.137 % | +0.079 to +0.222 % | within +-1 % | extracted |
| gain_error_held_cold, _hot (own) | the 27 C pick held at -40 C / 125 C, stage records of 10 cycles, 5 samples | -0.245 to -0.107 % / -0.217 to -0.077 % | - | - | within +-1 % | extracted |
| gain_error_untrimmed (stretch) | delta at mid code 16, 5 samples | -0.239 to -0.102 % | - | - | within +-2 % | extracted |
| dc_accuracy | u = 0.3, 256 cycles, 128x128 triangular window, minus u, 5 samples | -0.00056 to +0.00103 FS | -0.00117 to +0.00066 FS | -0.00068 to +0.00127 FS | within +-0.005 FS | extracted |
| model_agreement | model minus transistors on that windowed mean, 5 samples | -0.000244 to +0.000122 FS | 0 to +0.000366 FS | 0 to +0.000122 FS | within +-0.005 FS | model and extracted |
| analog_power | mean supply power while converting, 5 samples | 0.403 to 0.422 mW | - | - | <= 1.2 mW | extracted |
| model_sndr (stretch 68 dB) | -6 dBFS at bin 127 of 2^16, after trim, 5 samples | 72.24 to 73.03 dB | 72.09 to 72.76 dB | 71.86 to 72.67 dB | >= 62 dB | model |
| model_low_band_noise | leak-free pair under the -6 dBFS tone, 5 samples | -1.08 to +1.57 dB | -0.15 to +2.16 dB | -0.60 to +1.80 dB | within +-6 dB | model |
| model_low_band_noise_white (own) | the same pair under the white stimulus, 5 samples | -0.32 to +1.76 dB | -0.88 to +2.64 dB | -0.60 to +0.42 dB | within +-6 dB | model |
| model_sndr_mid (own) | model at mid code, bin 31 of 2^14, a stage record of 20 cycles | 71.64 dB | - | - | >= 62 dB | model |
| transistor_sndr | whole circuit, -6 dBFS at 5 kHz, 5 x 512 cycles pooled, mid code | 73.37 dB | - | - | >= 62 dB | extracted |
| startup | output common mode from vcm 25 cycles after the supply ramp | 3.26 mV | 2.49 mV | 4.36 mV | <= 50 mV | extracted |
| stage2_settling | stage two's largest step to 0.1 %, a held +10 mV before it | - | 75.34 ns | - | <= 150 ns | extracted |
| ota1_gain, ota2_gain | smallest loaded DC gain over 0 to +-0.65 V | 68.69 dB | 66.08 dB | 69.25 dB | >= 60 dB | extracted (OTA) |
| ota1/2_gain_fs (own) | the same at +-0.815 V, full scale and three sigma of the comparator's offset | 67.81 dB | 64.87 dB | 66.82 dB | >= 60 dB | extracted (OTA) |
| (own, crossings) | gain at +-0.815 V, ss and ff at 1.62 V, 125 C (at +-0.65 V: 65.64 and 65.85 dB) | - | 60.67 dB | 60.14 dB | >= 60 dB | extracted (OTA) |
| ota1/2_phase_margin | smaller of phi1 and phi2 | 67.18 / 70.08 deg | 67.37 / 68.24 deg | 66.86 / 69.51 deg | >= 60 deg | extracted (OTA) |
| ota1/2_cm_phase_margin | common-mode loop from two current injections and node voltages, smaller phase | 81.87 / 72.75 deg | 82.43 / 74.72 deg | 81.46 / 73.90 deg | >= 45 deg | extracted (OTA) |
| ota_sat_margin (own) | smallest Vds - Vdsat, OTA and bias, zero swing (margins configuration) | 82.75 mV | 75.57 mV | 81.25 mV | >= 50 mV | schematic |
| ota1_offset_sigma (own) | OTA1 input-referred offset, one sigma, 30 draws | 0.816 mV | - | - | <= 1 mV | extracted (OTA) |
| comparator_offset (own) | trip point after a +1 and a -1 decision, their mean, 5 samples | -3.53 to +6.24 mV | -3.62 to +6.33 mV | -3.28 to +5.86 mV | within +-15 mV | extracted |
| comparator_hysteresis (own) | the two trip points' difference, 5 samples | 0 to +0.029 mV | 0 to +0.029 mV | 0 to +0.029 mV | within +-5 mV | extracted |
| comparator_decision (own) | clk to the output at 1 mV past the trip point, 5 samples | 2.61 to 2.66 ns | 4.39 to 4.57 ns | 1.90 to 1.95 ns | <= 20 ns | extracted |
| clkgen_gap_after_delay (own) | delayed phase falls before the other rises, -40 and 125 C | 4.04 ns | 5.44 ns | 3.23 ns | >= 1 ns | extracted |
| y_setup, y_hold (own) | section 4 | 173.8 / 211.0 ns | 166.8 / 217.8 ns | 178.0 / 207.1 ns | >= 25 ns | extracted |
| logic_bench, logic_reset | jormash_dig against a reference sinc3 of the model's stream; unknown bits after reset | 0 failures; 0 | - | - | 0 | RTL in Icarus |
| flow rows | route violations; setup / hold slack at slow (ss_100C_1v60) and fast (ff_n40C_1v95), 5 % derate | 0; +19.92 / +0.825 ns; +19.97 / +0.193 ns | - | - | 0; >= 0 | routed |
| array_range | the array alone, the smaller range from mid code (trim_array configuration) | 8.69 % | 9.64 % | 7.79 % | >= 6 % | extracted |
| clkgen_gap (own) | the drawn clock generator alone, smaller non-overlap gap, 150 fF a line (clkgen configuration) | 7.71 ns | 9.06 ns | 7.84 ns | >= 4 ns | extracted |
| comparator_decide (own) | the drawn comparator alone, slowest decision at +-1 mV from reset and after full scale (comparator configuration) | 2.78 ns | 4.74 ns | 2.02 ns | <= 20 ns | extracted |
| tgate_ron (own) | the drawn switch alone, largest R_on over 0.4 to 1.2 V (tgate configuration) | 1.02 kohm | 3.05 kohm | 0.47 kohm | <= 3.7 kohm | extracted |
| bias_supply (own) | the drawn bias block alone, supply current with the 10 uA reference (bias configuration) | 50.68 uA | 49.40 uA | 51.67 uA | <= 60 uA | extracted |
| ota_gain (own) | the drawn OTA alone in the stage-one loop network, smallest loaded gain over 0 to +-0.65 V (ota configuration) | 68.24 dB | 65.54 dB | 68.83 dB | >= 60 dB | extracted |

Beside the rows, run CI's macro bench prints the input-referred noise of stage one as .noise
estimates (model): OTA1's flicker term kf1/f, with kf1 fitted to the excess over the white floor
from 100 Hz to 2 kHz (9.8e-12 to 1.04e-11 V^2 at tt over the samples, a flicker corner near 37 kHz), and the white noise of
both integrators. The 0.1-10 Hz flicker figure extrapolates that fit below the band where it was
made. The comparator's decision, 1.9-4.6 ns in these runs, sits far inside the phase budget of
189 ns, and the pick landed on the code of least abs(delta) in all 15 runs.

The following table gives those noise estimates in uV rms, differential, at stage one's input,
over the five samples of each corner.

| band | part | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 100 Hz to 2 kHz | flicker (fitted) | 5.43-5.59 | 5.39-5.57 | 5.77-5.90 |
| 100 Hz to 2 kHz | white | 8.12-8.14 | 7.06-7.08 | 9.51-9.53 |
| 0.1 to 10 Hz | flicker (extrapolated) | 6.73-6.92 | 6.68-6.90 | 7.16-7.32 |
| 0.1 to 10 Hz | white | 0.59 | 0.51 | 0.69 |

## 7. Curves

The plots are drawn by `tools/plot_datasheet.py` from two of run CI's folders: bench `macro` at
tt, mismatch sample 1, and bench `settle` at ss_cold, with every drawn leaf extracted. The plot
tool reads the model's parameters from the macro run's own files and checks each figure that it
draws against the one the run printed. Thermal noise in the model is a .noise estimate.

![model spectrum after trim](img/model_spectrum.png)

`img/model_spectrum.png` (model, tt sample 1, code 16, -6 dBFS at 4960.9 Hz, everything on; CI):
the combined stream reads 72.25 dB SNDR and stage one's own stream 48.54 dB.

![delta and low-band noise over the codes](img/trim_codes.png)

`img/trim_codes.png` (block simulations with every drawn leaf extracted, and the model; tt
sample 1; CI): delta(code) runs from -9.48 % at code 0 to +8.45 % at code 31. Below it the
model's leak-free low-band noise under the white stimulus is shown against the code, relative to
the picked code 16 (delta -0.239 %); codes 0 and 31 read 24.0 and 23.2 dB above it.

![SNDR against input level](img/sndr_vs_level.png)

`img/sndr_vs_level.png` (model, tt sample 1, code 16, everything on; CI): SNDR peaks at 78.1 dB
at 0 dBFS and crosses 0 dB at -77.5 dBFS, a dynamic range of 77.5 dB, over the whole input range
of section 3; down to -80 dBFS it follows a slope of one through the -6 dBFS figure within
1.2 dB.

![stage two's settling step](img/settle_step.png)

`img/settle_step.png` (transistors, every drawn leaf extracted, ss_cold, code 16; CI): stage
two's largest step, +0.658 V, settles to 0.1 % in 75.3 ns.

## 8. Layout

The trim array and its switches are drawn by `layout/trim_array.py`, a klayout.db script, and are
clean in Magic and KLayout DRC and match in netgen LVS. The floor plan is as follows (um, origin
at the array's centre).

- The unit block holds 8 x 8 cap_mim_m3_1 units of 1.05 um, columns 5.5 um apart and rows 2.6 um.
  Columns 0, 3, 4 and 7 are the p side and 1, 2, 5 and 6 the n side, so both sides share the
  centre. Within a side every unit at (c, r) has a partner of the same bit at (7-c, 7-r), so each
  bit is centred on the array's centre, except bit 0, whose partner place holds a dummy.
- Cfix is four 7.58 um plates a side in two 2 x 2 groups at x = +-28.1 and +-38.4, the p and n
  plates cross-coupled so that both sides' Cfix is centred on the units' centre.
- A ring of 1.05 um dummy units sits on one metal-3 frame tied to vssa, each dummy's top plate
  tied to the frame through metal 4, so no dummy plate floats.
- Top plates are reached through via3 by one metal-4 line a column, up across the ring to the
  metal-3 buses tp and tn. Every line crosses the other side's bus, so both sides see the same.
- Bottom plates run through metal-2 tracks in the channel right of each column down to the
  metal-3 buses of the bit nodes and inp/inn.
- Below the buses sit the tgate_trim switches, one slice for each bit and side, p slices left
  and n slices right, mirrored, and the five code inverters.

The transmission gate is drawn by `layout/tgate.py` (9.8 x 4.3 um, 42 um2) and is
clean in Magic and KLayout DRC and matches in netgen LVS; its extraction adds 9.2 fF of wiring.
The nfet (7/0.15) sits above a ptap rail (vssa) and the pfet (7/0.35) below an ntap rail (vdda),
both lvt and with their gates across; the inner rows of both devices share one metal-1 plate (a)
and the outer rows are joined by three metal-2 straps (b). The gates' contacts sit at opposite
ends, en left and enb right. Its row limit is the switch budget R_on*C <= 2 ns on Cs2 at mid
code (529 fF), the largest capacitor one switch charges across the signal swing: 3.7 kohm. At
0.8 V it reads 0.26, 1.43 and 0.21 kohm at tt, ss_cold and ff_hot (G1).

![The drawn transmission gate](img/tgate.png)

The clock generator is drawn by `layout/clkgen.py` (182.5 x 33.8 um) and is clean in Magic and
KLayout DRC and matches in netgen LVS; its extraction adds 350 fF of wiring. Each gate is one
column, its nfet above a ptap rail (vssa) and its pfet below an ntap rail (vdda); every terminal
reaches one metal-3 track a net in the channel between the rows through a metal-2 line. Phase
one's columns run left of the input inverters in reverse order and phase two's right, so the
phase lines mirror each other. The outputs' wiring, phase one / phase two: phi 6.58 / 6.61 fF,
phib 6.61 / 6.53, phid 19.9 / 21.1 (each crosses to the other phase's NOR), phidb 6.51 / 5.28 fF,
against the 150 fF of switch gates on each line. Its row limit is the architecture's
non-overlap budget, gap >= 4 ns (G2).

![The drawn clock generator](img/clkgen.png)

The bias block is drawn by `layout/bias.py` (211.4 x 34.1 um) and is clean in Magic and KLayout
DRC and matches in netgen LVS; its extraction adds 943 fF of wiring. It follows the clock
generator's plan: one column a device pair, nfets above a ptap rail (vssa), pfets below an ntap
rail (vdda), one metal-3 track a net in the channel. The three PMOS mirror units (96/4) and
their lvt cascodes (96/1) alternate in six columns, each device four stacked fingers of 24 um,
as wide as the NMOS cascode (24/1) beneath the first; the reference diode and its two copies
(6/2) stand side by side beneath the next three. A second ntap strip at the n-well's lower edge
keeps the stacks' lowest fingers within the latch-up distance of a tap. Its row limit is the
architecture's budget for the block, 60 uA with ibias included (G3). The same bench ramps the
supply and ibias from zero over 6 cycles: at every corner the supply current 10-12 us after the
start is within 0.04 uA of the operating point's, so the start-up branch has let go, and all
four outputs are within 10 mV of their operating points 2.37, 2.63 and 2.34 us after the start
at tt, ss_cold and ff_hot, against the ramp's end at 2.34 us (G3).

![The drawn bias block](img/bias.png)

The comparator is drawn by `layout/comparator.py` (97.8 x 20.5 um) and is clean in Magic and
KLayout DRC and matches in netgen LVS; its extraction adds 156 fF of wiring. It is drawn as the
clock generator, one column a device pair, with the tail on the axis and the om half mirrored
to its left and the on half to its right: the input pair, both cross-coupled pairs, their reset
pfets and the buffers are mirror images, and shorted dummies end both rows. The tail's gate is
contacted at both ends and its drain lifted at two mirrored points, so clk and t couple equally
into inp and inn. Wiring, om side / on side: inp 1.32 / 1.41 fF, dp 9.90 / 10.28, om 15.41 /
15.54, omb 2.96 / 2.96, sn and rn 3.14 / 3.14 fF. Its row limit is the macro's comparator row,
a decision at 1 mV within 20 ns; the bench's four +-1 mV decisions must also keep their sign,
so a drawn offset above 1 mV fails the row (G4). The offset deck on the same extraction at tt,
no mismatch, reads an offset of 0.13 mV, no hysteresis and a 2.65 ns decision, against 0,
0.03 mV and 1.65 ns on the schematic (O1): the 15 fF of wiring on om and on slows the
regeneration by a third.

![The drawn comparator](img/comparator.png)

The OTA is drawn by `layout/ota.py` (348.4 x 60.8 um) and is clean in Magic and KLayout DRC and
matches in netgen LVS; its extraction adds 2.2 pF of wiring, most of it on the rails. It follows
the bias block's plan: one column a device pair, nfets above a ptap rail (vssa), pfets below an
ntap rail (vdda), one metal-3 track a net in the channel, and the outn half mirrored left of the
axis and the outp half right. The input units stand in two rows about the axis, ABBA below and
BAAB above, each unit two fingers of 22.5 um, with shorted dummies at both row ends; the top
sources (four fingers of 24 um a unit), the cascodes, the tail units and the sinks mirror each
other across it, and the six MIM capacitors lie in a row under the ptap rail, Cs, Cc, Cc on
each side, their plates on metal-4 lines up to the tracks. Each side's tracks are nested about
tail, so each net couples to its own side alone. Wiring, outn side / outp side: inp and inn
50.7 / 51.2 fF, fn and fp 239.6 / 240.1, outn and outp 105.5 / 107.0; cmc 97.9 fF, 4.4 fF to
each output. Its row limit is the specification's OTA gain, 60 dB over the integrator's swing
(G5). In the stage-one loop network at tt the extraction reads 68.24 dB, a 67.45 deg phase
margin and 127.7 MHz of GBW against 68.72 dB, 68.98 deg and 141.5 MHz on the schematic (G5).

![The drawn OTA](img/ota.png)

## 9. Limits of this datasheet

- Noise figures are `.noise` estimates, not a periodic noise analysis: kT/C at the typical MIM
  capacitance at every corner, OTA noise integrated from 1 kHz to 10 GHz, and OTA1's flicker
  noise as kf1/f fitted from 100 Hz to 2 kHz; its 0.1-10 Hz figure is an extrapolation.
- CI took 47 minutes on a clean clone of 238b59f on an 8-core machine, within the 55 minutes
  that leave room for a machine 2.8 times slower; it was not run on that slower machine.
- The command benches (macro, tone, model) simulate each extraction's parallel fingers as one
  instance with m = n and the kit's mult = n: the same currents and charges, and one mismatch
  draw over the fingers' whole area in place of n draws; the deck benches simulate the fingers
  as extracted.
- The transistor SNDR comes from five records of 512 cycles; its estimator scatters by -2.65 /
  +2.4 dB (5-95 %) on the model's streams of that length, not the +-2 dB that the architecture
  names (pending: tone_scatter_2db).
- `make trim` (20 samples a corner, `runs/trim.md`, run T1) read 60 runs on the final circuit
  with no miss: gain error after trim -0.404 to +0.449 %, the pick one code from least
  abs(delta) in 7 runs (+1 once at tt, -1 six times at ff_hot), DC error -0.00129 to
  +0.00164 FS (extracted). The command exits 1, since the sign-off tool also asks the tt-only
  held rows at ss_cold and ff_hot (pending: make_trim).
- The logic is timed with the kit's slowest sky130_fd_sc_hd view, 100 C at 1.60 V (there is no
  125 C view), and the flow's one typical-RC extraction at both corners. The reset test runs on
  the RTL, not the gate netlist.
- The macro's benches simulate the extractions of every drawn leaf: the trim array (with its
  switches), the transmission gate, the clock generator, the bias block, the comparator and the
  OTA. The levels above the leaves (stage1, stage2, jormash_mod) are not drawn and keep their
  estimated wire loads, which stand for the wiring between the blocks.

## 10. Runs

Each figure above names one of these runs.

| run | command | commit |
|---|---|---|
| CI | `.ci/run` on a clean clone: all eight sign-off configurations SIGNOFF PASS (50 of 50 items of the macro's, faults 3 of 3), 15 macro runs, the tone bench; make test 2818 s, 47 minutes in all | 238b59f |
| T1 | `make trim TRIM_JOBS=10` (tools/make_trim.py: bench macro at tt, ss_cold, ff_hot, 20 samples each; 826 core-minutes), outside CI; exit 2 from make, as in section 9 | ff92a00 |
| G1 | `signoff run signoff/tgate.toml`: SIGNOFF PASS, about 0.13 core-minutes | 11548ea |
| G2 | `signoff run signoff/clkgen.toml`: SIGNOFF PASS, about 2.3 core-minutes | 69cf5d7 |
| G3 | `signoff run signoff/bias.toml`: SIGNOFF PASS, about 0.17 core-minutes | 45597a6 |
| G4 | `signoff run signoff/comparator.toml`: SIGNOFF PASS, about 1.0 core-minute | 6f91342 |
| O1 | `benches/comparator_offset.sp` at tt on G4's extraction (build/signoff/comparator/spec/decide/tt/cells.spice) and on the schematic, no mismatch | 6f91342 |
| G5 | `signoff run signoff/ota.toml`: SIGNOFF PASS, about 0.8 core-minutes; the schematic figures by `signoff sim signoff/ota.toml ota --schematic` | 8e796d0 |

Commits after 238b59f change documents, the plots (drawn again from run CI's folders), the texts
of the project's own rows in `signoff/jormash.toml` (no limit or figure), the labels of the plot
tool, the text of the trim table's generator, `runs/trim.md` (run T1) and `signoff/pending`; CI
was not run on them again.
