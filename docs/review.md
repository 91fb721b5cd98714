# jormash review table

The faults found in the plan (the design review of the plan, R1-R6) and in the second review
of the plan (issue 4, case 1), each with where the project shows it and its state. "Shown"
names the test, bench or run; figures name the run that made them.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | a tone at exactly 5 kHz makes stage one's error periodic and hides the leak | `jormash_meas.spectrum.sndr_db` refuses an even bin or one not coprime with the record (tests `test_sndr_refuses_an_even_or_out_of_band_bin`); the tone bench uses bin 7 of its record | held for the transistor tone. The model's low-band test (codes 0 and 31 above the best code's) is owed by the model, not built yet |
| R2 | stage one's leakage floor hides the inter-stage leak in 100 Hz-2 kHz | owed by the model and `make trim` (synthetic-stream tests with eps1 = 5e-4) | open: the model is not built (signoff/pending: model) |
| R3 | the trim residual must fit the 6 dB row | owed by the model's pick; the trim bench already prints the code of least \|delta(code)\| (`pick_code`) and its superposed delta | open: the model is not built (signoff/pending: model) |
| R4 | the transistor tone bench could take over an hour | the seconds per whole-circuit cycle measured and the tone record sized from them: README, "Runs" | see the README's run table |
| R5 | the settling budget assumed one pole | the settle bench prints settle_ns with the OTA's gbw_mhz and pm_deg from the same run at ss_cold | see the README's results |
| R6 | the SC CMFB node and the virtual grounds have no DC path | ota1 and ota2 anchor them with 1 GH inductors, print out_cm_err_mv, and withhold gain_db, pm_deg and cm_pm_deg when it is over 10 mV; whole-circuit transients start from a supply ramp and discard settling cycles | held |
| I4-1 | OTA2's phase margin was checked only in phi2; in phi1 the loop is about five times faster | ota1 and ota2 break both loops in phi1 and phi2 with that phase's connections (Tian's method for the differential loop, the sinks' return ratio for the common-mode loop) and print the smaller margin as pm_deg / cm_pm_deg; the project's own rows ota1_pm_phi1, ota1_cm_pm_phi1, ota2_pm_phi1, ota2_cm_pm_phi1 hold the phi1 figures | fixed in the OTA (the CMFB sense capacitors, 0.4 pF a side, load the output in both phases); figures in the README |
