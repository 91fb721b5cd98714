# Crossings

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow, before the corners count as closed. `crossings.toml` here is the
sign-off configuration with four more corners:

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 125 C | low, low |
| ss_cold_caplow | ss | 1.62 V | -40 C | low, low |
| ff_hot_caphigh | ff | 1.98 V | 125 C | high, high |
| ff_cold_highv | ff | 1.98 V | -40 C | low, low |

The figures below are schematic figures from `signoff sim` runs of this session, one bench and
one corner a run, in the form

    signoff sim crossings/crossings.toml ota1 --corner ff_hot_lowv -j 1 --out <scratch folder>

for ota1, ota2, settle, startup, comparator_blk, clkgen_blk, tgate_blk, bias_blk, stage_blk and
trim (trim with `--samples 0`: no mismatch draw, the nominal circuit only). The circuits and
benches are those of commit dd64dbe; commit 9549a48 changed only comment lines in them. The trim
bench changed twice while these runs went on, in the length of its records only (see "Trim"
below). Limits are the locked rows, the project's own rows in `signoff/jormash.toml`, and the
block budgets of the architecture's "Blocks" table; a dash means that no limit applies. `make
crossings` runs the same set.

## ota1 (stage-one OTA loop, AC)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| gain_db (dB) | >= 60 | 56.8 | 65.6 | 64.9 | 66.7 |
| pm_deg (deg) | >= 60 | 87.8 | 91.4 | 90.4 | 91.0 |
| pm_phi1_deg (deg) | >= 60 | 90.9 | 93.3 | 91.9 | 92.1 |
| pm_phi2_deg (deg) | - | 87.8 | 91.4 | 90.4 | 91.0 |
| cm_pm_deg (deg) | >= 45 | 99.7 | 105.2 | 100.8 | 102.5 |
| cm_pm_phi1_deg (deg) | >= 45 | 100.5 | 105.2 | 102.3 | 104.4 |
| loop_ugf_phi2_mhz (MHz) | - | 45.8 | 61.3 | 37.5 | 65.0 |
| tau_phi2_ns (ns) | - | 3.48 | 2.60 | 4.25 | 2.45 |
| out_cm_err_mv (mV) | - | -1.54 | 0.33 | -1.42 | -1.67 |

pm_deg and cm_pm_deg are the smaller of the two phases' margins.

## ota2 (stage-two OTA loop, AC)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| gain_db (dB) | >= 60 | 56.8 | 65.6 | 64.9 | 66.7 |
| pm_deg (deg) | >= 60 | 81.4 | 73.6 | 83.8 | 81.3 |
| pm_phi1_deg (deg) | >= 60 | 81.4 | 73.6 | 83.8 | 81.3 |
| pm_phi2_deg (deg) | - | 93.1 | 96.3 | 94.7 | 96.5 |
| cm_pm_deg (deg) | >= 45 | 89.6 | 93.6 | 87.7 | 88.1 |
| cm_pm_phi1_deg (deg) | >= 45 | 89.6 | 93.6 | 87.7 | 88.1 |
| loop_ugf_phi2_mhz (MHz) | - | 25.0 | 33.3 | 20.0 | 35.3 |
| tau_phi2_ns (ns) | - | 6.37 | 4.78 | 7.94 | 4.51 |
| out_cm_err_mv (mV) | - | -1.54 | 0.33 | -1.42 | -1.67 |

ota1, ota2 and settle share the OTA's operating point, so gain_db is the same in all three.

## settle (stage-two integrator, largest step to 0.1%)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| settle_ns (ns) | <= 150 | 55.3 | 51.9 | 66.8 | 40.3 |
| step_v (V) | - | 0.629 | 0.631 | 0.649 | 0.631 |
| gain_db (dB) | - | 56.8 | 65.6 | 64.9 | 66.7 |
| pm_deg (deg) | - | 81.4 | 73.6 | 83.8 | 81.3 |
| tau_phi2_ns (ns) | - | 6.37 | 4.78 | 7.94 | 4.51 |

## startup (output common mode 25 cycles after the supply ramp)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| cm_error_mv (mV) | <= 50 | 57.5 | 16.3 | 1.8 | 1.9 |
| stage one at ta (mV) | - | 8.7 | 16.3 | 0.3 | 0.6 |
| stage one at tb (mV) | - | 57.5 | 6.4 | 1.3 | 1.8 |
| stage two at ta (mV) | - | 2.2 | 2.1 | 1.8 | 1.6 |
| stage two at tb (mV) | - | 29.0 | 1.1 | 1.6 | 1.9 |

ta and tb are the bench's two sample instants (see the misses below for where they fall).

## comparator_blk

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| decide_ns (ns) | < 20 | 0.76 | 2.09 | 0.66 | 0.58 |
| decide_all_ns (ns) | - | 0.76 | 2.09 | 0.66 | 0.58 |
| correct (all 8 decisions) | 1 | 1 | 1 | 1 | 1 |
| power_uw (uW) | < 20 | 1.48 | 0.43 | 3.05 | 0.73 |
| kick_diff_mv (mV) | - | 0.28 | 0.25 | 0.37 | 0.30 |
| kick_cm_mv (mV) | - | 1.33 | 0.79 | 1.30 | 1.27 |

## clkgen_blk

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| gap12_ns (ns) | 4 to 12 | 8.64 | 7.60 | 6.88 | 4.44 |
| gap21_ns (ns) | 4 to 12 | 8.64 | 7.60 | 6.88 | 4.44 |
| phi1_ns (ns) | >= 170 | 186.6 | 187.8 | 188.4 | 190.9 |
| phi2_ns (ns) | >= 170 | 186.7 | 187.7 | 188.5 | 190.8 |
| d1_ns (ns) | 2 to 4 | 3.01 | 3.00 | 2.32 | 1.63 |
| d2_ns (ns) | 2 to 4 | 3.01 | 3.00 | 2.32 | 1.63 |
| gapd12_ns (ns) | - | 5.63 | 4.60 | 4.55 | 2.81 |
| gapd21_ns (ns) | - | 5.63 | 4.60 | 4.55 | 2.81 |
| skew_ns (ns) | - | 0.063 | 0.154 | 0.047 | 0.058 |
| power_uw (uW) | < 50 | 23.9 | 15.9 | 42.0 | 26.3 |

## tgate_blk

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| tgate_ron_kohm at 0.8 V (kohm) | <= 2 | 0.45 | 1.43 | 0.21 | 0.12 |
| tgate_ron_worst_kohm, 0.4-1.2 V (kohm) | - | 1.06 | 3.05 | 0.47 | 0.39 |
| tgate_trim_ron_kohm at 0.8 V (kohm) | <= 1 | 0.23 | 0.71 | 0.10 | 0.06 |
| tgate_trim_ron_worst_kohm, 0.4-1.2 V (kohm) | - | 0.53 | 1.53 | 0.23 | 0.20 |
| tgate_leak_na (nA) | - | 0.060 | 0.001 | 0.063 | 0.001 |
| tgate_trim_leak_na (nA) | - | 0.120 | 0.002 | 0.127 | 0.002 |

The budget is set at 0.8 V. The worst over the 0.4-1.2 V sweep lies at 0.89 V at ss_cold_caplow,
not at 0.8 V (1.09 V at ff_hot_lowv, 1.2 V at the two 1.98 V corners).

## bias_blk

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| bias_ua, ibias included (uA) | <= 60 | 51.2 | 49.9 | 52.0 | 51.4 |
| ota1_ua (uA) | <= 100 | 83.5 | 80.2 | 84.9 | 83.1 |
| vcasp_v (V) | - | 0.600 | 0.362 | 0.952 | 0.868 |
| top_vsd_v (V) | - | 0.462 | 0.336 | 0.474 | 0.356 |
| sink_vds_v (V) | - | 0.264 | 0.199 | 0.267 | 0.187 |
| tail_vds_v (V) | - | 0.284 | 0.169 | 0.287 | 0.210 |
| out_cm_err_mv (mV) | - | -1.55 | 0.31 | -1.42 | -1.68 |

## stage_blk (both stages, DC input 0.3, 16 cycles)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| a1_est | 0.5 by design | 0.4981 | 0.4996 | 0.4996 | 0.4996 |
| u_est | 0.3 | 0.2994 | 0.2998 | 0.2999 | 0.3001 |
| res2_mv (mV) | a few mV | 4.94 | 2.34 | 1.70 | 2.01 |
| g2_est | about 1 | 0.989 | 0.995 | 1.003 | 0.996 |
| cm1_mv (mV) | - | -1.79 | 0.48 | -1.48 | -1.92 |
| cm2_mv (mV) | - | -2.00 | 0.57 | -1.43 | -1.90 |

## Trim (inter-stage gain error, nominal circuit)

| figure | limit | ff_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|
| gain_error_after_pct (%) | -1 to +1 | -0.042 | -0.021 | 0.086 | -0.047 |
| gain_error_before_pct (%) | - | -1.429 | -0.862 | 0.662 | -0.902 |
| pick_code | - | 19 | 18 | 15 | 18 |
| delta_c00_pct (%) | < 0 | -8.18 | -7.71 | -8.56 | -7.74 |
| delta_c31_pct (%) | > 0 | 4.84 | 5.56 | 9.34 | 5.52 |
| lsb_pct (%) | - | 0.4201 | 0.4281 | 0.5772 | 0.4276 |
| a1y | - | 0.49746 | 0.49942 | 0.49910 | 0.49914 |
| gamma | - | 0.39532 | 0.39705 | 0.40180 | 0.39708 |
| eps1 | - | 0.000998 | 0.000257 | 0.000297 | 0.000251 |
| eps2 | - | 0.001934 | 0.000884 | 0.001029 | 0.000786 |
| fit_rms_c16_mv (mV) | - | 0.2836 | 0.0117 | 0.0047 | 0.0048 |

The trim bench ran with the records of commit dd64dbe (48 stage-one cycles, 24 cycles a code) at
ff_hot_lowv, ss_cold_caplow and ff_cold_highv. At ff_hot_caphigh it ran with those of commit
d17f2c9 (20 stage-one cycles, 10 cycles a code). Two earlier runs there gave no figure: the
dd64dbe run reached the bench's 30-minute limit while the machine was busy, and the 9549a48 run
stopped with a rank-deficient fit (see below). The delta range reaches zero at every crossing
(delta_c00_pct < 0 < delta_c31_pct), and the gain error after trim is within +-0.1%.

## Misses

| figure | corner | value | limit | likely cause |
|---|---|---|---|---|
| ota1.gain_db (row ota1_gain) | ff_hot_lowv | 56.8 dB | >= 60 dB | the PMOS cascodes (XMCPN, XMCPP) are close to the edge of saturation at 1.62 V: vcasp from the bias block leaves 0.46 V across the top sources at ff, 125 C, so only 0.36 V remains across the cascode against a Vdsat of 0.25 V (its gds 8.3 uS, against 2.5 uS at 1.98 V; operating point from a hand run of the generated ota1 deck) |
| ota2.gain_db (row ota2_gain) | ff_hot_lowv | 56.8 dB | >= 60 dB | the same OTA at the same operating point as ota1 |
| startup.cm_error_mv (row startup) | ff_hot_lowv | 57.5 mV | <= 50 mV | bench timing, not the circuit: tramp = 10 us is 25.6 periods, so ta and tb fall at 0.05 T and 0.55 T of the clock, not at the ends of phi1 and phi2 (0.45 T, 0.95 T) as the deck says; tb falls 3.4 ns after phi2 rises, in the switch-edge kick. A hand rerun of the generated deck gives stage one's common mode as -57.4 mV at tb, +0.4 mV 5 ns later and -1.3 mV from 15 ns after tb to the end of phi2 |
| clkgen_blk.d1_ns, d2_ns | ff_cold_highv | 1.63 ns | 2 to 4 ns | phiXd's delay is gate delays only, shortest at ff, -40 C, 1.98 V; the non-overlap gap at the same corner is 4.44 ns, 0.44 ns above its 4 ns floor, so lengthening the delay has to keep the gap in its window |

Every other figure in the tables meets its limit at all four crossings.

## Not run, and other observations

- Nothing was left out: every bench ran at every crossing. At ff_hot_caphigh the trim figures
  come from a later version of the trim bench than at the other three corners (shorter records, same
  circuit).
- The startup bench's sample instants are off by 0.6 T at every corner, the sign-off corners
  included, because its ramp is not a whole number of periods. The 16.3 mV at ss_cold_caplow is
  read at ta (0.05 T, shortly after phi1 rises), so it is probably an edge kick too. No hand run
  checked it.
- Against the architecture's OTA budget (gain >= 66 dB; no row holds it), the loaded gain meets
  66 dB only at ff_cold_highv (66.7 dB): 65.6 dB at ss_cold_caplow, 64.9 dB at ff_hot_caphigh,
  56.8 dB at ff_hot_lowv.
- tgate and tgate_trim meet their budgets at 0.8 V everywhere, but at ss_cold_caplow the worst
  on-resistance over 0.4-1.2 V is 3.05 kohm and 1.53 kohm at 0.89 V, above 2 kohm and 1 kohm.
  The bench's comment that 0.8 V is the weak point does not hold at 1.62 V, -40 C. The MOSFET
  models do not follow the res and cap corners, so ss_cold should give the same figures.
- At ff_hot_lowv the trim bench's charge-step fits leave 0.16-0.54 mV rms, against 0.003-0.03 mV
  at the other crossings, and eps1 is four times larger. Both follow from the 56.8 dB gain.
- The trim LSB follows the capacitor corner: 0.42-0.43% at the three cap-low crossings, 0.58% at
  ff_hot_caphigh, against 0.5% in the architecture. The 1 x 1 um unit moves with dw more than the
  larger units do. With low capacitors the range is about -7.7% to +5.5% instead of about +-7.8%.
  At ff_hot_lowv the mid code already sits at -1.43% and the top code reaches only +4.84%. Zero is
  still inside the range.
- The trim bench of commit 9549a48 (32 stage-one cycles, 12 cycles a code) fails the same way at
  every corner: its stimulus is fixed (seed 1729), and in code 16's 12-cycle window y1 is -1
  throughout, so the fit is rank 4 ("the record does not excite every coefficient"). This was
  found from its ff_hot_caphigh run and checked against the stimulus alone. With the lengths of
  commit d17f2c9 (20 and 10 cycles), no code's window or the pick's has a constant y1 (y2 comes
  from the circuit, so it cannot be checked that way).
- Under the shared load the trim runs took 8 to 26 minutes each, not about 6. stage2_bits at
  ff_hot_caphigh (9549a48 lengths) ran 19 minutes at full CPU on a lightly loaded machine. Its first 8 cycles take
  the same 31-33 s with high or low capacitors, so the slow stretch comes later in the record.

## After the start-up bench was mended

The start-up bench's sample instants now count from the first whole clock cycle after the
ramp (docs/design-notes.md). Run again at the crossing that it missed,
`signoff sim crossings/crossings.toml startup --corner ff_hot_lowv` (schematic, this session):
cm_error_mv = 2.05 (limit 50), so that miss was the bench's. The other crossings of the start-up
bench were not run again.
