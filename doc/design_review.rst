=====================
jormash design review
=====================

The plan was reviewed before design by reviewers who had no part in it, and the landed design
was reviewed twice more: after the first whole circuit, and after the model, the logic and the
drawn array. Each fault below was shown by a concrete case. The table gives the failing case,
its severity, the fix (or the reason for none) and the test or run that covers it.

Severity is **high** where a locked row could pass on a broken design or fail a good one,
**medium** where a figure or budget was wrong without a row changing its verdict, and **low**
for a document or a lesser figure. "CI" is ``signoff run`` of both configurations inside
``.ci/run``; its figures are in the README's results table.

Review of the plan
==================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A tone at exactly 5 kHz is bin 512 of 2^18: stage one's error becomes periodic and its
       leak falls only on multiples of 5 kHz, none in 100 Hz-2 kHz.
     - high
     - Every spectral record uses an odd coherent bin coprime with its length.
     - ``jormash_meas.tone`` refuses an even or non-coprime bin (``tests/test_tone_estimator.py``);
       codes 0 and 31 read more than 15 dB above the best code (``tests/test_trim_search.py``).
   * - R2
     - Stage one's leakage floor (7.6e-11 V2 in the low band at 60 dB) is 2000 times stage two's
       shaped noise: the low-band row cannot fail, and the pick scatters.
     - high
     - The pick and the pair behind qnoise_excess_db run leak-free and noise-free; the literal
       pair and the eps1 floor are printed beside them.
     - ``tests/test_trim_search.py`` (more than 6 dB at +-1 %, under 1 dB at 0.3 LSB, the literal
       pair blind); bench ``macro`` prints both pairs.
   * - R3
     - The 6 dB row needs abs(delta) <= 0.66 %: a pick one code off can miss it.
     - high
     - The pick must land on the least-abs(delta) code; more than one code apart is a printed miss.
     - ``tests/test_trim_search.py`` (true zero 0.3 LSB either side of a code); bench ``macro``
       prints pick_diff_codes.
   * - R4
     - The transistor tone record could run for more than an hour.
     - medium
     - The record is sized from the measured rate per cycle and started first.
     - The README's run table.
   * - R5
     - The settling budget assumed one pole; at 65 deg two poles need 7.4 tau.
     - high
     - tau <= 15 ns at ss_cold, PM 65-75 deg.
     - Bench ``settle`` prints settle_ns with OTA2's GBW and phase margin (CI).
   * - R6
     - The SC CMFB node and the virtual grounds have no DC path: AC benches read nonsense.
     - high
     - 1 GH anchors in the AC decks; figures withheld if the output common mode is 10 mV off.
     - ``tests/test_ota_loop_meas.py``; benches ``ota1`` and ``ota2`` print out_cm_err_mv (CI).

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - OTA2's phase margin was checked only in phi2; in phi1 the feedback factor rises to about
       0.85 and the load halves, so the margin falls to 34-45 deg.
     - high
     - Both loops of each OTA are broken in phi1 and in phi2; the CMFB sense capacitors went to
       0.4 pF a side.
     - Rows ota1_pm_phi1, ota1_cm_pm_phi1, ota2_pm_phi1, ota2_cm_pm_phi1 (CI).

Review of the first circuit
===========================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R7
     - Under a -6 dBFS tone near 5 kHz the low band is nearly blind to delta and its minimum sits
       near -1 %: the pick lands up to two codes off.
     - high
     - The search runs on a seeded white input, uniform in +-0.5 FS; the white pair is a row of
       the project's own.
     - ``tests/test_trim_search.py``; row model_low_band_noise_white (CI).
   * - R8
     - The dc row missed under mismatch: 2.8 mV of untrimmed offset from an 8 um2 input pair.
     - high
     - A 120 um2 input pair; the dc row runs 5 samples at every corner.
     - Row ota1_offset_sigma (30 draws); dc_accuracy at 3 corners x 5 samples on bench ``macro`` (CI).
   * - R9
     - OTA gain was read only at zero swing; it fell to 38 dB at 0.64 V at ff, 1.62 V, 125 C.
     - high
     - Gain taken as the smallest over 0 to +-0.65 V; bias leaves the top sources about 0.2 V.
     - Benches ``ota1``, ``ota2`` (gain at each swing level; ``tests/test_ota_loop_meas.py``).
   * - R10
     - The crossing ss, 1.62 V, 125 C was never run; bias devices in triode at ff_hot.
     - high
     - The crossing added; every OTA and bias device >= 50 mV above Vdsat.
     - Rows ota_sat_margin and the crossing rows (CI); ``crossings/README.md``.
   * - R11
     - One 1024-sample record, Hann window, bin 3: the SNDR estimate scatters over 20 dB.
     - high
     - A weighted tone-and-DC fit and the residual's in-band power, pooled over records at
       several phases run side by side.
     - ``tests/test_tone_estimator.py``: five records of 512 cycles scatter -2.65 / +2.4 dB
       (5-95 %) on the model's own streams, within +-3 dB; +-2 dB stays open (signoff/pending).
   * - R12
     - Convergence of the whole-circuit runs was shown only at tt.
     - medium
     - The decks' tolerances compared with reltol 1e-4 at ss_cold and ff_hot.
     - ``doc/design-notes.md``: the dc deck's and the stage bench's pairs, the stage record's
       tolerance and length, the whole-circuit deck's pair on bench ``macro``.
   * - R13
     - The trim bench drove stage two from an ideal source.
     - medium
     - delta(code) from a run in which stage one's transistors drive stage two.
     - Bench ``macro``'s stage record (``jormash_meas.blocks.stage_record``).
   * - R14
     - Cfix as one plate a side cannot share a centroid; 1 um units would move Cs2 against Cy2
       and Cd2 by +-14 % between cap corners.
     - high
     - Cfix in four 7.58 um plates a side, cross-coupled; delta simulated at both cap corners
       before drawing.
     - ``signoff run signoff/trim_array.toml`` (DRC, LVS, array_range; the planted layout fault).
   * - R15
     - CI time grows past its aim with 15 dc runs and the trim runs.
     - medium
     - One short stage run feeds the model; the model runs 2^18 cycles in seconds; faults aim at
       short rows; tone records side by side.
     - ``tools/ci_time.py`` in the CI log and the README's table: about 350 core-minutes, make
       test 2915 s on 8 cores (CI of commit 268cd19).

Review of the model, the logic and the drawn array
==================================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R16
     - The triangular window turns (1 - z^-1)*y2 into a near-zero term: an ideal model with y2
       held at +1 reads 0.0002 FS at u = 0.3, so the dc row holds with stage two broken.
     - high
     - One bench, ``macro``, per corner and sample: stage record, the model's pick, then the
       whole circuit at the picked code; stage two's gain is fitted from that run's integrator
       states and judged as gain_error_trimmed at every corner.
     - ``tests/test_macro.py`` (an ideal cascade reads its gain; stuck, sign-swapped and
       half-gain stage two fail); gain_error_trimmed on bench ``macro``, 15 runs (CI).
   * - R17
     - The decks clocked the combiner from phi2 inside the macro, a node with no pin; on clk's
       rising edge y1 and y2 change 5-7 ns after the capturing edge.
     - high
     - The logic captures on clk's falling edge, the macro's own pin; the decks clock the
       combiner from the bench node at that pin; the flow's input delays come from the bench.
     - Bench ``ytiming`` (rows y_setup and y_hold, >= 25 ns, every corner at -40 and 125 C);
       ``tests/test_ytiming.py``; the flow's slack rows (CI).
   * - R18
     - At full scale stage one swings +-0.8 V, but the gain rows stopped at +-0.65 V; at ff,
       1.62 V, 125 C OTA1 read 53.0 dB there.
     - high
     - Lower current density in the top sources and sinks, wider cascodes, re-centred cascode
       bias, input pair L = 1.5 (two recorded attempts; ``doc/design-notes.md``).
     - Benches ``ota1``, ``ota2`` print gain_fs_db at +-0.8 V; rows ota1_gain_fs, ota2_gain_fs at
       the corners and at ff and ss, 1.62 V, 125 C (CI).
   * - R19
     - The headers computed the MIM with a perimeter term; with the kit's dw the step at cap high
       is 0.654 %, so a neighbour pick can sit 0.98 % from zero.
     - medium
     - Headers recomputed with C = Ca*(w + dw)*(l + dw); the bench prints the pick's distance
       from the least-abs(delta) code.
     - ``cells/stage1.spice``, ``cells/stage2.spice``, ``cells/trim_array.spice`` headers (LSB
       0.544 / 0.624 / 0.469 % from the kit's model); pick_diff_codes on bench ``macro``.
   * - R20
     - With delta on stage two's input path the combined stream carries
       delta*z^-2*(1 - z^-1)*u; the white pair counted it as noise (about 1.1 dB at 1 %).
     - medium
     - The input and its first difference are fitted out of the low band.
     - ``tests/test_trim_search.py`` (an ideal model at a known delta reads the pure figure).
   * - R21
     - Lesser faults: the comparator bench loaded its outputs more lightly than the macro; the
       model's comparator delay was taken without mismatch; the .noise estimate left out the
       unselected units and the array's top-plate parasitic; two figures for one offset sigma.
     - low
     - The comparator bench carries the macro's switch load; the delay from the sample's own
       draw; the unselected units and the parasitic counted; one offset figure.
     - Bench ``comparator_blk`` with the macro's load (row comparator_start_ff_hot,
       ``crossings/README.md``); ``tests/test_blocks.py``; bench ``macro`` prints the delay, the
       comparator's offset and the noise estimate's capacitances.

Review of the built macro and of the plan for the drawn macro
=============================================================

The built macro was reviewed once more (R22-R25), and the plan for the drawn macro and its
modes after it (R26-R30). R27-R29 belong to later steps (stage two's capacitor unit before the
stages are drawn, the chopper and the decimation ratios) and have no fix yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The comparator's input pair (lvt, 1 x 0.15 um, no preamplifier) had sigma(Vos) near
       14 mV, so stage one swung past +-0.8 V at three sigma, where OTA1 read 57.5 dB at
       +-0.86 V (ff, 1.62 V, 125 C).
     - high
     - Input pair 12 x 0.3 um and both cross-coupled pairs 4 x 0.3 um: sigma(Vos) 4.25 mV over
       30 samples at tt (schematic); the full-scale gain rows judge +-0.815 V.
     - Deck ``benches/comparator_offset.sp``, run once in every bench ``macro`` run (rows
       comparator_offset, comparator_hysteresis, comparator_decision at tt, ss_cold and ff_hot,
       5 samples each); rows ota1/ota2_gain_fs at +-0.815 V over the corners and both
       crossings (CI).
   * - R23
     - No bench resolved a comparator decision in time: the settle bench's misread of a held
       +10 mV at ff_hot was its 0.25 ns step ringing through the regeneration.
     - high
     - Breakpoints around clk's edges: every 5 ps in the offset deck, which also gives the
       model its comparator delay, every 50 ps in the settle bench, which holds +10 mV again;
       the stage record's delta checked with its maximum step cut fourfold.
     - Bench ``macro`` (the offset deck in every run) and bench ``settle`` (CI); the step
       check, once outside CI, in ``doc/design-notes.md`` (delta at code 16 -0.0422 against
       -0.0418 %).
   * - R24
     - The model's noise was white; OTA1's flicker corner lies near 30 kHz and gives about
       5.5 uV rms from 100 Hz to 2 kHz at stage one's input.
     - medium
     - A flicker term kf1/f in the model (16 seeded first-order sections), kf1 from the
       stage-one .noise run's excess over its white floor from 100 Hz to 2 kHz; bench macro
       prints the input-referred noise from 100 Hz to 2 kHz and 0.1 to 10 Hz beside the white.
     - ``tests/test_model.py`` (the model's low band against kf1*ln(20)/Vref^2, within 1 dB);
       ``tests/test_blocks.py`` (the fit); bench ``macro`` (CI, printed estimates).
   * - R25
     - The trim code was picked at each corner's own temperature; a part is trimmed once.
     - medium
     - Per tt sample, the code picked at 27 C is held at -40 and 125 C in stage records of
       10 cycles at that code.
     - Rows gain_error_held_cold and gain_error_held_hot (within +-1 %, tt, 5 samples; CI).
   * - R26
     - The OTA benches read the sinks' gm and every device's Vds and Vdsat by name, which an
       extraction renames.
     - high
     - The common-mode loop from two current injections and node voltages (agrees with a
       break in the sinks' gate wire within 0.7 deg); the margins moved to their own
       schematic configuration.
     - Benches ``ota1``, ``ota2`` (rows on cm_pm_deg, CI, on the drawn OTA's extraction);
       ``signoff/margins.toml`` (CI); ``tests/test_ota_loop_meas.py``.
   * - R27
     - Stage two's capacitors need one unit before the stages are drawn.
     - medium
     - Open: a later step.
     - None yet.
   * - R28
     - The chopper would arrive after the macro is drawn.
     - medium
     - Open: a later step, before the assembly is drawn.
     - None yet.
   * - R29
     - Decimation by 128 and 256 overflows 21-bit registers.
     - medium
     - Open: a later step.
     - None yet.
   * - R30
     - The steps after the specification were not counted in CI minutes.
     - medium
     - The bias start-up branch let the settling shrink (macro window from cycle 3, stage
       record after 3 cycles, tone discards 8); each layout key timed on a whole-circuit record
       before it was added; the command benches merge parallel fingers into one instance (a
       stage record 29 % cheaper with the OTA's key than the one before without it); the
       comparator's rows read bench macro, which runs their deck once a run anyway; the drawn
       cells' configurations and the tests run beside the macro's.
     - The README's core-minute table (CI); ``doc/design-notes.md`` (timings): CI took 47
       minutes on a clean clone of 238b59f (351 core-minutes of benches), within 55.
