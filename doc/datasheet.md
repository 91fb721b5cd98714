# jormash datasheet

Trimmed MASH 1-1 switched-capacitor sigma-delta modulator, hard macro on SKY130 (sky130A), for
an industrial sensor interface: 20 kHz signal band, 2.56 MHz clock, oversampling ratio 64,
21-bit words at 40 kS/s from the on-macro logic. Two fully differential first-order SC loops
(folded-cascode OTAs with SC common-mode feedback, StrongARM comparators, transmission-gate
switches on a two-phase non-overlapping clock) feed a digital combiner that cancels stage one's
quantisation error; a 5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage gain
over about +-8%, so that the cancellation holds after trim. The trim code is static and is
chosen once per part by the procedure below.

Every figure on this page names its source: **model** (the real-number SystemVerilog model,
`model/`, with parameters from block simulations of the same corner and mismatch sample),
**schematic** (ngspice on the hand-written transistor netlists with junction areas and estimated
wire loads), **extracted** (the drawn trim array's extraction in the schematic of the rest), or
**routed** (the logic through the stock OpenROAD flow). Thermal noise in the model is a `.noise`
estimate of each integrator in its integrating phase plus the sampling kT/C (ngspice has no
periodic noise analysis and its devices are silent in transient): every noise-bearing figure
below is marked "(noise: .noise estimate)". The runs are listed at the end.

## Pins

Analog macro (`cells/jormash_mod.spice`):

| pin | direction | level | function |
|---|---|---|---|
| vdda, vssa | supply | 1.62-1.98 V | analog supply and ground; the macro draws 0.40 mW at 1.8 V, tt |
| vinp, vinn | input | vcm +- u*Vref/2 | differential input; full scale u = +-1 is 1.6 Vpp differential; -6 dBFS is u = 0.5 |
| vrefp, vrefn | input | 1.20 / 0.40 V | references, Vref = 0.8 V differential; decouple at the pin (bench: 100 ohm, 100 pF) |
| vcm | input | 0.80 V | common mode of the input, the outputs and the integrators |
| ibias | input | 10 uA into the pin | reference current for the bias block |
| clk | input | 0 / vdda, 50% duty | 2.56 MHz sampling clock; phi1, phi2 and their delayed copies are made inside |
| t0..t4 | input | 0 / vdda, static | trim code (t4 the MSB); tie through the logic's trim_out |
| y1, y2 | output | 0 / vdda | the two comparators' bits, valid from phi2's rise to the next phi1 |

Logic (`rtl/jormash_dig.sv`, synthesisable SystemVerilog, routed on sky130_fd_sc_hd):

| pin | direction | function |
|---|---|---|
| clk | input | phi2's rising edge (the logic samples y1 and y2 while they are valid) |
| rst_n | input | asynchronous, active low; released through a two-register synchroniser |
| y1, y2 | input | the macro's bit streams |
| trim_in[4:0] | input | static trim code from the chip's pins or fuses |
| trim_out[4:0] | output | the same code to the array's t0..t4 (a wire: the code is static and must hold during reset) |
| dout[20:0] | output | two's-complement word, full scale u = +-1 at +-2^18, one word every 64 cycles (40 kS/s) |
| dvalid | output | high for one clock cycle after each new word |

Transfer: the combiner forms y[n] = y1[n-1] + y2[n] - y2[n-1] (levels -3, -1, 1, 3); the
decimator is sinc3 by 64, H(z) = ((1 - z^-64)/(1 - z^-1))^3, gain 2^18, 21-bit registers that
wrap modulo 2^21 by design. The word marked by dvalid after clock edge 64k + 63 is
sum_{j=0..189} h[j] x[64k + 59 - j], edges counted from the third after rst_n's release.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdda | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 2.56 | | MHz |
| signal band | | 20 | | kHz |
| input, differential | -1 | | +1 | FS (1 FS = Vref = 0.8 V) |
| ibias | | 10 | | uA |

Sign-off corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors
high), ff_hot (ff, 1.98 V, 125 C, resistors and capacitors low); crossings (ff and ss at 1.62 V,
125 C; cap corners against process) in `crossings/README.md`.

## Trim procedure (`make trim`; the trim bench in CI)

1. Block simulations of the macro's transistors (stage one driving stage two, extracted array)
   give stage one's coefficients (a1u, a1y, eps1, offset), stage two's (alpha per trim bit,
   beta, gamma, eps2), the comparator delay and the `.noise` estimate; delta(code) =
   alpha(code)*a1y/gamma - 1 for all 32 codes by superposing the bits.
2. The model, with thermal noise and integrator leakage off, is driven by a seeded white input
   uniform in +-0.5 FS, the same samples for every code, 2^18 samples; the code of least
   quantisation noise from 100 Hz to 2 kHz (Blackman-Harris) is picked (a tie goes to the code
   nearer 16). The code of least |delta| is printed beside it; more than one code apart is a
   printed miss.
3. The transistors run again at the picked code and give the gain error after trim.
4. At the picked code the model with everything on gives the SNDR; the leak-free pair (picked
   code against ideal gain) gives the low-band excess, under the specification's -6 dBFS tone
   and under the white stimulus.

![delta and low-band noise over the codes](img/trim_codes.png)

`img/trim_codes.png` (tt, nominal; run T1): delta(code) from the block simulations (extracted
array), -9.24% at code 0 to +8.72% at code 31, 0.579% a code; below it the model's leak-free
low-band noise under the white stimulus over the codes, relative to the picked code 16 (delta
+0.0115%): codes 15 and 17 read +5.3 and +4.7 dB, codes 0 and 31 +27.5 and +27.1 dB.

Over 20 mismatch samples at each corner (`make trim`, run TR, table `runs/trim.md`; gain
errors from the transistors with the extracted array, the rest from the model; noise in SNDR:
.noise estimate):

| corner | gain error after trim (transistors at the pick) | pick minus least-\|delta\| code | SNDR after trim | low band, tone pair | low band, white pair |
|---|---|---|---|---|---|
| tt | -0.071 to +0.073 % | 0 in 20 runs | 71.63 to 73.10 dB | -0.94 to +0.81 dB | -0.79 to +0.89 dB |
| ss_cold | -0.101 to +0.034 % | 0 in 20 runs | 71.93 to 73.07 dB | -1.16 to +1.99 dB | -1.05 to +2.50 dB |
| ff_hot | -0.290 to +0.282 % | 0 in 14, +1 in 4, -1 in 2 runs | 71.36 to 72.32 dB | -2.17 to +3.08 dB | -0.87 to +3.11 dB |

No run picked more than one code from the code of least |delta| (review R3's miss); at ff_hot,
where the LSB is smallest (about 0.52 %), six runs picked a neighbour of it, and the gain error
after trim stayed within +-0.29 %.

## Performance

Limits are the locked specification's unless marked "(own)", the project's own rows. Each
figure is the worst, or the range, over the corners and samples that the run covered; a
figure in parentheses is at a corner that its row does not judge.

| row | condition | tt | ss_cold | ff_hot | limit | source, run |
|---|---|---|---|---|---|---|
| gain_error_trimmed | inter-stage gain error at the model's pick | +0.0122 % (code 16) | -0.0180 % (code 13) | -0.2574 % (code 19) | within +-1 % | extracted, T1-T3 (nominal); 20 samples each: table above |
| gain_error_untrimmed (stretch) | delta at mid code 16 | +0.0115 %; samples -0.07 to +0.07 % | (+1.91 %) | (-1.78 %) | within +-2 % at tt | extracted, T1-T3; samples: C6 |
| model_sndr | -6 dBFS at 4960.9 Hz (bin 127 of 2^16), after trim (noise: .noise estimate) | 71.86 dB | 71.94 dB | 71.86 dB | >= 62 dB (stretch 68) | model, T1-T3 |
| (beside it) | stage one's own stream, same record | 45.81 dB | 49.05 dB | 48.49 dB | - | model, T1-T3 |
| model_low_band_noise | quantisation noise 100 Hz-2 kHz after trim against ideal gain, leak-free, under the -6 dBFS tone at bin 511 of 2^18 | +1.34 dB | -1.76 dB | -0.59 dB | within +-6 dB | model, T1-T3 |
| model_low_band_noise_white (own) | the same pair under the search's white stimulus | +0.03 dB | +1.07 dB | +0.18 dB | within +-6 dB | model, T1-T3 |
| (beside it) | the literal pair with leakage on, tone / white (blind to delta, review R2) | +0.06 / +0.02 dB | -0.17 / -0.04 dB | -0.65 / +0.08 dB | - | model, T1-T3 |
| model_sndr_mid (own) | model at mid code, -6 dBFS at bin 31 of 2^14 (noise: .noise estimate) | 72.04 dB | - | - | >= 62 dB | model, M1 |
| transistor_sndr | whole circuit, -6 dBFS at 2.5 kHz, 4 x 1024 cycles pooled, mid code, noiseless transient | 74.17 dB | - | - | >= 62 dB | extracted, C6 |
| dc_accuracy | u = 0.3, 256 cycles, 128x128 triangular window, minus u | -0.000195 FS; samples -0.00203 to +0.00054 FS | -0.000195 FS (nominal) | -0.000073 FS (nominal) | within +-0.005 FS | extracted, C6 (tt); D1 (ss_cold, ff_hot, nominal) |
| model_agreement | model minus transistors on that windowed mean (model noise off: the transistor run is noiseless) | +0.000122 FS; samples 1, 2: +0.000122, -0.000122 FS | 0.000000 FS (nominal) | 0.000000 FS (nominal) | within +-0.005 FS | model and extracted, A1, A2; D1 |
| analog_power | mean supply power while converting | 0.397 mW | - | - | <= 1.2 mW | extracted, C6 |
| startup | output common mode from vcm 25 cycles after a 10 us supply ramp | 1.43 mV | 0.87 mV | 2.34 mV | <= 50 mV | extracted, C6 |
| stage2_settling | stage two's largest step to 0.1% | - | 67.7 ns | - | <= 150 ns | extracted, C6; plot: S1 |
| ota1_gain, ota2_gain | smallest loaded DC gain over 0 to +-0.65 V differential | 69.0 dB | 67.2 dB | 68.4 dB | >= 60 dB | schematic, C6 |
| (own, crossings) | the same at ss and ff, 1.62 V, 125 C | - | 62.4 dB | 61.5 dB | >= 60 dB | schematic, C6 |
| ota1/ota2_phase_margin | smaller of phi1 and phi2 | 73.9 / 72.0 deg | 75.6 / 67.5 deg | 72.4 / 70.2 deg | >= 60 deg | schematic, C6 |
| ota1/ota2_cm_phase_margin | common-mode loop, smaller phase | 91.7 / 78.1 deg | 93.3 / 80.4 deg | 90.6 / 79.3 deg | >= 45 deg | schematic, C6 |
| ota_sat_margin (own) | smallest Vds - Vdsat, OTA and bias, zero swing | 82.2 mV | 84.3 mV | 74.2 mV | >= 50 mV | schematic, C6 |
| ota1_offset_sigma (own) | OTA1 input-referred offset, one sigma, 30 draws | 0.89 mV | (0.91 mV) | (0.89 mV) | <= 1 mV | schematic, C6 |
| clkgen_gap_after_delay (own) | delayed phase falls before the other rises, -40 and 125 C | 3.47 ns | 4.60 ns | 2.81 ns | >= 1 ns | schematic, C6 |
| array_range | the array alone, smaller range from mid code | 8.69 % | 9.64 % | 7.79 % | >= 6 % | extracted, C6 |
| logic_bench | words of jormash_dig against a reference sinc3 of the model's combined stream (384 words) | 0 failures | - | - | 0 | RTL in Icarus, model streams, L1 |
| logic_reset | output bits unknown after reset from an undefined start | 0 | - | - | 0 | RTL in Icarus, L1 |
| flow_violations | DRC violations after detailed routing | 0 | - | - | 0 | routed, F1 |
| flow setup / hold slack, slow | ss_100C_1v60 Liberty, 5% derate | +19.92 / +0.543 ns | - | - | >= 0 | routed, F1 |
| flow setup / hold slack, fast | ff_n40C_1v95 Liberty, 5% derate | +19.97 / +0.168 ns | - | - | >= 0 | routed, F1 |

Model and block figures beside the rows (tt, nominal, T1): comparator decision 0.89 ns against
a phase budget of 189 ns (no late decision in any model run); noise per cycle at each
integrator's output (noise: .noise estimate) 111 uV rms in stage one (OTA 64 uV, kT/C 91 uV)
and 252 uV in stage two (OTA 152 uV, kT/C 200 uV); stage one's leak eps1 = 1.66e-4, whose floor
in 100 Hz-2 kHz (4.3e-12 V2) is 21.5 dB over the leak-free quantisation noise there. The model
runs 2^18 cycles in 0.15-0.38 s in Verilator after a 6-12 s compile (9.3 s in Icarus); free from
a transistor record's first state with that record's parameters it gives the same y1 and y2 in
41 of 41 cycles (A3).

![model spectrum after trim](img/model_spectrum.png)

`img/model_spectrum.png` (model, tt, code 16, -6 dBFS at 4960.9 Hz, everything on; noise:
.noise estimate; run T1): the combined stream, SNDR 71.9 dB, and stage one's own stream, SNDR
45.8 dB.

![SNDR against input level](img/sndr_vs_level.png)

`img/sndr_vs_level.png` (model, tt, code 16, everything on; noise: .noise estimate; run T1):
SNDR peaks at 78.4 dB at 0 dBFS; it crosses 0 dB at -69.5 dBFS, a dynamic range of 69.5 dB.
Below about -50 dBFS the in-band noise rises: stage one's leak (eps1 = 1.66e-4) lets its
idle patterns at small inputs through (at -70 dBFS, one run: 4.5 dB with leakage off, -2.5 dB
with noise off).

![stage two's settling step](img/settle_step.png)

`img/settle_step.png` (extracted array in the schematic, ss_cold, code 16; run S1): stage two's
largest step, +0.656 V, settles to 0.1% in 67.7 ns; OTA2's GBW 154 MHz and phase margin 67.5
deg in the same run.

![the drawn trim array](img/trim_array.png)

`img/trim_array.png`: the drawn trim array (`layout/trim_array.py`), 6401 um2: an 8 x 8 block
of 1.05 um units with its dummy ring, Cfix in four 7.58 um plates a side in two cross-coupled
groups, and below it the static switches (p side left, n mirrored right) and the code
inverters; Magic and KLayout DRC clean, netgen LVS match (C6).

## Limits of this datasheet

- Noise figures are `.noise` estimates (kT/C at the typical MIM capacitance at every corner,
  OTA noise integrated from 1 kHz to 10 GHz), not a periodic noise analysis.
- The locked dc_accuracy and model_agreement rows ask for five mismatch samples at every
  corner; the sign-off runs them at tt; at ss_cold and ff_hot the table gives nominal runs
  (signoff/pending, dc_accuracy_corners).
- The logic is timed with the kit's slowest sky130_fd_sc_hd view, 100 C at 1.60 V (there is no
  125 C view), and the flow's single typical-RC extraction at both corners.
- The OTA's gain over the swing at ff and ss, 1.62 V, 125 C (61.5 and 62.4 dB) misses the
  architecture's 66 dB budget there, though it holds the 60 dB rows.
- Only the trim array is drawn; the OTAs, comparators, switches and clock generator are
  schematic with estimated wire loads.

## Runs

| run | what | when, where |
|---|---|---|
| C6 | `.ci/run` on a clean clone of commit f364811 (issue 6): both sign-off configurations | previous session; the clean-clone CI of commit 1c0a045 (issue 7) read the same figures for every row quoted from C6 here, SIGNOFF PASS |
| T1, T2, T3 | `signoff sim signoff/jormash.toml trim --corner tt / ss_cold / ff_hot --samples 0` | this session (issue 7), build/B/trim_tt, trim_ss_cold, trim_ff_hot; the plots' T1 rerun in build/D/trim_tt gave the same figures |
| TR | `make trim` (tools/make_trim.py): the trim bench at three corners, 20 mismatch samples each (the sign-off tool's fixed seeds, samples 1-20) | this session, build/trim: tt by `tools/make_trim.py -j 6`, ss_cold and ff_hot each by `tools/make_trim.py --corners C -j 7`, then the table by `--collect-only` over all 60 runs |
| M1 | `signoff sim signoff/jormash.toml model --corner tt --samples 0` | this session, build/B/model_tt |
| A1, A2 | the dc bench (benches/dc.py) at tt: nominal; samples 1 and 2 | this session, build/A/dc_tt, build/A/dc_tt_mc |
| A3 | model/compare_record.py on the dc bench's tt stage record | this session, build/A/compare |
| D1 | `signoff sim signoff/jormash.toml dc --corner ss_cold,ff_hot --samples 0` | this session, build/L/dc_corners |
| L1 | `signoff sim signoff/jormash.toml logic reset` | this session, build/C/logic_reset |
| F1 | `signoff sim signoff/jormash.toml flow` (flow/run.sh: ORFS sky130hd, CORNERS = slow fast) | this session, build/C/flow; 142 s |
| S1 | `signoff sim signoff/jormash.toml settle --corner ss_cold --samples 0` and the plot script's copy of the deck | this session, build/D/settle_ss_cold |

The plots are drawn by `tools/plot_datasheet.py` from runs T1 and S1 (its first lines say so).
