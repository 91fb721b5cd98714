# jormash

jormash is a trimmed MASH 1-1 switched-capacitor sigma-delta modulator, a hard macro on SKY130
for an industrial sensor interface: a 20 kHz band at 2.56 MHz (OSR 64), a 1.62-1.98 V supply and
-40 to 125 C. Two fully differential first-order SC loops (folded-cascode OTAs with SC
common-mode feedback, StrongARM comparators, transmission-gate switches on a two-phase
non-overlapping clock) feed a digital combiner that cancels stage one's quantisation error. A
5-bit binary cap_mim_m3_1 array in stage two trims the inter-stage gain over about +-8 %, so that
the cancellation holds after trim. Every analog block is hand-written SPICE on the kit's devices.
The trim array (common-centroid with dummies), the clock generator, the bias block, the
comparator, the transmission gate and the OTA are drawn, each by its own script in `layout/`;
every bench of the macro's configuration simulates all six extractions (the switch's with
KLU's pivrel at 0.1, `doc/design-notes.md`), and the command benches simulate each
extraction's parallel fingers as one instance (`jormash_meas/netlist.py`). A real-number SystemVerilog model (`model/`)
takes its parameters from block simulations of the same corner and sample; each part is trimmed
on the model and measured on its transistors. The logic (`rtl/`: combiner,
sinc3 decimator by 64, trim code as static pins) goes through the kit's stock OpenROAD flow.
Documents: `doc/datasheet.md`, `doc/design_review.rst`, `doc/design-notes.md`.

![The drawn trim array](doc/img/trim_array.png)

## Block diagram

```
 vinp/vinn -Rsrc-+                                              y1 ---------+
                 |  +---------------- stage one ---------------+            |  combiner (rtl/combiner.sv)
                 +->| Cs1 (input and DAC) -> OTA1 -> v1 -> CMP1 +-> y1       +-> y[n] = y1[n-1] + y2[n] - y2[n-1]
                    | Cf1, SC CMFB                |             |            |   sinc3 by 64 -> dout[20:0]
                    +-----------------------------|-------------+            |
                    +---------------- stage two --v-------------+            |
                    | Cs2 = Cfix + trim array t[4:0] samples v1 |            |
                    | Cy2 subtracts a1*y1*Vref, Cd2 its own DAC |            |
                    | -> OTA2 -> v2 -> CMP2 ---------------------+-> y2 ------+
                    +-------------------------------------------+
 clk -Rsrc-> clkgen -> phi1 phi1d phi2 phi2d and complements     ibias -> bias -> vbn vbp vcasn vcasp
```

The leaf cells are `ota`, `bias`, `comparator`, `clkgen`, `tgate`, `tgate_trim` and
`trim_array`; `stage1`, `stage2` and `jormash_mod` (the analog top) are levels above them.

## Running it

- The main job, the trimmed macro at typical: `make macro` runs bench `macro` (stage record,
  the model's pick, the whole circuit at the picked code under a DC input) over its five
  mismatch samples and the tone bench (five whole-circuit records side by side) at tt, about
  20 minutes on 8 cores (CI's tt runs: 16 and 19 minutes).
- The tests, as CI runs them: `make test`. It draws the trim array, the transmission gate, the
  clock generator, the bias block, the comparator and the OTA (`make layout`), then starts the
  macro's configuration (`signoff/jormash.toml`, the longest) and, beside it, the measurement
  code's tests (pytest) and the seven other configurations one after another (each drawn leaf's
  own, `signoff/trim_array.toml`, `signoff/tgate.toml`, `signoff/clkgen.toml`,
  `signoff/bias.toml`, `signoff/comparator.toml` and `signoff/ota.toml`; `signoff/margins.toml`,
  the OTA and bias saturation margins on the schematic). The held logs follow, then each bench's
  core-minutes and cycles (`tools/ci_time.py`) and the open items.
- Also: `make blocks` (each block's bench, `CORNER=tt`, `ss_cold` or `ff_hot`), `make trim`
  (bench `macro` at three corners under 20 mismatch samples each, outside CI, 826 core-minutes
  and 107 minutes on 8 cores; it writes `runs/trim.md`, and exits 1 as said in
  `signoff/pending`), `make logic`, `make flow` (the stock OpenROAD flow on
  the logic, about 2.5 minutes), `make crossings` (every block bench and the macro at the
  crossing corners of `crossings/crossings.toml`; figures in `crossings/README.md`) and
  `python3 tools/plot_datasheet.py` (the datasheet's plots; matplotlib).

## Tools it needs

- ngspice 45 with the Icarus bridge (`d_cosim`), Icarus Verilog 13, Verilator 5.
- Magic, Netgen, KLayout and `$PYTHON_EXE` with the klayout module.
- Yosys, OpenROAD and the flow scripts at `$FLOW_HOME`; the kit at `$PDK_ROOT/sky130A`.
- Python 3 with numpy and pytest (`.ci/run` installs them); matplotlib for the plots.
- `signoff`, the project's sign-off tool, which judges the benches' figures against the locked
  specification (`signoff/*.limits.toml`, unchanged copies of the lock). Its last line is the
  verdict: only `SIGNOFF PASS` is signed off.

## Results

Every locked row and the project's main own rows, from CI: `.ci/run` on a clean clone of
commit 238b59f (all eight configurations SIGNOFF PASS, 50 of 50 items of the macro's, faults 3
of 3, 47 minutes). The worst figure is over every corner and mismatch sample that the row names.
Sources: **T** transistors (the extractions of every drawn leaf, their parallel fingers merged
in the command benches, in the schematic netlists of stage1, stage2 and jormash_mod), **E** the
extraction of the block the bench holds (the OTA's in benches ota1 and ota2, the leaf alone in
its own configuration), **S** schematic, **M** model (noise a .noise estimate), **R** routed.
The sign-off tool reports a command bench's rows as "met on the schematic", since it does not
see the netlists that the command reads; benches macro, model and tone read the extractions.

| row | worst figure (where) | limit | margin | source |
|---|---|---|---|---|
| gain_error_trimmed | -0.282 % (ss_cold s1); 15 runs -0.282 to +0.222 % | within +-1 % | 0.72 % | T, bench macro |
| gain_error_held_cold, _hot (own) | -0.245 / -0.217 % (tt s1), the 27 C pick held at -40 / 125 C | within +-1 % | 0.76 % | T, bench macro |
| dc_accuracy | +0.00127 FS (ff_hot s4); 15 runs -0.00117 to +0.00127 FS | within +-0.005 FS | 0.0037 FS | T, bench macro |
| model_agreement | +0.000366 FS (ss_cold s5) | within +-0.005 FS | 0.0046 FS | M and T, bench macro |
| analog_power | 0.422 mW (tt s3) | <= 1.2 mW | 0.78 mW | T, bench macro |
| model_sndr (stretch 68 dB) | 71.86 dB (ff_hot s2) | >= 62 dB | 9.9 dB | M, bench macro |
| model_low_band_noise | +2.16 dB (ss_cold s1); -1.08 at tt s3 | within +-6 dB | 3.8 dB | M, bench macro |
| model_low_band_noise_white (own) | +2.64 dB (ss_cold s5) | within +-6 dB | 3.4 dB | M, bench macro |
| gain_error_untrimmed (stretch) | -0.239 % (tt s1) | within +-2 % | 1.8 % | T, bench macro |
| transistor_sndr | 73.37 dB (tt, 5 x 512 cycles pooled) | >= 62 dB | 11.4 dB | T, bench tone |
| startup | 4.36 mV (ff_hot) | <= 50 mV | 45.6 mV | T, bench startup |
| stage2_settling | 75.34 ns (ss_cold) | <= 150 ns | 74.7 ns | T, bench settle |
| ota1_gain, ota2_gain | 66.08 dB (ss_cold) | >= 60 dB | 6.1 dB | E, benches ota1, ota2 |
| ota1/2_gain_fs (own, +-0.815 V) | 60.14 dB (ff, 1.62 V, 125 C) | >= 60 dB | 0.14 dB | E, benches ota1, ota2 |
| ota1/2_phase_margin | 66.86 deg (ota1, ff_hot) | >= 60 deg | 6.9 deg | E |
| ota1/2_cm_phase_margin | 72.75 deg (ota2, tt) | >= 45 deg | 27.7 deg | E |
| ota_sat_margin (own) | 75.6 mV (ss_cold) | >= 50 mV | 25.6 mV | S, bench margins (signoff/margins.toml) |
| ota1_offset_sigma (own) | 0.816 mV (tt, 30 draws) | <= 1 mV | 0.18 mV | E, bench ota1 |
| comparator_offset (own) | +6.33 mV (ss_cold s4) | within +-15 mV | 8.7 mV | T, bench macro (the comparator's deck) |
| comparator_hysteresis (own) | +0.029 mV (tt s1) | within +-5 mV | 4.97 mV | T, bench macro |
| comparator_decision (own) | 4.57 ns at 1 mV (ss_cold s2) | <= 20 ns | 15.4 ns | T, bench macro |
| y_setup, y_hold (own) | 166.8 ns (ss_cold, 125 C), 207.1 ns (ff_hot, -40 C) | >= 25 ns | 142 ns | T, bench ytiming |
| logic_bench, logic_reset | 0 failures, 0 unknown bits | 0 | - | RTL in Icarus |
| flow rows | 0 violations; setup / hold +19.92 / +0.825 ns slow, +19.97 / +0.193 ns fast | 0; >= 0 | 0.19 ns | R, flow/run.sh |
| array_range (trim_array) | 7.79 % (ff_hot) | >= 6 % | 1.8 % | E, bench array |
| tgate_ron (tgate) | 3.05 kohm (ss_cold, at 0.89 V) | <= 3.7 kohm | 0.65 kohm | E, bench switch |
| clkgen_gap (clkgen) | 7.71 ns (tt) | >= 4 ns | 3.7 ns | E, bench clock |
| bias_supply (bias) | 51.67 uA (ff_hot) | <= 60 uA | 8.3 uA | E, bench bias |
| comparator_decide (comparator) | 4.74 ns (ss_cold) | <= 20 ns | 15.3 ns | E, bench decide |
| ota_gain (ota) | 65.54 dB (ss_cold) | >= 60 dB | 5.5 dB | E, bench ota |

Beside the rows, bench macro prints the input-referred noise as .noise estimates (M): from
100 Hz to 2 kHz, 5.43-5.59 uV rms of OTA1's fitted flicker beside 8.12-8.14 uV of white noise at
tt (5.39-5.57 and 7.06-7.08 at ss_cold, 5.77-5.90 and 9.51-9.53 at ff_hot); from 0.1 to 10 Hz,
6.73-6.92 uV of flicker, extrapolated from the fit, beside 0.59 uV of white at tt.

The picked code was the least-abs(delta) code in all 15 macro runs. Untrimmed, the inter-stage
gain error at mid code read -0.24 to -0.10 % at tt, +1.67 to +1.81 % at ss_cold and -1.98 to
-1.84 % at ff_hot (bench macro, the same runs). Bench macro at the five crossings, nominal, and
every block bench there are in `crossings/README.md`, run on the circuit before the comparator,
the bias start-up and the drawn leaves of this revision, and not run again.

CI's time on this 8-core machine, from the CI log (`tools/ci_time.py`):

| bench | runs | core-minutes | longest run | cycles |
|---|---|---|---|---|
| macro | 15 | 222 | 16.3 min | 4980 |
| tone | 1 (5 records) | 91 | 19 min wall | 2635 |
| all others (macro configuration) | 64 | 33 | 3.3 min | - |
| drawn leaves' and margins configurations | 23 | 5 | 0.9 min | - |
| make test (benches) | | 351 | | 2818 s |

`.ci/run` on a clean clone of 238b59f took 47 minutes (make test 2818 s), within the 55 minutes
that CI's 120-minute limit leaves for a machine 2.8 times slower. Against the run of 9bc7b80
(65 minutes, 458 core-minutes), bench macro runs the comparator's deck once in place of bench
comparator_offset, holds the trim code over 10 cycles at -40 and 125 C in place of 20, and,
with the tone, merges the extractions' parallel fingers; the drawn cells' configurations and the
tests run beside the macro's configuration.

## Open items

`signoff/pending` lists what stays open, and CI prints it: the tone estimator's scatter against
+-2 dB, and `make trim`'s exit status (its 60 runs on the final circuit read with no miss). The steps after the specification that are not
built yet (stage two's capacitor unit, the chopper and the decimation ratios, the drawn stages
and assembly) are in `doc/design_review.rst` (R27-R29).
