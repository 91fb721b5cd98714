# jormash

jormash is a trimmed MASH 1-1 switched-capacitor sigma-delta modulator hard macro on SKY130
for an industrial sensor interface: a 20 kHz band at 2.56 MHz (OSR 64), a 1.62-1.98 V supply
and -40 to 125 C. Two fully differential first-order SC loops (folded-cascode OTAs with
switched-capacitor common-mode feedback, StrongARM comparators, transmission-gate switches on a
two-phase non-overlapping clock) feed a digital combiner that cancels stage one's quantisation
error; a 5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage gain over about
+-8% (at least 8.7% each way from mid code at typical, extracted), so that the cancellation holds after trim. Every analog block is SPICE on
the kit's devices, written by hand; the combiner is synthesisable SystemVerilog that runs inside
the whole-circuit decks through ngspice's d_cosim with Icarus, clocked from the macro's own phi2.
The whole circuit converts on transistors at every corner; its OTAs hold their gain over the
integrators' swing at the corners and at the crossings; the trim array and its switches are drawn
common-centroid with dummies (`layout/trim_array.py`), clean in Magic and KLayout DRC and netgen
LVS, and every macro bench that holds stage two simulates its extraction. A real-number
SystemVerilog model (`model/`) takes its parameters from block simulations of the macro's
transistors at the same corner and mismatch sample; on it the trim bench picks the code of least
low-band noise, and the transistors run again at the picked code. The logic (`rtl/jormash_dig.sv`:
combiner, sinc3 decimator by 64, trim code as static pins) has a self-checking bench against the
model and a reset test in Icarus, and goes through the kit's stock OpenROAD flow
(`flow/run.sh`). The datasheet is `docs/datasheet.md`.

![The drawn trim array](docs/img/trim_array.png)

`docs/img/trim_array.png` is drawn by `layout/trim_array.py` (`make layout`): the 8 x 8 block of
1.05 um units with its dummy ring, Cfix's four 7.58 um plates a side in two cross-coupled groups,
and below it the static switches (p side left, n side mirrored right) and the code inverters.

## Block diagram

```
 vinp/vinn -Rsrc-+                                              y1 ---------+
                 |  +---------------- stage one ---------------+            |  combiner (rtl/combiner.sv)
                 +->| Cs1 (input and DAC) -> OTA1 -> v1 -> CMP1 +-> y1       +-> y[n] = y1[n-1] + y2[n] - y2[n-1]
                    | Cf1, SC CMFB                |             |            |   levels -3 -1 1 3
                    +-----------------------------|-------------+            |
                    +---------------- stage two --v-------------+            |
                    | Cs2 = Cfix + trim array t[4:0] samples v1 |            |
                    | Cy2 subtracts a1*y1*Vref, Cd2 its own DAC |            |
                    | -> OTA2 -> v2 -> CMP2 ---------------------+-> y2 ------+
                    +-------------------------------------------+
 clk -Rsrc-> clkgen -> phi1 phi1d phi2 phi2d and complements     ibias -> bias -> vbn vbp vcasn vcasp
```

Cells (one block a file, `cells/`): `ota`, `bias`, `comparator`, `clkgen`, `tgate`,
`tgate_trim`, `trim_array` are the leaves; `stage1`, `stage2` and `jormash_mod` (the macro's
analog top, ports `vinp vinn clk ibias vrefp vrefn vcm t0..t4 y1 y2 vdda vssa`) are levels that
hold the integrator capacitors, the switches and the estimated wire loads.

## Results

`ci` is `.ci/run` on a clean clone of commit f364811 in the session of issue 6 (with an empty HOME):
`signoff run signoff/trim_array.toml`, then `signoff run signoff/jormash.toml`. Every macro figure
is from ngspice on the schematic netlists of the blocks (transistors, junction areas, estimated
wire loads) with the trim array's extraction (`layout`) wherever stage two is in the bench; the
array's own figures are from its extraction alone. The clean-clone CI of commit 1c0a045 (issue 7, this session) ran every row again: SIGNOFF
PASS for both configurations (37 of 37 items of the macro's, faults 3 of 3); the rows in this
table that it judges read the same figures to the digits printed here, and its trim runs (5
samples a corner, the model's pick) read a gain error after trim of -0.195 to +0.259 %, model
SNDR 71.61 to 72.71 dB, low-band excess -0.94 to +3.09 dB (tone pair) and -0.57 to +3.11 dB
(white pair), model_diff_fs -0.000122 to +0.000122 FS, model_sndr_mid 72.04 dB. Each figure is the worst, or the range, over
the corners and samples that its row names; figures in parentheses are at corners that the row
does not judge. Limits are the locked specification's or, where marked, the project's own.

| row | figure | tt | ss_cold | ff_hot | limit | source |
|---|---|---|---|---|---|---|
| transistor_sndr | whole circuit, -6 dBFS at 2.5 kHz (bin 1 of 1024), four records pooled | 74.17 dB (records 73.4, 79.6, 77.1, 71.2) | - | - | >= 62 dB | schematic + layout, ci |
| (beside it) | stage one's own stream, same records | 47.61 dB | - | - | - | schematic + layout, ci |
| dc_accuracy | windowed mean - 0.3, combined stream: nominal; 5 mismatch samples | -0.000195; -0.00203 to +0.00054 FS | (-0.000195, nominal; note 1) | (-0.000073, nominal; note 1) | within +-0.005 FS | schematic + layout, ci |
| analog_power | mean supply power while converting | 0.397 mW | - | - | <= 1.2 mW at tt | schematic + layout, ci |
| startup | output CM from vcm, 25 cycles after a 10 us ramp | 1.43 mV | 0.87 mV | 2.34 mV | <= 50 mV | schematic + layout, ci |
| stage2_settling | stage two's largest step to 0.1% | - | 67.7 ns | - | <= 150 ns | schematic + layout, ci |
| (R5, same run) | OTA2 GBW / phase margin at ss_cold | - | 154 MHz / 67.5 deg | - | - | schematic, ci |
| ota1_gain, ota2_gain | smallest DC gain over 0 to +-0.65 V differential, loaded | 69.0 dB | 67.2 dB | 68.4 dB | >= 60 dB | schematic, ci |
| ota1_gain_ff_lowv, ota1_gain_ss_hot (own) | the same at ff, 1.62 V, 125 C and ss, 1.62 V, 125 C | - | 62.4 dB (125 C) | 61.5 dB (1.62 V) | >= 60 dB | schematic, ci |
| ota_sat_margin (own) | smallest Vds - Vdsat, OTA and bias, zero swing | 82.2 mV | 84.3 mV | 74.2 mV | >= 50 mV | schematic, ci |
| (own, crossings) | the same at ss, 1.62 V, 125 C and ff, 1.62 V, 125 C | - | 88.7 mV | 73.0 mV | >= 50 mV | schematic, ci |
| ota1_offset_sigma (own) | OTA1 input-referred offset, one sigma, 30 draws | 0.89 mV | (0.91 mV) | (0.89 mV) | <= 1 mV | schematic, ci (ss_cold, ff_hot: `signoff sim`, note 1) |
| ota1_phase_margin | smaller of phi1 and phi2 | 73.9 deg | 75.6 deg | 72.4 deg | >= 60 deg | schematic, ci |
| ota2_phase_margin | smaller of phi1 and phi2 (phi1 is the smaller) | 72.0 deg | 67.5 deg | 70.2 deg | >= 60 deg | schematic, ci |
| ota1_cm_phase_margin | common-mode loop, smaller phase | 91.7 deg | 93.3 deg | 90.6 deg | >= 45 deg | schematic, ci |
| ota2_cm_phase_margin | common-mode loop, smaller phase | 78.1 deg | 80.4 deg | 79.3 deg | >= 45 deg | schematic, ci |
| ota1/2_pm_phi1 (own) | phi1 margins | 79.5 / 72.0 deg | 80.4 / 67.5 deg | 77.5 / 70.2 deg | >= 60 deg | schematic, ci |
| clkgen_gap_after_delay (own) | delayed phase falls before the other rises, at -40 and 125 C | 3.47 ns | 4.60 ns | 2.81 ns (-40 C) | >= 1 ns | schematic, ci |
| gain_error_untrimmed (stretch) | delta at mid code 16, 5 mismatch samples | -0.07 to +0.07 % | (+1.83 to +1.97 %) | (-1.86 to -1.72 %) | within +-2 % at tt | schematic + layout, ci |
| gain_error_trimmed (issue 6) | delta at the stand-in pick (least \|delta\|, superposed), 5 samples | -0.07 to +0.07 % (code 16) | -0.11 to +0.03 % (code 13) | -0.19 to +0.26 % (codes 19, 20) | within +-1 % | schematic + layout, ci; the model's pick: below |
| (trim bench, beside it) | delta at codes 0 / 31; stage one's input-referred offset | -9.3 / +8.6 %; -1.40 to +0.69 mV | -8.6 / +11.7 %; -1.17 to +0.95 mV | -10.0 / +5.8 %; -1.54 to +0.76 mV | - | schematic + layout, ci |
| array_range (trim_array) | the array alone: smaller of its two ranges from mid code | 8.69 % | 9.64 % | 7.79 % | >= 6 % | layout (extracted), ci |
| model_sndr | model after trim, -6 dBFS at bin 127 of 2^16 (noise: .noise estimate), nominal | 71.86 dB | 71.94 dB | 71.86 dB | >= 62 dB | model, `signoff sim` (datasheet T1-T3) |
| model_low_band_noise | leak-free pair under the tone at bin 511 of 2^18, nominal | +1.34 dB | -1.76 dB | -0.59 dB | within +-6 dB | model, datasheet T1-T3 |
| model_low_band_noise_white (own) | the same pair under the search's white stimulus | +0.03 dB | +1.07 dB | +0.18 dB | within +-6 dB | model, datasheet T1-T3 |
| gain_error_trimmed, at the model's pick | transistors run again at the picked code: nominal; 20 samples (make trim, runs/trim.md) | +0.0122 % (16); -0.071 to +0.073 % | -0.0180 % (13); -0.101 to +0.034 % | -0.2574 % (19); -0.290 to +0.282 % | within +-1 % | schematic + layout, datasheet T1-T3, TR |
| model_agreement | model minus transistors on the dc row's windowed mean | +0.000122 FS; samples 1, 2: +0.000122, -0.000122 | (0.000000, nominal) | (0.000000, nominal) | within +-0.005 FS | model and schematic + layout, datasheet A1, A2, D1 |
| model_sndr_mid (own) | model at mid code, bin 31 of 2^14 | 72.04 dB | - | - | >= 62 dB | model, datasheet M1 |
| logic_bench, logic_reset | jormash_dig against a reference sinc3 of the model's stream (384 words); unknown outputs after reset | 0 failures; 0 | - | - | 0; 0 | RTL in Icarus, datasheet L1 |
| flow_* | stock ORFS flow, sky130hd: route violations; setup / hold slack at slow (ss_100C_1v60) and fast (ff_n40C_1v95), 5% derate | 0; +19.92 / +0.543 ns; +19.97 / +0.168 ns | - | - | 0; >= 0 | routed, datasheet F1 |

Note 1: the locked dc row asks for 5 mismatch samples at every corner; `signoff run` ran the
row's samples and its nominal run at tt only, and no dc run at ss_cold or ff_hot (ci). What stands
in (signoff/pending, dc_accuracy_corners): the dc bench at ss_cold and ff_hot without mismatch
(`signoff sim signoff/jormash.toml dc --corner ss_cold,ff_hot --samples 0`, this session, commit 0d834a6 cells: -0.000195 FS at ss_cold and -0.000073 FS at ff_hot), OTA1's offset sigma at ss_cold and ff_hot (0.91 and
0.89 mV over 30 draws, ota1 bench, `signoff sim ... --corner ff_hot,ss_cold`), and stage one's
input-referred offset that the trim bench reads under 5 samples at each corner (ci, above):
at most 1.54 mV, 0.0019 FS.
The dc bench with the model beside it (issue 7), `signoff sim signoff/jormash.toml dc --corner
ss_cold,ff_hot --samples 0` (datasheet run D1): mean_error_fs -0.000195 / -0.000073 FS and
model_diff_fs 0 / 0 FS at ss_cold / ff_hot (the window's step is 1/16384 = 6.1e-5 FS).

The drawn array (`signoff run signoff/trim_array.toml`, ci): Magic and KLayout DRC clean, LVS
match, 6401 um2; the planted layout fault (one unit moved to the neighbouring bit) is caught by
LVS. Array bench on the extraction (ci): lsb 0.579 / 0.642 / 0.518 % and largest step error
0.041 / 0.041 / 0.048 % at tt / ss_cold / ff_hot.

Block figures (block benches, `signoff sim` during design, schematic, the first circuit unless
said): comparator decision 0.89 / 2.09 / 0.66 ns at 1 mV (tt / ss_cold / ff_hot); clkgen gap
6.6 / 7.6 / 6.9 ns, phases 188 ns, phiXd delay 2.5 / 3.0 / 2.3 ns; tgate R_on at 0.8 V 0.26 /
1.43 / 0.21 kohm (worst 3.05 kohm near 0.89 V at ss_cold, shown harmless by the settling figure:
design notes); bias 49-52 uA with ibias and each OTA 78-82 uA (new circuit). Crossings:
`crossings/README.md`.

## Running it

- The main job, the macro at typical (the dc and tone benches on transistors, then their
  table): `make macro` (the tone bench runs four records side by side, about an hour).
- The tests, as CI runs them: `make test`: the measurement code's tests (pytest), the drawn
  array (`make layout`), then the whole sign-off of both configurations, `signoff run
  signoff/trim_array.toml` (Magic and KLayout DRC, netgen LVS, extraction, the array's range on
  it, the planted layout fault) and `signoff run signoff/jormash.toml` (the macro, with the
  extracted array in every bench that holds stage two), then the open items.
- Also: `make layout` (build/gds/trim_array.gds, never committed, and docs/img/trim_array.png),
  `make blocks` (each block's own bench at `CORNER=tt`, `ss_cold` or `ff_hot`), `make trim` (the
  trim bench at tt, ss_cold and ff_hot under 20 mismatch samples each, outside CI, about an
  hour on 6-7 cores; it writes the committed table `runs/trim.md`), `make logic` (the logic
  bench and the reset test), `make flow` (the stock OpenROAD flow on the logic, about 2.5
  minutes), `make crossings` (each block's shortest bench at the crossing corners of
  `crossings/crossings.toml`; figures in `crossings/README.md`).
- The model alone: `python3 -m jormash_meas.model build/model_speed` compiles it (Verilator) and
  times 2^18 cycles. The datasheet's plots: `python3 tools/plot_datasheet.py --trim RUN --settle
  RUN` from a trim run at tt and a settle run at ss_cold (its first lines say how).

## Tools it needs

- ngspice 45 with XSPICE and the Icarus bridge (`d_cosim`, `ivlng.so`); Icarus Verilog 13;
  Verilator 5 (the model; Icarus runs it too, slower).
- Magic, Netgen, KLayout and a Python with the klayout module (`$PYTHON_EXE`), for the drawn array.
- Yosys (read_slang built in), OpenROAD and the OpenROAD flow scripts at `$FLOW_HOME` (sky130hd),
  for the logic's flow.
- The SKY130 kit (`$PDK_ROOT/sky130A`: its combined ngspice models, sky130_fd_sc_hd).
- Python 3 with numpy and pytest (`.ci/run` installs them); matplotlib only for the datasheet's
  plots (not in CI).
- `signoff`, the project's sign-off tool, which judges the benches' figures against the locked
  specification (`signoff/jormash.limits.toml` and `signoff/trim_array.limits.toml`, unchanged
  copies of the lock). Its last line
  is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.

## Open items

`signoff/pending` lists every row not met and every part of the specification not built yet,
and the project's own open items (crossings not all run again on the new circuit, R12's
convergence pairs for the stage bench, the tone estimator's scatter against the architecture's
+-2 dB, the dc and model-agreement rows that the sign-off runs at tt alone); CI prints it at
the end of `make test`.

## Runs

| run | what | time |
|---|---|---|
| CI (`.ci/run`, 8 cores), commit 3c8093f, this session (issue 7, after the review's mends) | the same | about 50 min (make test 2966 s): SIGNOFF PASS trim_array; SIGNOFF PASS jormash, 37 of 37 items, faults 3 of 3; every row's worst figure as in the run of 1c0a045 below |
| CI (`.ci/run`, 8 cores), commit 1c0a045, this session (issue 7) | pytest (82 tests, 61 s), `make layout`, `signoff run` of both configurations | about 56 min (make test 3317 s): SIGNOFF PASS trim_array; SIGNOFF PASS jormash, 37 of 37 items, faults 3 of 3 (OTA, stage-two wiring, logic); the 18 trim runs done 10.5 min into the macro's run, the tone bench from then to 52 min (41.4 min, 2.3 s a cycle with the others below its priority), the 6 dc runs 24-25 min each, the flow 4.5 min |
| CI (`.ci/run`, 8 cores), commit f364811, session of issue 6 | pytest, `make layout`, `signoff run` of both configurations (the macro's with `-j 8`) | 109 min (make test 6512 s; SIGNOFF PASS trim_array, SIGNOFF OPEN jormash); four runs of the lead's beside it for its last hour; near the 120-minute limit |
| trim_array configuration | DRC (Magic, KLayout), LVS, extraction, the array bench at three corners, the layout fault | about 30 s |
| trim bench (15 runs: 3 corners x 5 samples) | the macro, 6 ramp + 6 settling + 6 codes x 11 cycles + 1, reltol 1e-4 | 7 min each, the first 14 minutes of the run, 8 at once (issue 6) |
| trim bench, issue 7 (alone, tt, `signoff sim`) | the same record (230 s), comparator and .noise runs (15 s), the model (compile 6 s, 32-code search 15 s, pairs and SNDR 2 s), the transistors again at the pick (6 + 6 + 21 cycles, 74 s) | 338 s (tt), 319 s (ss_cold), 304 s (ff_hot) |
| dc bench, issue 7 (alone, tt) | the dc deck (616-704 s) and a stage run at mid code (130-190 s with the comparator run), the model | about 15 min |
| model bench (alone, tt) | a stage run at mid code (20 cycles) and 2^15 model cycles | 101 s |
| make trim (this session, outside CI) | the trim bench at tt, ss_cold, ff_hot, 20 samples each: tt with 6 jobs, ss_cold and ff_hot each with 7, then `tools/make_trim.py --collect-only` for the table | about 22, 17 and 17 min; no miss in 60 runs (runs/trim.md) |
| logic, reset, flow (alone) | Icarus, 2^14 + 2 x 2^12 cycles; Icarus reset; ORFS sky130hd with 2 threads | 9 s, 1 s, 145 s |
| dc bench (6 runs at tt: nominal and 5 samples) | 295 cycles (6 ramp + 32 settling + 256 + 1) | 29-33 min each, 11 processes on 8 cores |
| tone bench (one run of four records side by side) | 4 x (6 + 64 + 1024 + 1) cycles | about 97 min (14 to 109 min into the run), from 14 minutes into the run |
| whole-circuit rate | the dc deck, 41 cycles with its ramp, tt, alone on the machine (`signoff sim`, session of issue 6) | 3.2 s a cycle (the first circuit: 3.1 s, run beside four others); the first CI's 1.7 s a cycle was not reproduced here |

What sets CI's time: the whole-circuit decks (dc and tone) at about 3 s a cycle on one thread,
which XSPICE's trtol of 1 sets (the combiner runs as logic in the decks; design notes), and the
order in which the sign-off starts runs (that of the locked rows, the trim runs first). In the
run above, the macro's run started its runs 8 at once, the tone bench's four records counting as
one, so that up to 11 processes shared the 8 cores. Since issue 7 the trim, dc and model
benches lower their own scheduling priority (jormash_meas.blocks.lower_priority), so that the
tone's four records keep their cores while the others share what is left. `.option bypass=1` would take 0.75 times as long, but moved the windowed
mean by 3.7e-4 FS at tt and was not compared at ss_cold and ff_hot (design notes), so it is not used.
