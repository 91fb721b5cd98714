# jormash review table

The faults found in the plan (the design review of the plan, R1-R6), in the second review of
the plan (issue 4, case 1) and in the review of the first circuit (R7-R15), each with where the
project shows it and its state. "Shown" names the test, bench or run; figures name the run that
made them and whether they come from the model, the schematic or the extracted layout.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | a tone at exactly 5 kHz makes stage one's error periodic and hides the leak | `jormash_meas.tone` refuses an even bin, one not coprime with the record, or one outside the band (`tests/test_tone_estimator.py`); the tone bench uses bin 1 of 1024; the model's records use odd coherent bins (127 of 2^16, 511 of 2^18); `tests/test_trim_search.py` holds the low band at codes 0 and 31 clearly above the best code's under the white stimulus (more than 15 dB, ideal model) | held. Trim bench: codes 0 and 31 read 24-27 dB above the picked code (model, tt / ss_cold / ff_hot, nominal; datasheet runs T1-T3) |
| R2 | stage one's leakage floor hides the inter-stage leak in 100 Hz-2 kHz | the pick and both runs behind qnoise_excess_db run leak-free and noise-free; the trim bench prints the literal pair (leakage on) and the eps1 floor beside them; `tests/test_trim_search.py`: the leak-free pair reads more than 6 dB at delta = +-1% under the white stimulus (4 seeds, each) and less than 1 dB at 0.3 LSB (24 seeds pooled: +0.78 / +0.80 dB), the literal pair with eps1 = 5e-4 reads under 1 dB at 1% (+0.03 / +0.06 dB, printed as the blind case) | held (model, ideal parameters; trim bench at tt: eps1 floor 21.5 dB over the leak-free noise) |
| R3 | the trim residual must fit the 6 dB row | the trim bench prints the model's pick, the code of least \|delta(code)\| and their difference (pick_miss when more than one code); `tests/test_trim_search.py` places the true zero 0.3 LSB to either side of code 13 and gets 13 both times; `make trim` tabulates every run's codes and misses (`runs/trim.md`) | held: see runs/trim.md for the misses over 3 corners x 20 samples |
| R4 | the transistor tone bench could take over an hour | the seconds per whole-circuit cycle measured and the tone record sized from them: README, "Runs" | see the README's run table |
| R5 | the settling budget assumed one pole | the settle bench prints settle_ns with the OTA's gbw_mhz and pm_deg from the same run at ss_cold | held; settle bench on the extracted array: README |
| R6 | the SC CMFB node and the virtual grounds have no DC path | ota1 and ota2 anchor them with 1 GH inductors, print out_cm_err_mv, and withhold gain_db, pm_deg and cm_pm_deg when it is over 10 mV at any swing level (`tests/test_ota_loop_meas.py`, `test_common_mode_error_withholds_gain`); whole-circuit transients start from a supply ramp and discard settling cycles | held |
| I4-1 | OTA2's phase margin was checked only in phi2; in phi1 the loop is about five times faster | ota1 and ota2 break both loops in phi1 and phi2; the project's own rows ota1_pm_phi1, ota1_cm_pm_phi1, ota2_pm_phi1, ota2_cm_pm_phi1 hold the phi1 figures | held on the new OTA (README) |
| R7 | a 5 kHz tone makes the least-noise pick nearly blind and biased | the search runs on a seeded white input uniform in +-0.5 FS, the same samples for every code (jormash_meas.trimsearch, benches/trim.py); the tone pair is printed beside it and not used to pick; the white pair is the project's row model_low_band_noise_white; the pick test runs under the white stimulus | held. Under the tone at bin 511 the low band hardly sees delta (ideal model: -9% reads +1.27 dB): the locked model_low_band_noise row can hardly fail from delta (design notes) |
| R8 | the dc row misses under mismatch: OTA1's offset is untrimmed | OTA1 redesigned (120 um2 input pair, plain-pfet L = 4 top sources); the ota1 bench prints offset_mv and the project's row ota1_offset_sigma holds it to 1 mV one sigma over 30 draws at tt (0.95 mV, schematic); the locked dc row runs 5 samples at every corner in CI; the trim bench prints stage one's input-referred offset (offset1_mv) for the model | the rows run in CI: README |
| R9 | OTA gain was measured only with the outputs at vcm | ota1 and ota2 print the gain at -0.65, -0.325, 0, +0.325 and +0.65 V differential (each the smaller of the two phases) and take the smallest as gain_db (`tests/test_ota_loop_meas.py`, both orders) | met: 67.2-69.0 dB at the corners, 61.5 dB at the lowest crossing (schematic; README, crossings/README.md) |
| R10 | the crossing ss, 1.62 V, 125 C was never run; bias devices in triode | crossings/crossings.toml holds ss_hot_lowv; the ota1 bench prints sat_margin_mv with the device's name; rows of the project's own: ota_sat_margin (corners) and ota1/ota2 gain and saturation margin at ff, 1.62 V, 125 C and ss, 1.62 V, 125 C | met: smallest margin 73.0 mV (schematic); the comparator, tgate, stage and trim benches were not run again at the crossings on the new circuit (signoff/pending: crossings) |
| R11 | the transistor SNDR estimator scatters over 20 dB | `jormash_meas.tone`: a Hann-weighted fit of the tone and DC at its known frequency and the residual's in-band power, pooled over four records of 1024 cycles at four tone phases, run side by side by the tone bench; `tests/test_tone_estimator.py`: on 100 ideal MASH 1-1 pooled figures the 5-95% spread is -2.26 / +2.53 dB about a 2^16-sample truth of 73.18 dB, and twice the noise reads 3.01 dB lower | held within the issue's +-3 dB; the architecture's +-2 dB needs six records of 1024 or four of 2048 (signoff/pending: tone_scatter_2db) |
| R12 | convergence of the whole-circuit runs was shown only at tt | the dc bench at ss_cold and ff_hot on the final cells with the decks' tolerances and with reltol 1e-4: the same windowed mean to six digits (design notes, README) | held for the dc bench; the stage bench's pairs ran on different cell states (signoff/pending: convergence) |
| R13 | the trim bench drove stage two from an ideal source | benches/trim.py simulates the macro's analog top (stage one's transistors drive stage two, with clkgen and bias) and fits both stages' charge steps from that run | held |
| R14 | the drawn array could not be common-centroid with one Cfix plate a side | Cfix in four 7.58 um plates a side and a 1.05 um unit; delta at codes 0, 16, 31 simulated at both cap corners before drawing (design notes); layout/trim_array.py draws it common-centroid with dummies; `signoff run signoff/trim_array.toml`: DRC clean (Magic, KLayout), LVS match, array_range on the extraction; the planted layout fault is caught by LVS | held: README |
| R15 | CI time grows past its aim | the dc bench's model takes mid code's parameters from one short stage run; the model runs 2^18 cycles in under a second (Verilator); the model fault aims at the tt row model_sndr_mid; the tone's records run side by side; CI's time on 8 cores recorded in the README with what sets it | CI of commit 1c0a045: about 56 minutes (make test 3317 s) against the 30-minute aim (limit 120); the tone bench sets it (README, "Runs") |
