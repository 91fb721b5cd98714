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
LVS, and every macro bench that holds stage two simulates its extraction. The model, the
decimator and the logic's flow come next (see "Open items").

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

Every figure below is from ngspice on the schematic netlists of all blocks (transistors, with
junction areas and estimated wire loads; no block is drawn yet). `ci` is `signoff run
signoff/jormash.toml` inside `.ci/run` on a clean clone of commit 78ae88b in this session.
Each figure is the worst over the corners and samples that its row names; figures in
parentheses are at corners that the row does not judge. Limits are the locked specification's.

| row | figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|---|
| transistor_sndr | whole circuit, -6 dBFS at 7.5 kHz (bin 3 of 1024), SNDR | 64.18 dB | - | - | >= 62 dB | ci |
| (beside it) | stage one's own stream, same record | 46.47 dB | - | - | - (the 15 dB test is the model's) | ci |
| dc_accuracy | windowed mean - 0.3, combined stream | -0.000195 FS | -0.000195 FS | 0.000049 FS | within +-0.005 FS | ci |
| analog_power | mean supply power while converting | 0.404 mW | (0.353) | (0.481) | <= 1.2 mW at tt | ci |
| startup | output CM from vcm, 25 cycles after a 10 us ramp | 0.39 mV | 2.32 mV | 1.72 mV | <= 50 mV | ci |
| stage2_settling | stage two's largest step (0.65 V) to 0.1% | - | 67.2 ns | - | <= 150 ns | ci |
| (R5, same run) | OTA2 GBW / phase margin at ss_cold | - | 142 MHz / 76.5 deg | - | - | ci |
| ota1_gain, ota2_gain | OTA DC gain, loaded by its integrator | 66.2 dB | 65.6 dB | 64.9 dB | >= 60 dB | ci |
| ota1_phase_margin | smaller of phi1 and phi2 | 90.9 deg | 93.8 deg | 87.9 deg | >= 60 deg | ci |
| ota2_phase_margin | smaller of phi1 and phi2 (phi1 is the smaller) | 83.8 deg | 76.5 deg | 80.5 deg | >= 60 deg | ci |
| ota1_cm_phase_margin | common-mode loop, smaller phase | 102.1 deg | 106.6 deg | 99.6 deg | >= 45 deg | ci |
| ota2_cm_phase_margin | common-mode loop, smaller phase | 88.9 deg | 92.4 deg | 87.9 deg | >= 45 deg | ci |
| ota1/2_pm_phi1 (own rows) | phi1 margins, second review case 1 | 93.7 / 83.8 deg | 95.7 / 76.5 deg | 89.6 / 80.5 deg | >= 60 deg | ci |
| gain_error_untrimmed (stretch) | delta at mid code 16, 5 mismatch samples | -0.25 to -0.16 % | (0.63 to 0.73 %) | (-1.03 to -0.94 %) | within +-2 % at tt | ci |
| gain_error_trimmed | delta at the stand-in pick, re-simulated, 5 samples | -0.25 to -0.16 % (code 16) | 0.05 to 0.13 % (code 15) | -0.17 to -0.09 % (code 18) | within +-1 %; open: the model's pick | ci |
| model rows | model_sndr, model_low_band_noise, model_agreement | - | - | - | model not built | - |

Block figures (block benches, `signoff sim` during design, schematic): comparator decision
0.89 / 2.09 / 0.66 ns at 1 mV (tt / ss_cold / ff_hot); clkgen gap 6.6 / 7.6 / 6.9 ns, phases
188 ns, phiXd delay 2.5 / 3.0 / 2.3 ns; tgate R_on at 0.8 V 0.26 / 1.43 / 0.21 kohm; bias
50 uA with ibias; each OTA 82 uA at tt. The trim range at tt is -8.1 % (code 0) to +7.3 % (code
31), 0.50 % a step (trim bench, sim). Crossings: `crossings/README.md`.

## Running it

- The main job, the macro at typical (the dc and tone benches on transistors, then their
  table): `make macro` (the two benches side by side; the tone bench takes 30 to 50 minutes).
- The tests, as CI runs them: `make test`: the measurement code's tests (pytest), then the
  whole sign-off, `signoff run signoff/jormash.toml`, then the open items.
- Also: `make blocks` (each block's own bench at `CORNER=tt`, `ss_cold` or `ff_hot`),
  `make trim` (the inter-stage gain from the block simulations at one corner), `make crossings`
  (each block's shortest bench at the crossing corners of `crossings/crossings.toml`; the
  figures of this session's run are in `crossings/README.md`).

## Tools it needs

- ngspice 45 with XSPICE and the Icarus bridge (`d_cosim`, `ivlng.so`); Icarus Verilog 13.
- The SKY130 kit (`$PDK_ROOT/sky130A`, its combined ngspice models).
- Python 3 with numpy and pytest (`.ci/run` installs them).
- `signoff`, the project's sign-off tool, which judges the benches' figures against the locked
  specification (`signoff/jormash.limits.toml`, an unchanged copy of the lock). Its last line
  is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed is on the pending list.

## Open items

`signoff/pending` lists every row not met and every part of the specification not built yet
(the model and its trim search, the decimator and the logic's flow, the drawn array, the
crossings, three of the four planted faults); CI prints it at the end of `make test`.

## Runs

| run | what | time |
|---|---|---|
| CI (`.ci/run`, 8 cores), commit 78ae88b | pytest, then `signoff run` whole | 55 min (3328 s); the spec check 3320 s. Over the 30 minutes the specification aims at, within the 120 allowed |
| whole-circuit rate (review R4) | dc bench at tt: 295 cycles (6 ramp + 32 settling + 256 + 1) in 8 min 17 s, alone on the machine | 1.7 s a cycle |
| tone bench at tt | 6 + 64 + 1024 + 1 cycles | 31 min in the CI run (it started 25 min in, behind the trim runs) |
| dc bench | 295 cycles, each corner | 8-10 min |
| trim bench | stage one 33 cycles, stage two 79 + 24 cycles (ramps included), at reltol 1e-4 | 3.4 min at tt alone; up to 25 min at ff_hot in CI |

The tone record is 1024 cycles, not the architecture's 4096: at 1.7 s a cycle 4096 would take
about two hours, and no record shorter than 1024 leaves noise bins in the band beside DC's and
the tone's (review R4; design notes).
