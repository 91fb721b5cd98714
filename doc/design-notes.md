# jormash design notes

Each design failure met while building the macro: what failed, its cause, its fix. Figures
name the run that made them and whether they come from the schematic or transistors.

## Benches and measurement

- **Every measure printed twice, the second time as 'failed'.** `ngspice -b` runs a deck's
  `.tran` card on its own after the `.control` section's `run`, and evaluates `.meas` cards
  on the plot that is current at the end (a linearised one). Cause: a `.tran` card beside a
  control section. Fix: whole-circuit decks put `tran` inside `.control`, take their numbers
  through `.csparam`, and measure with control-mode `meas`.
- **The SNDR test that doubles the amplitude read 8.1 dB, not 6.** Two records with their own
  noise draws: 29 in-band noise bins scatter by about 0.8 dB each. Fix: the test holds the
  noise record fixed and scales the tone alone.
- **The whole-circuit decks ran four times slower with the combiner in them.** ngspice sets
  trtol to 1 as soon as a deck holds an XSPICE device (the combiner's d_cosim and its bridges):
  the dc deck took 8.3 minutes for 295 cycles at tt against about 2.4 without that. Overriding it
  (`set xtrtol=7`) was tried and dropped: the windowed mean at u = 0.3 moved from 0.30005 to
  0.32214 (dc bench, tt, schematic), and a tighter charge tolerance at trtol 7 (chgtol 1e-16)
  gave 0.2712, and Gear integration at trtol 7 gave 0.2302; trtol 7 with reltol 1e-4 gave
  0.29993 again but took 9.4 minutes (all dc bench, tt, schematic, decks edited outside the bench). Cause: the
  integrators add up each cycle's charge error, and at trtol 7 with reltol 1e-3 that error is
  about 10 fC a cycle. Fix: the dc and tone decks keep ngspice's trtol 1 with reltol 1e-3
  (1.7 s a cycle at tt), and the tone record is sized from that rate (review R4).
- **The trim bench's two runs of the same code disagreed by 0.09%.** At reltol 1e-3, alpha at
  code 16 gave delta = -0.115% in the bit run and -0.207% when simulated again at the pick (trim
  bench, tt, schematic). Cause: the same charge-error floor as above. Fix: the trim decks run at
  reltol 1e-4.
- **The start-up figure read 69 mV where the common mode had settled to 0.4 mV.** The first
  bench took the largest |common mode - vcm| over the whole 25th cycle, which is set by the
  nanosecond kicks of the switch edges (up to 70 mV for a few ns), not by the common-mode loop
  (startup bench, tt, schematic; a 60-cycle run showed the settled common mode within 0.4 mV
  from cycle 15 on). Fix: the bench samples the common mode where the outputs are used, at the
  end of phi1 and of phi2 of the 25th cycle.
- **Then the start-up figure read 57.5 mV at ff, 1.62 V, 125 C** (crossings run). The ramp,
  10 us, is 25.6 clock periods, and the sample instants were counted from the ramp's end, so
  they fell at 0.05 T and 0.55 T of the clock, 3.4 ns after phi2 rose, inside the switch kick.
  Fix: the instants count from the first whole clock cycle after the ramp (startup bench:
  0.39, 2.32 and 1.72 mV at tt, ss_cold and ff_hot, schematic).
- **The trim fit refused a record with 'the record does not excite every coefficient'** (a
  12-cycle window of code 16 at ff, 1.98 V, 125 C, crossings run). Cause: y1 came from a fixed
  random draw, and that window held only y1 = -1, so beta had no regressor. Fix: each measured
  window holds as many +1 as -1 of y1, shuffled.

## Blocks (first cuts, reported by the block benches)

- **OTA gain was 50 dB in the first cut.** The 1 um lvt PMOS top sources have gm/gds of about
  19, and after resizing they sat in triode under a vcasp that was too high. Fix: L = 2 for the
  NMOS and PMOS mirror units, L = 1 for the PMOS cascodes, input pair W = 16, a vcasp diode of
  W/L 0.67 (66.2 dB at tt, ota1 bench, schematic).
- **Plain pfet_01v8 left no room for vcasp.** Its |Vth| of 1.0-1.15 V put vcasp at 0.06 V at
  ss_cold. Fix: every PMOS of the OTA and bias is lvt.
- **OTA2 had 65.7 degrees in phi1 at ss** (loop crossover 187 MHz, ota2 bench). Doubling the
  switched CMFB capacitor did nothing: its minimum-size switches isolate it above about 20 MHz.
  Fix: the permanent CMFB sense capacitor Cc went from 0.2 to 0.4 pF a side, which loads the
  output in both phases (76.5 degrees at ss_cold).
- **A voltage-injection loop gain read 82 degrees where Tian's method gave 66.** The impedance
  ratio at the OTA output is not small. Fix: the OTA benches use Tian's method for the
  differential loop and the sinks' return ratio for the common-mode loop, which closes inside
  the OTA.
- **The comparator decided wrongly at +1 mV (tt).** The NAND SR latch hung directly on the
  StrongARM outputs, and its input capacitance depends on the state it holds: a state-dependent
  offset above 1 mV. Fix: two matched inverters on each output before the latch.
- **clkgen's gap was 3.5 ns at ff_hot in the first cut.** The delay chain was too short. Fix: a
  wider second delay stage. Then the gap fell to 3.64 ns at ff, 1.98 V, -40 C (a crossing): the
  lvt long-L stages are fastest cold at high supply. Fix: two more lvt L = 1 stages (4.44 ns
  there).
- **phi1/phi1b skew was 0.44 ns at ss_cold.** The delayed-phase chain loaded the complement's
  pre-driver. Fix: a separate buffer drives that chain (0.15 ns or less).
- **Listed, not fixed: phi1d/phi2d fall 1.63 ns after phi1/phi2 at ff, 1.98 V, -40 C and 3.74 ns
  at ss, 1.62 V, 125 C** (clkgen bench, crossings run once), against the 2-4 ns window. Every
  inverter delay here moves 2.3-2.5 times over the whole range, and the window allows 2. The
  order of edges holds (phiXd falls after phiX, and the next phase starts only after phiXd has
  fallen), so bottom-plate sampling still works.
- **Stage benches stopped with 'timestep too small'** at a phase edge near 3.9 us with a 0.1 ns
  step and 0.2 ns limit. Fix: 0.2 ns step with a 0.25 ns limit in those decks.
- **A `>` inside a control-section `let` is an output redirection** in ngspice: the comparison
  silently wrote a file and y1 read as 0. Fix: `gt` and `lt`.

## Crossings (run once, crossings/README.md)

- **OTA gain falls to 56.8 dB at ff, 1.62 V, 125 C** (ota1 and ota2 benches, schematic). The
  PMOS cascodes are near the edge of saturation there: vcasp leaves 0.46 V across the top
  sources, so only 0.36 V is left across the cascode against a saturation voltage of 0.25 V
  (its gds is 8.3 uS there, 2.5 uS at 1.98 V). Not mended yet: vcasp should give the top
  sources their saturation voltage plus margin, leaving the rest to the cascode. Listed in
  signoff/pending (crossings).
- **The switches' worst on-resistance is at 0.89 V, not 0.8 V**, at ss, 1.62 V, -40 C: 3.05 kohm
  for tgate and 1.53 kohm for tgate_trim, above the 2 and 1 kohm budgets (tgate bench). The
  settling figures still hold (stage2_settling 67 ns at ss_cold); the budgets are the
  architecture's, not rows. Not mended yet.
- **The trim step follows the capacitor corner**: 0.42-0.43% at cap low, 0.58% at cap high,
  against 0.5% designed (trim bench), since the 1 um units and the 15 um Cfix move apart with
  dw. The range still spans zero at every crossing.

## The drawn trim array

- **Cfix as one plate a side could not share a centroid** (design review R14): two single
  plates have no common centre. Fix: Cfix in four equal plates a side and a unit of 1.05 um
  (1 um left the range to code 31 at cap low at 15 x 0.436% = 6.5% against the locked 6%; 1.05 um
  gives 7.2% there). Delta at codes 0 / 16 / 31 before drawing, trim bench, schematic, 7.61 um
  plates: -8.30 / +1.65 / +10.92 % at ss_cold (cap high), -9.84 / -2.34 / +4.69 % at ff_hot (cap
  low); the untrimmed delta keeps more than 2% of the range on either side at both.
- **The drawing raised Cs2 at mid code by 1.1% and the step from 0.550% to 0.579%** (array bench,
  tt, extracted against schematic). Cause: each plate's bottom-plate routing couples to the
  top-plate lines (tp-inp 6 fF, b4p-tp 3 fF). Fix: plates 7.61 -> 7.58 um, so that the extracted
  Cs2(16) is 529.9 fF at tt and alpha = 0.800 with Cf2 = 662 fF on the extraction that the macro
  benches simulate (the schematic alone gives 524 fF, alpha 0.79).
- **KLayout via3.1 and m3.4 errors (32 and 3), matched in Magic, with a 7.575 um plate.** Cause:
  half of 7.575 um is off the 5 nm grid, so rounding shrank vias to 0.195 um and moved the tabs.
  Fix: plate sides that are multiples of 10 nm.
- **First LVS: t<k> and t<k>b swapped on the n-side switches.** Cause: the mirrored slices kept the
  outer gates on the physically left connector. Fix: the outer gates follow the mirror.
- **First DRC on the switch part**: via2 at the slices' via stacks not enclosed by metal 2, the
  inverters' poly closer than 0.075 um to diffusion, a 0.6 um bus pitch against the via2 landing
  (Magic met3.2, KLayout m3.2). Fix: longer metal 2 at the stacks, the inverters' poly 0.2 um
  further out, a 0.7 um bus pitch.
- **Left as drawn**: the top plates tp and tn couple by 13 fF, mostly where a Cfix plate's
  metal-4 line crosses the other side's plate. It is no gain term, but lowers stage two's
  feedback factor by about 1.5%. The driven plates inp and inn see 24 and 19 fF to vssa and 17 fF
  between them (stage one's load only).

## OTA and bias over the swing, the crossings and mismatch

Figures: ota1, ota2, settle and startup benches, schematic, `signoff sim` runs
(`crossings/README.md` has the tables and commands).

- **Gain fell over the output swing** (design review R9: 52.9 dB at ss_cold and 38 dB at ff,
  1.62 V, 125 C at 0.64 V differential). Cause: the PMOS cascodes ran out of Vsd on the upper
  swing while the top sources held 0.33-0.46 V, more than they need. Fix: top sources of plain
  pfet_01v8 at L = 4 (low Vdsat at their current, low mismatch), near-weak-inversion lvt cascodes
  (W = 96, L = 1), and vcasp and vcasn diodes resized so that the top sources and sinks keep
  70-140 mV above Vdsat and the cascodes get the rest. The smallest gain over +-0.65 V is now
  69.0 / 67.2 / 68.4 dB at tt / ss_cold / ff_hot, 61.5 dB at ff, 1.62 V, 125 C and 62.4 dB at
  ss, 1.62 V, 125 C.
- **Bias devices in triode** (R10: XMPC0 by 0.24 V at ff_hot, XMPC3 at both 1.62 V, 125 C
  crossings). Cause: XMPC0's Vsd was the lvt unit's gate voltage less vcasp, which fell below its
  Vdsat where the lvt threshold is low. Fix: plain-pfet mirror units, as the OTA's top sources;
  that cascode now has 0.7-1.1 V. Smallest margin of every OTA and bias device: 74.2 mV (ff_hot)
  to 88.7 mV (ss, 1.62 V, 125 C), bias XMN4 or XMP3.
- **Offset 2.8 mV one sigma** (R8). Cause: an 8 um2 input pair and lvt top sources. Fix: a
  120 um2 input pair a side (4 x W = 30, L = 1) and plain-pfet L = 4 top sources; 0.95 mV one
  sigma over 30 draws at tt (ota1 bench, `--samples 30`).
- **Sinks at L = 4 left stage two stuck after start-up at ff, 125 C** (settle_ns printed its
  failure value, step -0.011 V, at ff_hot, ff_hot_lowv and ff_hot_caphigh). Cause: the sinks'
  gate capacitance on the CMFB node (about 1.7 pF against Cc = 0.8 pF) let the output common mode
  run to 1.3 V during the supply ramp. Fix: sinks, tail and bias unit back at W = 9, L = 2
  (offset 0.86 -> 0.95 mV).
- **DC sources in series with the 1 GH anchors, used to set the swing level, stopped the settle
  transient at ss_cold with "timestep too small"**, even with the loop instance parked. Fix: the
  levels are set through the DC values of the series Tian sources, which the park already zeroes.

## Measurement and the simulator

- **A tone-and-DC fit followed by a window read 47 dB on ideal streams whose truth is 73 dB**
  (numpy study of the estimator). Cause: an unweighted fit zeroes the residual's rectangular
  bins 0 and 1; the window then mixes the record's end effects into the band, where the shaped
  noise is about 1e8 times weaker than above it. Fix: the fit is made under the same Hann
  weighting as the residual's spectrum (jormash_meas.tone).
- **`.option bypass=1` took 0.75 times as long but moved the windowed mean by 3.7e-4 FS at tt**
  (dc bench, 295 cycles, against the deck's tolerances; stage one's own mean by 4.8e-4 FS).
  Cause not measured. Not adopted: it is near a tenth of the dc row's limit at tt and was not
  compared at ss_cold and ff_hot.
- **Convergence pairs ran on different cell states** (R12): the deck-tolerance runs went through
  the macro configuration, which simulates the extracted array; the reltol 1e-4 runs through a
  scratch configuration with the schematic array; at ff_hot the first-cut bias against the old
  one. Where they agree (dc: exactly at ss_cold, 1.2e-4 FS at ff_hot) it says little; the stage
  bench at ff_hot read a 1.19 V integrator state on the first-cut OTA, the start-up fault above.
  Kept open in signoff/pending (convergence).

## Integration of the whole circuit

- **The trim bench failed at every run of the first clean-clone CI** with "the record does not
  excite every coefficient". Cause: stage two was fitted segment by segment, ten cycles a code;
  in code 8's segment y2 repeated y1 cycle for cycle (tt, sample 1), so the two DAC columns were
  one. Fix: one fit over all segments of the record, one alpha a code and beta, gamma, eps2, off2
  shared (jormash_meas.charge.stage_two_codes, with a test on exactly that case). On that CI
  run's own records it gives fit residuals of 2-5 uV and delta -9.3% / +8.6% at codes 0 / 31 at
  tt and -8.6% / +11.7% at ss_cold (extracted array).
- **The switches' worst on-resistance (3.05 kohm for tgate, 1.53 kohm for tgate_trim, near
  0.89 V at ss_cold; budgets 2 and 1 kohm at 0.8 V, where they are 1.43 and 0.71 kohm) is left as
  it is, shown harmless by the settling figure**: the settle bench at ss_cold runs stage two with
  these switches, with its bottom plates moving between v1 (0.4-1.2 V) and vcm and its top
  plates at vcm, through the worst region, and settles its largest step to 0.1% in 67.7 ns
  (schematic, new OTA) and 68.8 ns (extracted array) against 150 ns. Stage one's sampling time
  constant at the worst resistance is 3.05 kohm x 0.5 pF = 1.5 ns in a 185 ns phase.
- **Convergence of the dc bench (R12), on the final cells with the extracted array**: the dc
  bench at ss_cold and ff_hot without mismatch read -0.000195 and -0.000073 FS with the decks'
  tolerances (reltol 1e-3, trtol 1 as XSPICE sets it; `signoff sim signoff/jormash.toml dc
  --corner ss_cold,ff_hot --samples 0`, 24 min) and the same to six digits with reltol 1e-4
  (the same deck with `.option reltol=1e-4`, 55 min); analog power 0.34306 / 0.34304 mW and
  0.46991 / 0.46980 mW. The decks keep their tolerances.

## Model, trim search, logic and flow

### Logic and flow
- **The stock flow stopped in CTS hold repair** with RSZ-0060 (maximum buffer count reached,
  283 hold buffers inserted). Cause: the SDC's 0.5 ns clock uncertainty applied to hold checks
  as well, and with HOLD_SLACK_MARGIN 0.2 every register-to-register path needed 0.7 ns of hold.
  A run with margin 0.1 went through but read 0.084 ns of hold at the fast corner from the final
  database with its extraction. Fix: hold uncertainty 0.1 ns (setup keeps 0.5 ns) and margin
  0.2 ns; the flow then inserts 12 hold buffers and the fast corner's hold slack is 0.168 ns
  (`signoff sim signoff/jormash.toml flow`, build/C/flow, routed layout with OpenRCX).
- Left as they are, and said in the flow's files: the timing uses the flow's single typical-RC
  extraction at both corners; the kit's slowest sky130_fd_sc_hd Liberty is 100 C at 1.60 V (no
  125 C view); the reset test runs on the RTL, not on the gate-level netlist.

### Trim search and its estimators
- **A white input swamped the low band.** The search's input is 2e9 times above the
  quantisation noise it looks for in 100 Hz-2 kHz; a time-domain fit of the input left its gain
  wrong by about 1% and some 2e5 times the noise behind. Fix: a least-squares fit of the input
  over the band's DFT bins of the windowed stream (jormash_meas.trimsearch); the periodic
  four-term Blackman-Harris window mixes only bins k-3..k+3, so DC and the tone at bin 511 need
  no fit.
- **One 2^18 pair scatters.** On the ideal model over 24 seeds, one pair read -1.8 to +3.0 dB
  at 0.3 LSB (standard deviation 0.8-1.2 dB) and +6.5 to +9.6 dB at +-1%; the reference's band
  power alone scatters 17%. "Less than 1 dB at 0.3 LSB" holds for the mean, so the test pools
  24 seeds' powers (+0.78 / +0.80 dB against 0.82 dB in theory); the +-1% test takes 4 seeds,
  each above 6 dB (tests/test_trim_search.py).
- **Under the tone at bin 511 the low band hardly sees delta** (R7): on the ideal model -9%
  reads +1.27 dB and +9% -0.03 dB. The locked model_low_band_noise row can hardly fail from
  delta; the white-stimulus pair (the project's row model_low_band_noise_white) and the
  gain-error row are what test the pick. Codes 0 and 31 read 24-27 dB above the picked code
  under the white stimulus (trim bench, tt, ss_cold, ff_hot).
- **The second transistor run at the pick fitted alone could be singular** (one segment of ten
  cycles). It runs 20 measured cycles and is fitted jointly with the first run's
  six segments, beta, gamma, eps2 and off2 shared. At tt, ss_cold and ff_hot it agrees with the
  superposed delta within 0.008% (+0.0122 / -0.0180 / -0.2574 % against +0.0115 / -0.0259 /
  -0.2581 %; trim bench, `signoff sim`, build/B, nominal).

### The model and its parameters
- **The comparator delay run failed under mismatch.** At a mismatch sample the block deck's
  +-1 mV decisions lie inside the comparator's own offset: at tt sample 1 it decided one input
  wrongly (correct = 0) and read 1563 ns, and both samples of the first mismatch run failed
  (trim bench, first make-trim samples). First fix: the delay run with the kit's mismatch off.
  That left the model's delay without the sample's own draw (design review, lesser faults), so
  jormash_meas.blocks.comparator_decision now finds the sample's offset first, in short runs
  of the same draw, and measures the delay about that offset (tt samples 1 and 2: offsets
  -20.6 and +7.4 mV, delays 1.49 and 1.56 ns; tests/test_blocks.py).
- **Verilator drew no noise.** With a package task that took the random state as an inout,
  the Verilator build's noise stream never left its seed while Icarus's did. Fix: the random
  functions are plain functions of values (model/jormash_rng.sv); Icarus and Verilator now give
  identical streams with noise on.
- **The model was never reset.** A start value of 0 is no event, so the reset branch never ran
  and the start states and the noise seed were not applied; the comparison with a transistor
  record disagreed at cycle 0. Fix: the test bench drives reset low and back high. Run free from
  the record's first state with that record's fitted parameters, the model now gives the same
  y1 and y2 as the transistors in 41 of 41 cycles (tt, model/compare_record.py, build/A/compare).
- **Icarus 13 limits met:** no unpacked array parameters; a case on a string floods the run with
  errors at run time (the stimulus name is decoded to an enum once); no inout function ports.
  Verilator reads a comment that begins with its own name as a pragma (BADVLTPRAGMA): reworded.
- **Same mismatch draw in the stage run and the dc deck:** both include the same header (seed
  and mismatch switch) and hold kit devices only in the one instance xdut of jormash_mod, with
  nothing random drawn before it. Six drawn MIM capacitances (stage one, stage two, two array
  units) read the same in both decks under the sample 1 and 2 headers, and differ from nominal
  and from sample to sample (tt; a script in build/A, not committed).
- The noise estimate uses the typical MIM capacitance at every corner for kT/C and integrates
  the OTA's .noise from 1 kHz to 10 GHz; the comparator delay is one number (no input-dependent
  metastability). Both are said where the figures are printed.

## Crossings on the final blocks

- **The comparator's first decision went unread at ff, 125 C** once its bench carried the
  macro's load (y1 and y1b each drive four n and four p switch gates, and q the logic's 10 fF):
  the supply ramp left q = 1 at ff_hot, ff_hot_lowv and ff_hot_caphigh (comparator bench,
  schematic). Cause: the latch's start state came from its sizing asymmetry, which lost to the
  load on q; the earlier bench put more gate load on qb and hid it. Fix: two MOS capacitors
  (W = 2, L = 2) hold qbi to vdda and qi to vssa during the ramp; q = 0 holds with up to 60 fF
  more on q. Decision time at ss_cold rose from 2.18 to 3.11 ns against the 20 ns budget. Kept
  as the row comparator_start_ff_hot at 1.62 and 1.98 V.
- **The stage bench read a 48 mV residual and g2 = 0.965 at ff_hot**, and 3.1 mV at reltol
  1e-4, which looked like a tolerance effect. Cause: the supply ramp left v2 near 1.18 V, outside
  the OTA's swing, and the fit began at cycle 4, inside the recovery. Fix: the fit begins at
  cycle 10 (3.12 mV); kept as the row stage_two_step_ff_hot.
- **The white low-band pair overstated the noise** (design review R20): delta*(u[m-1] - u[m-2])
  stayed in the band, about 1.3 dB at delta = 1 % on the ideal model. Fix: the input and its
  first difference are both fitted out (jormash_meas.trimsearch); the ideal model at +-0.5 %
  and +-1 % now reads the pure figure within 0.044 dB (tests/test_trim_search.py).
- **Tolerance pairs of the stage bench (R12)** at ss_cold and ff_hot, deck tolerances against
  reltol 1e-4 (stage bench, schematic with the extracted array): a1_est 0.49949 / 0.49948 and
  0.49951 / 0.49903, g2 1.0006 / 0.9987 and 0.9979 / 0.9983, residual 3.80 / 3.54 and
  3.12 / 2.64 mV. The fitted steps agree; the point states do not (v2 drifts 21-34 mV apart at
  ss_cold from a 2 mV start-up difference in v1, and at ff_hot one stage-two decision flips),
  which is the loop's sensitivity, not a step error. Figures that the rows judge are fitted steps
  or windowed means.

## The logic's clock and the full-scale swing

- **The decks clocked the combiner from phi2 inside the macro** (design review R17), a node
  with no pin, and the flow's constraints took phi2's edge. Fix: the logic captures on clk's
  falling edge, the macro's own pin, which needs no new analog port: y1 and y2 change 9.5-22.6
  ns after clk rises (ytiming bench, every corner at -40 and 125 C, transistors), so the falling
  edge sees them at least 172 ns from either change. The decks' combiner is clocked from the
  bench node at the clk pin, and the flow's input delays come from the bench's figures.
- **The timing bench read a false 5.6 ns hold figure**: y1 and y2 flipped in one 0.6 ns step at
  clk's edge and flipped back half a period later. Cause: a deck without XSPICE devices keeps
  ngspice's trtol of 7. Fix: `.option trtol=1` in that deck.
- **d_cosim found no combiner under a path with capitals.** ngspice lowercases the sim_args
  path, so the combiner's image was not found and it put out 0 with only a warning
  ("mismatched XSPICE/co-simulator input counts: 4/0"). Fix: the benches reach the image through
  a link on a lowercase path, and a stream of zero words fails the stream reader.
- **OTA gain at the full-scale +-0.8 V swing was 53.0 / 53.9 dB at ff / ss, 1.62 V, 125 C**
  (design review R18; ota1 bench with the levels moved, schematic). Cause: top sources and sinks
  at Vdsat 0.17 V left about 0.11 V in the 0.4 V at each rail; the PMOS cascode ran into triode
  (Vsd 0.133 V against Vdsat 0.134 V) and the NMOS cascode kept 24-40 mV, so their gm*ro fell to
  4-12. Attempt 1: top sources W 48 -> 96, sinks, tail and bias NMOS unit W 9 -> 13.5, PMOS
  cascodes W 96 -> 192, input pair W 30 L 1 -> W 45 L 1.5, vcasp diode W 2.5 -> 5, vcasn diode
  W 1.5 -> 1.7: 60.19 / 60.42 dB. Attempt 2: NMOS cascodes W 24 -> 48 (bias copy 12 -> 24),
  vcasn diode W 1.7 -> 2.1: 60.90 / 61.39 dB, every other OTA row still met (offset sigma 0.70
  mV over 30 draws, settling 74.8 ns at ss_cold). Resizing the vcasp diode alone was tried in
  sweeps of the ota1 loop and dropped: it cut the top sources' margin to 36 mV at ss_cold.

## The trimmed macro in one bench, and CI time

- **The dc row could not see stage two** (design review R16). Fix: bench `macro` runs, for each
  corner and sample, the stage record, the model's pick, and then the whole circuit at the
  picked code under the DC input; stage two's gain is fitted from that run's integrator states
  at the decision instants, so gain_error_trimmed judges stage two on the whole circuit at every
  corner. The fit's condition number is 3.8-5.3 (nominal, three corners), and it refuses a record
  in which any of alpha, beta, gamma or a1y is not positive.
- **A sign-swapped y1 branch in stage two left delta unchanged** (synthetic record: -0.00002 %),
  since delta uses alpha and gamma only. Fix: the positivity check above (tests/test_macro.py).
- **Every combined word read 0 and the bench printed mean_error_fs = -0.300** when d_cosim found no
  combiner (the lowercased path above). Fix: the decks reach the project through a lowercase
  link in their run folder, and the stream reader refuses an even combined word.
- **Four tone records of 512 cycles scattered to -3.3 dB** (5-95 % on the model's own streams at
  tt with thermal noise, 100 sets, against a 2^15-sample figure). Five records read -2.65 / +2.4
  dB and six -2.66 / +1.5 dB; five are used, which halves the longest chain of the former four
  records of 1024 (583 cycles against 1095) and keeps R11's +-3 dB.
- **A stage record at reltol 1e-3 moved delta by 0.06 % at ff_hot**, more than a tenth of the
  0.22 % margin there; reltol 1e-4 is kept. Six measured cycles a code in place of ten moved
  gain_error_before by at most 0.001 % and delta at code 31 by at most 0.009 % (nominal, three
  corners), and cut the stage record from about 200 to 115 core-seconds.
- **Eight settling cycles in place of 32** before the window moved mean_error_fs by 0.000122 /
  0.000244 / 0.000122 FS and the fitted gain by 0.0003 / 0.0001 / 0.0005 % at tt / ss_cold /
  ff_hot (one 32-cycle run a corner read at both window positions), under a tenth of the rows'
  margins.
- **Three settling cycles in place of eight before the macro's window, three in place of six
  before the stage record, eight in place of 64 discarded by each tone record**, once the bias
  start-up branch woke the bias at the ramp's end. One whole-circuit run a corner (code 16,
  u = 0.3, schematic, window read from cycles 0-8 after the ramp): windows 3 and 8 cycles after
  the ramp read the fitted gain 0.0003 / 0.0005 / 0.0001 % apart at tt / ss_cold / ff_hot and the
  same mean (the window's resolution is 0.000122 FS). Stage record,
  schematic: 3 against 6 settling cycles moved delta at code 16 by 0.0001 % and at code 31 by
  0.0055 % at ff_hot and by 0.0022 % and 0.0077 % at ss, 1.62 V, -40 C, low capacitors; 2 against 6 moved them by 0.0024 % and 0.0077 % at ss_cold, inside the
  0.009 % that the record's own length change moved them. The output common mode still keeps
  2/3 of its error a cycle (76 mV at the ramp's end at ss_cold, 115 mV at ss_cold_caplow), which
  moved no differential figure here.
- **The stage bench read 37.3 mV of residual at ss, 1.62 V, -40 C, low capacitors, and 40.5 mV
  at tt**, on the final OTA with the fit from cycle 10. Cause: the bias starts late. Its one
  10 uA branch pulls vbp against the larger top-source gates, vcasn sits near 0.25 V until cycle
  5-6, and both integrators rail until cycles 12-13. Fix: the stage bench fits from cycle 16
  (3.21 and 1.00 mV), kept as the row stage_two_step_ss_cold. Mended since: see the next entry.
- **The bias woke 4-5 cycles after a 1 us supply ramp at ss, 1.62 V, -40 C, low capacitors**
  (vbp within 10 mV at 8.0 T, the ramp ending at 2.6 T; v1 and v2 railed in cycles 7-13; stage
  bench, schematic). Cause: the supply ramp drags vbp up with the top sources' gates (about
  7,700 um2 tied to vdda through their channels), and the one 10 uA branch then pulls it back
  down by 1.2 V; vcasn and vbn wait on vbp's copies. Fix: a start-up branch in the bias block, a
  pull-down on vbp held on by a latch until a 1/5 copy of the top-source unit carries half its
  final current, then latched off with every start-up device at zero Vgs or Vds. All four bias
  lines now sit within 10 mV of their final value at the ramp's end (6-cycle ramp: tt, ss_cold,
  ff_hot and the crossings ss_cold_caplow, ss_hot_lowv, ff_hot_lowv, ff_cold_highv) and the
  integrators no longer rail (largest |v1|, |v2| under 0.5 V from cycle 8); bias bench: wake-up
  -0.01 / +0.03 cycles after the ramp at ss_cold / ff_hot, the branch's current after it 0 and
  -3e-5 uA; stage bench res2 2.26 mV at ss_cold, 4.50 mV at ss_cold_caplow, 5.20 mV at ff_hot;
  startup bench 1.17 mV at ss_cold (schematic). Without its two gate capacitors the latch
  started in its off state and the wake-up was as late as before: the detector's drain junction
  lifts sud with the supply.
- **stage2_settling read 1000 ns at ff_hot** (step -0.01 V) on the final OTA. Cause: in cycles
  4-9, after the bias woke, CMP1 read the held +10 mV as negative, so stage two's state crept the
  wrong way; v1 itself held 10.00-10.03 mV, and why the comparator misread it was not found. Fix:
  the bench holds v1 at +40 mV before the step (64.8 ns; 49.7-89.1 ns at every corner and
  crossing).
- **The startup row was withheld at ss_cold**: the sign-off read 1.17 mV as a figure that lacks
  its unit's prefix. Fix: the bench declares the figure as printed.

## Flicker noise and the held trim code

- **A least-squares fit of white + kf/f missed the low band by 12% at 100 Hz.** Fitted from
  100 Hz to 100 kHz, the stage-one .noise spectrum gave kf1 = 1.04e-11 V^2 and a 21.9 nV/rtHz floor,
  against 16.7 nV/rtHz read at 1 MHz and 287 nV/rtHz at 100 Hz (model bench's .noise deck, tt,
  schematic). Cause: the spectrum falls as about f^-0.86 from 100 Hz to 1 kHz, not f^-1. Fix:
  the floor is read at 1 MHz and kf1 holds the excess over it from 100 Hz to 2 kHz
  (kf1 = 1.02e-11 V^2, 5.5 uV rms in that band, same run), so the band that the trim serves is
  right and the 0.1-10 Hz figure is an extrapolation, labelled so.
- **The noise deck's sweep now starts at 100 Hz.** Its 1 GH anchors resonate with Cf1 near
  5 Hz, so no figure is read below 100 Hz; the white integral still starts at 1 kHz.
- **A held temperature set by `.option temp` did not take.** Stage records at code 16 with
  `.option temp=-40` after the header read the same coefficients to every digit as at 27 C
  (-0.0421% delta, tt, schematic). Cause: the header's `.temp 27` card holds over the option.
  Fix: a second `.temp` card after the header; the same records then read -0.0464% at -40 C and
  -0.0431% at 125 C.
- **The stage record's delta does not rest on the time step.** The macro's stage record at tt
  (codes 0 and the five bit codes, six cycles each, schematic, extracted array) with its maximum
  step cut fourfold, from the 7.8 ns tran step to 1.95 ns, read delta = -0.0422% at code 16
  against -0.0418%, -9.2828 against -9.2834% at code 0 and 8.6497 against 8.6546% at code 31
  (162 against 145 core-seconds). The cut was run once outside CI.

## The OTA benches on an extraction

- **The common-mode loop's margin read 5.7-7 deg high** (design review R26; ota1 loop network,
  copy phi1, schematic). It was the return ratio of the sinks' op gm, read by device name, which
  an extraction renumbers. Fix: two common-mode current injections, into both outputs and into
  cmc, and node voltages only; the sinks' path is the non-reciprocal part of the 2x2 admittance.
  In phi1 at tt the old read 91.0 deg at 26.1 MHz, the new 84.3 deg at 23.8 MHz, and a Tian
  break cut into the sinks' gate wire of a copy of the cell 84.95 deg at 24.0 MHz; at ss_cold
  91.4, 84.3 and 84.9 deg. Rows at tt (old / new): ota1 88.3 / 80.5 deg, ota2 76.8 / 70.3 deg; at ss_cold ota1
  88.9 / 81.1, ota2 79.0 / 71.8 deg.
  With every one of the OTA's 50 instances renamed, as an extraction renumbers them, the ota1
  bench at tt read the same figures (cm_pm_deg 80.50, gain_fs_db 67.83 dB). The bench reaches
  the cell's inner net cmc by name, so the drawn OTA must label cmc in its top cell.
- **The saturation margins read devices by name**, so they left the macro's configuration for
  signoff/margins.toml (kind models, schematic only: kind analog holds each row to an
  extraction and fails it on a cell with no layout). Same figures: 82.7 / 75.6 / 81.2 mV.
- **Full-scale gain at +-0.815 V** (0.8 V and three sigma of the comparator's 5 mV offset, R22):
  60.14 dB at ff, 1.62 V, 125 C and 60.68 dB at ss, 1.62 V, 125 C, both OTAs (schematic), met
  with 0.14 dB to spare; at +-0.8 V it read 60.90 dB.

## The drawn clock generator

- **Metal-3 minimum area failed in DRC** (Magic 21, KLayout 7 places) on the tracks of nets that
  have one line only (the phase outputs and a few single-load nets): a track as long as its one
  via2 landing is 0.11 um2, under the 0.24 um2 minimum. Fix: every track is at least 0.8 um long.
  On the extraction the locked clkgen_gap_after_delay figure reads 3.23 ns at its worst (ff_hot,
  -40 C), against 2.81 ns on the schematic.

## Comparator offset and resolved decisions

- **The comparator's offset was sigma 12.6 mV** (offset deck, tt, ten mismatch samples, seeds
  1-10, schematic; draws from -27.1 to +10.4 mV), and stage one's swing carried it past +-0.8 V
  at three sigma. Cause: the lvt input pair of 1 x 0.15 um with no preamplifier, and latch pairs
  of the same size. An input pair of 6 x 0.3 um (12x the area) alone read 4.64 mV: the -27.1 mV
  draw fell only to -10.9 mV, the cross-coupled pairs carrying the rest. Fix: input pair 6 x 0.3
  um and both cross-coupled pairs 2 x 0.3 um, 3.67 mV at tt over the same ten samples (-8.0 to
  +3.6 mV), 3.17 and 4.66 mV over five at ss_cold and ff_hot (largest draw 7.3 mV). Thirty
  samples at tt (seeds 1-30) read 6.1 mV, -12.8 to +12.4 mV: ten samples had read low. Second
  fix: input pair 12 x 0.3 um, cross-coupled pairs 4 x 0.3 um, 4.25 mV over the thirty (-8.8 to
  +8.8 mV); decision at 1 mV 2.74 ns at ss, 1.62 V, -40 C, kickback 1.2-4.3 mV differential and
  16-22 mV common mode (block bench, ss_cold and ff_hot, both supply ends). At 1 mV the
  decision at ss, 1.62 V, -40 C fell from 3.11 to 2.63 ns (the wider pair's gm); the kickback at the
  2 kohm, 0.5 pF source rose from 0.25-0.40 to 0.63-2.0 mV differential and from 0.8-1.3 to
  8.6-12 mV common mode (comparator block bench, ss_cold and ff_hot, both supply ends), which
  OTA1 settles within phi1.
- **The settle bench's comparator read a held +10 mV as negative at ff_hot** (above; the bench
  then held +40 mV). Cause: the time step, not the comparator. At the 0.25 ns maximum step the
  StrongARM's regeneration, tens of picoseconds, fell inside two steps and the trapezoidal rule
  rang on v1 and the tail. Fix: breakpoints every 50 ps from 3.5 to 14 ns after clk's rising
  edges in cycles 1-10, where phi1 starts each decision (a step of 26 ps or less there); the
  bench holds +10 mV again and reads 65.3 ns at ff_hot (step +0.629 V) and 75.1 ns at ss_cold
  (+0.658 V), for 1.85 core-minutes a run at ss_cold against 1.36 before. Breakpoints every
  20 ps read the same at ff_hot and doubled the run: ngspice takes about four steps a
  breakpoint, whatever the spacing. Breakpoints every 5 ps (steps under 3 ps, 6.1 core-minutes)
  read the same to the last digit at ff_hot: 65.2788 ns, +0.628729 V, v2 before the step
  -0.533719 V. On the former comparator the same deck at +10 mV read 1000 ns (step -0.010 V)
  without the breakpoints and 64.8 ns (+0.626 V) with them at 20 ps.
- **No bench resolved a decision before the offset deck.** It makes each decision on a 5 ps
  step from 0.1 ns before to 5 ns after clk's edge and finds the trip point after a +1 and after
  a -1 decision by twelve bisection steps over +-60 mV (0.03 mV): the hysteresis reads 0 to
  0.03 mV, one step of the bisection, at every corner and draw; about one core-minute a sample.

## The drawn comparator

- **Mirrored contacts failed KLayout and Magic DRC** (licon, mcon and via widths, over a hundred places):
  the om half is the on half reflected about the tail's axis, and the tail's half-width, 1.8625
  um, put every reflected centre between grid points, so each side of a 0.17 um cut snapped its
  own way. Fix: the axis offsets and the cell's ends are multiples of 10 nm.
- **The extracted comparator read -1 mV as +1 at every corner** (decision bench, all three
  corners 999). Cause: the tail's clk gate line ran beside the inp gate line alone, 0.7 um away,
  and its t line beside inn: clk coupled 0.53 fF into inp and 0.04 fF into inn, which through
  the 2 kohm, 0.5 pF source is about 1.8 mV at the decision. Fix: the tail sits centred on the
  axis with its gate contacted at both ends and its drain lifted at two mirrored points, and the
  inp and inn tracks are the lowest two, so their gate lines are short and of one length: clk
  into inp / inn 0.22 / 0.26 fF, and the four +-1 mV decisions keep their sign.

## Layout keys in the whole circuit

- **With the drawn switch and clock generator both extracted, a whole-circuit record ran four
  to five times slower.** Stage records at code 16, tt, nominal mismatch: 61 cycles took 675
  core-seconds with both keys, against 166 with neither and 169 with the clock generator's
  alone; at 31 cycles neither, tgate alone and clkgen alone took 75.5, 71.1 and 72.7
  core-seconds, and both together were stopped unfinished after about 300. At 16 cycles the
  ngspice runs took 31 s with neither, 114 s with both, 52 s with both but the switch's
  extracted coupling capacitors to en and enb left out, and more than 120 s with only its
  3.5 aF en-enb capacitor left out. Cause: the KLU solver's pivot order. ngspice picks KLU's
  pivots at the first step of the transient, where every node is still at 0 V under the supply
  ramp, and refactors every later Newton iteration on that order; a new order comes only with
  a pivot of exactly zero. With the switch's capacitors between its gate and its signal pins
  and the clock generator's couplings to its phase lines both in the matrix, the order that
  the default relative threshold (pivrel 1e-3) accepts there no longer solves the matrix
  accurately once the supply is up: Newton stops converging near 1-2 ns, the step is cut by
  eight and grows back, in the quiet parts of the cycle as well as at the edges. Stage record at code 16, tt, nominal, 21 cycles (extracted
  switch, clock generator, bias block, comparator and array): 850,826 iterations, 21.6 an
  attempted step, 957 core-seconds, against 51,762, 3.7 a step and 53 with the switch's
  schematic. Not the capacitors' size (all of the switch's at a tenth: 111,505 iterations
  against 114,868 over the first 7 cycles), nor the trapezoidal rule (Gear 140,100), nor a
  tolerance (reltol 1e-3 89,677; abstol 1e-10 93,661). The switches on phi1d and phi2d carry it
  (90,212; those on phi1, phi2 or the DAC bits 12,824 and 12,751), and so do the clock
  generator's couplings to its phase lines (12,767 with those alone left out). The sparse
  solver runs the same 7 cycles in 12,576 iterations, and so does KLU with pivrel 0.01, 0.1 or
  1. Fix: `.option pivrel=0.1` with the switch's key (the configuration's solver options
  "klu pivrel=0.1"), no cost in factor time. 21-cycle records, extracted switch with pivrel
  0.1 against its schematic with the default (core-seconds move by up to a sixth with the
  machine's load, iterations do not):

  | corner  | core-seconds | iterations      | delta %           | a1u                 |
  |---------|--------------|-----------------|-------------------|---------------------|
  | tt      | 65 / 53-58   | 50,384 / 51,762 | -0.0728 / -0.0905 | 0.498588 / 0.498531 |
  | ss_cold | 76 / 64      | 51,471 / 51,493 | 1.8462 / 1.8425   | 0.498794 / 0.498716 |
  | ff_hot  | 53 / 91      | 50,221 / 57,855 | -1.8502 / -1.8618 | 0.498848 / 0.498791 |

  A 61-cycle record at tt, run side by side: 192 core-seconds against 190 (157,919 iterations
  against 162,664), delta -0.0761 % against -0.0929 %, a1u 0.498610 against 0.498546. The rest
  of the extra time in the shorter records is the switch's 540 capacitors in the matrix load. The same
  threshold helps without the key: at ff_hot the schematic switch's record took 50,477
  iterations instead of 57,855 and stage one's fit residual fell from 0.0102 to 0.0050 mV
  (delta -1.8608 %); at tt delta moved from -0.0905 to -0.0914 %. The key and the option wait
  for a whole-circuit timing (tgate_key).
- **The bias block's and the comparator's keys cost nothing measurable.** 61-cycle stage
  records at tt, nominal, with the new bias and comparator: clkgen's key alone 173.5
  core-seconds, with the bias block's 168.3, with the bias block's and the comparator's 168.4.
  The extracted comparator kept its start state and every decision in its block bench at
  ff_hot and ss_cold, both supply ends (decision at 1 mV 2.52 and 4.55 ns at 1.62 V).
- **The clock lines' estimated loads stay** in jormash_mod: they stand for the 300 um from the
  clock generator to both stages, which the drawn cell does not hold.
- **The OTA's key made a whole-circuit cycle 27 % dearer.** 61-cycle stage records at code 16,
  tt, nominal, with the keys of the trim array, clkgen, bias and comparator, run side by side:
  241.4 core-seconds with the OTA's key against 190.1 without. Cause: the drawn OTA is 100
  transistor instances (two fingers a unit, dummies at the row ends) against the schematic's
  44, each a device evaluation at every iteration. Fix: the command benches (macro, tone,
  model) merge parallel fingers, the same four nets, model and instance parameters, into one
  instance with ngspice's m = n and the kit's mult = n (`jormash_meas.netlist`, before each
  run): the same currents and charges, the diffusion areas and perimeters summed, and one
  mismatch draw of the fingers' whole area, which the kit scales by 1/sqrt(w*l*mult) as n
  draws average. The same records then took 135.6 core-seconds with the OTA's key and 131.8
  without, and read the same figures: a1u 0.498335 both, delta at code 16 -0.1487 against
  -0.1486 % with the key, -0.0926 against -0.0929 % without. The extraction moves delta at
  code 16 from -0.093 to -0.149 % (nominal); the trim takes it up. The deck benches (ota1,
  ota2, settle, stage_blk, startup, ytiming) simulate the extraction as drawn.
- **On the extraction the full-scale gain at ff, 1.62 V reads 60.14 dB** against 60.63 on the
  schematic (ota1 and ota2 benches, ff_hot at 1.62 V, nominal). The cause was not isolated:
  capacitance does not act on a DC gain, and the drawn fingers (22.5 and 24 um wide against
  the schematic's 45 and 96 um units) fall in other width ranges of the kit's binned model. The
  row holds by 0.14 dB; ss_cold at 125 C reads 60.67 dB, the other corners 64.9 dB or more.

## Bias block layout

- **Stacking the 96 um PMOS units as four fingers broke two rules.** Each finger's own psdm
  stood 0.15 um from the next (psdm.1: 0.38), and the lowest fingers sat 19 um from the ntap
  rail above them (Magic's LU.3: under 15 um). Fix: one psdm over each stack, and a second ntap
  strip along the n-well's lower edge, tied to vdda through the well.

## OTA layout

- **First DRC: nsdm.1 and psdm.1 (24 and 38 markers) and via3.5 (6 in KLayout, 24 in Magic).**
  Cause: each stacked finger's own implant stood 0.15 um from the next, as in the bias block
  before its fix; and a via3 landing on a 0.34 um track kept only 0.07 um of metal 3 beside it.
  Fix: one implant over each stack, and a 0.38 um metal-3 square at each via3 landing.
- **The first track order coupled the two sides unequally** (extracted, per net): fp to vbn
  19.7 fF against 4.7 for fn, and cmc to csbn 12.6 fF against none to csbp, so in phi1 cmc
  sensed outn through 2 % more capacitance than outp. Cause: partners on adjacent tracks, each
  with a different outer neighbour. Fix: each side's nets nested about tail (outn, fn, inp,
  tail, inn, fp, outp), cmc between vcasn and vbn: every pair then reads within 1.5 %, and cmc
  sees 4.4 fF to each output.
- **With the nested tracks the gain bench's swing ops failed at tt** (gmin and source stepping
  failed, one level's gain read -58.7 dB), in the OTA's configuration without the macro's
  solver option. Cause: the configuration ran ngspice's default sparse solver. Fix: KLU, as
  the macro's configuration sets it; every op then converges (two gmin-stepping warnings
  remain at tt).
- **The extracted OTA1's offset sigma read 0.816 mV against 0.607 on the schematic** (bench
  ota1 at tt, 30 draws each, the extraction in a copy of the macro's configuration with the
  OTA's key). The phi1 copy read 0.557 against 0.641 in the same runs, and the nominal offset
  is below 1e-8 mV, so the drawing adds no offset of its own; the two copies differ by more
  than the drawing does, the scatter of 30 draws. Left as drawn; the row holds (1 mV).

## CI time

- **CI took 65 minutes on a clean clone, over the 55-minute budget** (met since: see below;
  `.ci/run`, commit 9bc7b80, make test 3882 s, 458 core-minutes against 381 in the run before). Bench macro took 290
  core-minutes against 236, the tone 125 against 121 for fewer cycles (2635 against 2915), the
  comparator offset bench 13. Cause: the held-temperature records (about 5.7 core-minutes a tt
  run at reltol 1e-4), the offset bench, and whole-circuit cycles about 28 % dearer than in the
  run before (tone 2.86 against 2.22 core-seconds a cycle) while twelve simulations shared eight
  cores; the 61-cycle records timed for the layout keys showed no cost from the keys themselves.
  Not fixed in this revision (pending: ci_time_55); a shorter held record and a schedule that
  keeps the macro runs off the tone's cores are the next things to try.
- **Where a whole-circuit cycle goes** (the macro's circuit deck cut to 34 cycles, tt, mismatch
  sample 1 of the CI run above, alone on one core): 2.2 core-seconds a cycle, 406 accepted and
  163 rejected time points a cycle at 3.6 iterations each, 72 % of the time in loading the
  devices. The points crowd into the first 20 ns of each half period, in clusters about 1 ns
  wide at the clock edge and at the clock generator's later edges (8-9, 11-12 and 16-19 ns),
  about 25 points each. Taking the combiner's output bridges out changed nothing (19289 against
  19318 points). The cycle's cost is the circuit's at the tolerances shown to converge
  (trtol 1, reltol 1e-3), so the work is cut in counts, not in steps.
- **A clean clone of e6fae22 failed two sign-off items** (`.ci/run`, make test exit 2; every
  other row of the macro's configuration met, every leaf's configuration SIGNOFF PASS). (1) Bench
  model stopped with "the record does not excite every coefficient": its mid-code record had been
  cut from 20 to 10 cycles with the held records, and over those 10 cycles at 27 C the
  comparators' decisions left one of stage two's regressors constant or equal to another, so the
  fit's rank check refused it; model_sndr_mid then had no value, and the stage-two wiring fault
  aimed at it could catch nothing. Fix: the mid-code record back at 20 cycles (71.64 dB at tt,
  nominal, 2.6 minutes of one core). The held records fit the same coefficients from 10 cycles
  at the same code and seed, at -40 and 125 C; they excited every coefficient in the 5 tt
  samples of CI and the 20 of `make trim`, but a 10-cycle record can meet the same refusal (a
  held row with no value, which fails the run, never a silent pass). (2) The planted OTA fault (the NMOS
  cascodes' gates on vbn) no longer failed ota1_gain: it patched the schematic, but since the
  OTA's layout key the ota1 bench simulates the extraction of the drawing, which the patch never
  reached. Fix: the fault slips the drawing as well (the cascodes' gate lines on the vbn track,
  the vcasn track a stub with its port label) and its build redraws the cells; on such a copy
  the OTA's LVS matched and ota1 at tt withheld its gain (common mode 59.2 mV off vcm,
  gain 52.8 dB).
- **`make trim` exits 1 on the final circuit** (`make trim TRIM_JOBS=10`, commit ff92a00, 826
  core-minutes, 107 minutes on 8 cores): all 60 runs printed their figures and none missed
  (`runs/trim.md`), but signoff sim at ss_cold and ff_hot reads every row of bench macro at the
  corner it is given, the held rows too, which name tt alone and which the bench prints at tt
  alone; it reports them not measured and exits 1, and `tools/make_trim.py` takes a non-zero exit
  as a failure. Not fixed: the held rows, or the trim command, need a way to be judged at their
  own corner alone (pending: make_trim).
- **CI time, first attempt** (not yet measured on a clean clone when written): the drawn
  cells' configurations and the measurement code's tests run beside the macro's configuration
  (about 3.3 minutes of one core that ran first); bench comparator_offset is gone from the
  configuration, since bench macro runs the same deck once a run for the model's comparator
  delay and its rows read the macro's figures (10 runs, 13 core-minutes, saved). The model's
  delay now comes from 5 ps steps in place of the 0.05 ns bisection and centred deck: 2.761
  against 2.758 ns, offset -4.39 against -4.35 mV (tt, sample 1, 58 core-seconds alone);
  the held records take 10 cycles at the picked code in place of 20 (tt, sample 1, -40 C:
  gain error -0.0643 % against -0.0728 % at 20 cycles and -0.0696 % at 14; a 10-cycle record
  took 69 against 95 core-seconds), and bench model's mid-code record likewise (undone: see
  the entry above).
- **CI within 55 minutes** (`.ci/run` on a clean clone of 238b59f: 47 minutes, make test
  2818 s, every configuration SIGNOFF PASS). The benches took 351 core-minutes against 458 in
  the run of 9bc7b80: bench macro 222 against 290 (15 runs, 4980 cycles against 5080), the tone
  91 against 125 (2635 cycles both, 2.07 against 2.86 core-seconds a cycle, 19 minutes of wall
  time), the macro configuration's other benches 33, the drawn cells' and the margins'
  configurations 5. Of a tt macro run's 16.0 core-minutes, the stage record takes 2.5, the
  blocks 1.2, the search 0.3, the held records 2.0 and the whole circuit's DC run 9.9 (tt,
  sample 1, printed by the bench). The saving is the first attempt's (comparator deck once a
  run, held records of 10 cycles, the leaves' configurations beside the macro's) and the merged
  fingers of the command benches (the extracted OTA's 100 instances simulated as 28).
