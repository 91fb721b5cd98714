# Crossings

The specification asks for each block's shortest bench to be run once, outside CI, at the
crossings that its ranges allow, before the corners count as closed. `crossings.toml` here is the
sign-off configuration with five more corners (`make crossings` runs every block bench at each):

| corner | process | supply | temperature | res, cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 125 C | low, low |
| ss_hot_lowv | ss | 1.62 V | 125 C | high, high (added for design review R10) |
| ss_cold_caplow | ss | 1.62 V | -40 C | low, low |
| ff_hot_caphigh | ff | 1.98 V | 125 C | high, high |
| ff_cold_highv | ff | 1.98 V | -40 C | low, low |

## The circuit of these figures

The OTA and bias block redesigned for issue 6 (design review R8-R10): input pair 4 x W=30 L=1
lvt a side, top sources plain pfet 4 x W=48 L=4 a side, PMOS cascodes lvt W=96 L=1, NMOS
cascodes W=24 L=1, sinks and tail the NMOS unit W=9 L=2, the bias block's vcasp and vcasn diodes
resized so that the top sources and sinks keep 70-140 mV above Vdsat and the cascodes the rest.
All figures are schematic figures. `make crossings` was not run as a whole (the trim bench alone
takes 8-26 minutes a crossing); what was run, one command a corner:

    signoff sim crossings/crossings.toml ota1 --corner C -j 1 --out build/A/v1_C
    signoff sim crossings/crossings.toml ota1 ota2 settle startup bias_blk --corner C -j 1 --out build/A/fin_C

The ota1 rows below are from the final circuit (runs `build/A/v1_C`). The ota2, settle,
startup and bias_blk rows are from the runs `build/A/fin_C` of the circuit one step earlier,
whose sinks, tail and bias NMOS unit were W=18 L=4 (every other size as now); that step changed
ota1's gain by at most 0.6 dB and its saturation margin by at most 2 mV at any corner (ota2 and
settle share the OTA's operating point, so their gain_db is ota1's). Its settle bench failed at
the three ff, 125 C corners (see "Misses"), which is why the sinks went back to L=2; settle was
run again on the final circuit at ff_hot, ss_cold and ff_hot_lowv (`build/A/v1s_C`).
The comparator, tgate and stage blocks were run again on this OTA and bias (cells of commit
9d24e13) with the comparator of the section below. Not run on this circuit: clkgen_blk and the
macro bench at any crossing (clkgen's last figures, on the first circuit, are in the git history
of this file); ota2, startup and bias_blk on the final circuit.

## ota1 (stage-one OTA loop; final circuit, runs build/A/v1_C)

gain over the differential output swing: gain_db is the smallest of the five levels (row
ota1_gain); the gain is symmetric in the swing, so only one side is shown.

| figure | limit | tt | ss_cold | ff_hot | ff_hot_lowv | ss_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|---|---|---|---|
| gain_db (dB) | >= 60 (budget 66) | 69.03 | 67.21 | 68.37 | 61.49 | 62.42 | 67.21 | 68.37 | 70.06 |
| gain at 0 V | - | 70.10 | 68.73 | 70.43 | 69.11 | 69.07 | 68.73 | 70.43 | 70.55 |
| gain at +-0.325 V | - | 69.93 | 68.52 | 70.18 | 68.18 | 68.27 | 68.52 | 70.18 | 70.46 |
| gain at +-0.65 V | - | 69.03 | 67.21 | 68.37 | 61.49 | 62.42 | 67.21 | 68.37 | 70.06 |
| sat_margin_mv (mV) | >= 50 | 82.2 | 84.3 | 74.2 | 73.0 | 88.7 | 84.3 | 74.2 | 76.4 |
| device | - | bias XMN4 | bias XMP3 | bias XMN4 | bias XMN4 | bias XMN4 | bias XMP3 | bias XMN4 | bias XMN4 |
| pm_phi2_deg (deg) | >= 60 | 73.9 | 75.6 | 72.4 | 72.2 | 75.3 | 72.4 | 75.5 | 72.9 |
| pm_phi1_deg (deg) | >= 60 | 79.6 | 80.4 | 77.7 | 78.1 | 81.7 | 78.2 | 80.0 | 78.3 |
| cm_pm_phi1_deg (deg) | >= 45 | 94.5 | 96.1 | 93.4 | 92.6 | 93.0 | 93.7 | 94.8 | 95.3 |
| loop_ugf_phi2_mhz | - | 33.5 | 34.2 | 30.5 | 29.7 | 25.7 | 38.2 | 27.1 | 40.9 |

The smallest saturation margin over both OTA copies' amplifying devices and every bias device
(the SC CMFB's switches are left out) is in the bias block: the NMOS unit XMN4 or the PMOS copy
XMP3; the OTA's own top sources and sinks keep a few mV more.

Offset: `signoff sim signoff/jormash.toml ota1 --corner tt --samples 30 -j 1 --out
build/A/mc_v1_tt`: offset_mv sigma 0.95 mV (range -2.50 to +1.96 mV) for the phi2 copy,
0.90 mV for the phi1 copy (a second OTA in each draw), 30 draws; 2.8 mV in the first circuit.

## ota2, settle, startup, bias_blk (runs build/A/fin_C, the step before; see above)

| figure | limit | tt | ss_cold | ff_hot | ff_hot_lowv | ss_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|---|---|---|---|
| ota2.gain_db (dB) | >= 60 | 69.47 | 67.52 | 69.00 | 61.69 | 62.75 | 67.52 | 69.00 | 70.49 |
| ota2.pm_phi1_deg (deg) | >= 60 | 72.1 | 67.8 | 70.3 | 71.4 | 73.4 | 67.1 | 72.3 | 70.2 |
| ota2.pm_phi2_deg (deg) | - | 83.0 | 84.8 | 81.2 | 81.0 | 83.8 | 81.6 | 84.1 | 82.2 |
| ota2.cm_pm_phi1_deg (deg) | >= 45 | 87.1 | 89.2 | 88.4 | 87.9 | 86.2 | 89.4 | 87.0 | 88.7 |
| settle.settle_ns (ns) | <= 150 | 55.3 | 67.6 | 1000 | 1000 | 79.1 | 52.8 | 1000 | 42.7 |
| startup.cm_error_mv (mV) | <= 50 | 1.04 | 0.63 | 1.73 | 1.96 | 1.07 | 0.64 | 1.74 | 1.11 |
| bias_blk.bias_ua (uA) | <= 60 | 50.5 | 49.2 | 51.5 | 50.5 | 50.3 | 49.2 | 51.5 | 50.9 |
| bias_blk.ota1_ua (uA) | <= 100 | 80.3 | 77.6 | 82.4 | 80.4 | 80.1 | 77.6 | 82.4 | 80.9 |
| bias_blk.top_vsd_v (V) | - | 0.255 | 0.212 | 0.310 | 0.304 | 0.291 | 0.212 | 0.310 | 0.228 |
| bias_blk.sink_vds_v (V) | - | 0.215 | 0.190 | 0.246 | 0.243 | 0.259 | 0.190 | 0.246 | 0.181 |
| bias_blk.tail_vds_v (V) | - | 0.301 | 0.242 | 0.374 | 0.372 | 0.336 | 0.242 | 0.374 | 0.279 |

Final circuit (runs build/A/v1s_C): settle_ns 53.8 at ff_hot, 67.7 at ss_cold, 57.7 at
ff_hot_lowv (steps 0.626, 0.656, 0.625 V); startup cm_error_mv 0.87 at ss_cold, 2.71 at
ff_hot_lowv. Settle at ff_hot_caphigh was not run again on the final circuit.

## comparator_blk, tgate_blk, stage_blk

The comparator bench loads q and qb as y1 and y1b are loaded in the macro: the four reference
selector pairs of stage one's and stage two's DACs (four n and four p switch gates on each
output), 16 fF of wiring on each and a 10 fF logic input on q. Under that load the first
comparator failed its start at every ff, 125 C corner (see "Misses"); the figures below are those
of the mended cell, which holds its SR latch's nodes with two MOS capacitors while the supply
ramps. The stage bench measures from its tenth cycle (see "Misses"). All figures are schematic
figures, with the trim array's extraction in the stage bench. One command a corner:

    signoff sim crossings/crossings.toml comparator_blk --corner C -j 1 --out build/C/cmp_C
    signoff sim crossings/crossings.toml stage_blk --corner C -j 1 --out build/C/st_C
    signoff sim crossings/crossings.toml stage_blk tgate_blk --corner C -j 1 --out build/C/st_C

The last form ran before the stage bench's window moved; the tgate figures are from it (the
tgate bench holds no other block). At ss_cold and ff_hot the stage figures are the deck-tolerance
runs of the convergence pairs below.

Comparator, decisions at +-1 mV after full-scale ones (budget: decision < 20 ns at 1 mV,
< 20 uW):

| figure | limit | tt | ss_cold | ff_hot | ff_hot_lowv | ss_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|---|---|---|---|
| decide_ns (ns) | < 20 | 1.51 | 3.11 | 1.14 | 1.36 | 2.22 | 3.11 | 1.14 | 1.02 |
| correct (start state and all 8 decisions) | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_uw (uW) | < 20 | 1.10 | 0.82 | 3.57 | 1.85 | 0.95 | 0.82 | 3.57 | 1.35 |
| kick_diff_mv (mV) | - | 0.31 | 0.25 | 0.37 | 0.28 | 0.31 | 0.25 | 0.37 | 0.30 |
| kick_cm_mv (mV) | - | 1.13 | 0.79 | 1.30 | 1.33 | 1.02 | 0.79 | 1.30 | 1.27 |

Transmission gates (on-resistance at a common level of 0.8 V, and the worst over 0.4-1.2 V):

| figure | limit | ff_hot_lowv | ss_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|---|
| tgate_ron_kohm (kohm) | <= 2 | 0.45 | 0.84 | 1.43 | 0.21 | 0.12 |
| tgate_ron_worst_kohm (kohm) | - | 1.06 | 1.61 | 3.05 | 0.47 | 0.39 |
| tgate_trim_ron_kohm (kohm) | <= 1 | 0.23 | 0.42 | 0.71 | 0.10 | 0.06 |
| tgate_trim_ron_worst_kohm (kohm) | - | 0.53 | 0.81 | 1.53 | 0.23 | 0.20 |
| tgate_leak_na (nA) | - | 0.060 | 0.065 | 0.001 | 0.064 | 0.001 |
| tgate_trim_leak_na (nA) | - | 0.120 | 0.129 | 0.002 | 0.127 | 0.002 |

Both stages at u = 0.3, 16 cycles from the tenth (a1_est 0.5 by design; res2_mv a few mV with
stage two's signs right, hundreds with one wrong; g2_est about 1):

| figure | tt | ss_cold | ff_hot | ff_hot_lowv | ss_hot_lowv | ss_cold_caplow | ff_hot_caphigh | ff_cold_highv |
|---|---|---|---|---|---|---|---|---|
| a1_est | 0.49952 | 0.49949 | 0.49951 | 0.49938 | 0.49950 | 0.49940 | 0.49958 | 0.49942 |
| u_est | 0.29991 | 0.29988 | 0.30000 | 0.29983 | 0.29991 | 0.29986 | 0.30002 | 0.29991 |
| res2_mv (mV) | 0.72 | 3.80 | 3.12 | 3.99 | 2.35 | 3.87 | 2.92 | 2.20 |
| g2_est | 0.9984 | 1.0006 | 0.9979 | 0.9956 | 0.9980 | 0.9950 | 0.9972 | 0.9980 |
| cm1_mv (mV) | -1.41 | -0.86 | -2.33 | -2.39 | -1.45 | -0.84 | -2.33 | -1.63 |
| cm2_mv (mV) | -1.41 | -0.84 | -2.33 | -2.40 | -1.44 | -0.83 | -2.34 | -1.62 |

## Convergence of the stage bench

The stage bench was run at ss_cold and ff_hot with the deck's tolerances (ngspice's defaults,
reltol 1e-3, with KLU), and again from the same generated deck with `.option reltol=1e-4` added
after the header's options:

    signoff sim signoff/jormash.toml stage_blk --corner C -j 1 --out build/C/stage_C
    cp -r build/C/stage_C/spec/stage_blk/C build/C/stage_C_reltol
    (in it: '.option reltol=1e-4' after '.option seed=1 klu' in run.sp, then) ngspice -b run.sp

| figure | ss_cold, deck | ss_cold, reltol 1e-4 | ff_hot, deck | ff_hot, reltol 1e-4 |
|---|---|---|---|---|
| a1_est | 0.49949 | 0.49948 | 0.49951 | 0.49903 |
| u_est | 0.29988 | 0.29978 | 0.30000 | 0.30011 |
| res2_mv (mV) | 3.80 | 3.54 | 3.12 | 2.64 |
| g2_est | 1.0006 | 0.9987 | 0.9979 | 0.9983 |
| v1 at cycles 4, 8, 12 (mV) | 435.6, 115.8, -203.9 | 437.6, 117.6, -202.2 | -31.3, 448.1, 128.3 | -28.6, 450.4, 130.9 |
| v2 at cycles 4, 8, 12 (mV) | -44.2, 20.4, -308.1 | -23.1, 47.8, -274.6 | -23.0, 440.5, -116.9 | -364.3, 107.7, 193.6 |
| cm1_mv (mV) | -0.86 | -0.86 | -2.33 | -2.38 |
| run time (s, one core) | 28 | 64 | 31 | 63 |

The per-step figures agree within 0.1% (a1_est), 0.0001 (u_est), 0.5 mV (res2_mv) and 0.2%
(g2_est). The states do not, and are not expected to: the two tolerances leave stage one's state
about 2 mV apart after the supply ramp, stage two integrates 0.8 times that each cycle (v2 moves
apart by 21, 27 and 34 mV at ss_cold with the same decisions), and at ff_hot one of stage two's
decisions went the other way, which moves v2 by gamma*Vref = 0.32 V. The block bench keeps the
deck's tolerances; the benches that take charge steps for the model run at reltol 1e-4.

## Misses

| figure | corner | value | limit | cause |
|---|---|---|---|---|
| ota1/ota2 gain_db against the 66 dB budget (the row's 60 dB is met) | ff_hot_lowv, ss_hot_lowv | 61.5, 62.4 dB | budget 66 | at 1.62 V, 125 C the outputs' 0.475 V to each rail at +-0.65 V leave the PMOS cascode ~0.2 V of Vsd against a Vdsat of 0.13 V (gm/gds ~13): the top sources keep 0.30 V there (vcasp's diode tracks the cascode's Vth, not the sources' Vdsat) |
| settle.settle_ns | ff_hot, ff_hot_lowv, ff_hot_caphigh | 1000 (step -0.011 V) | 150 | the step before the final circuit (sinks, tail W=18 L=4): the sinks' gate capacitance on cmc (~1.7 pF against Cc 0.8 pF) let the output common mode run to 1.3 V in the supply ramp and stage two's integrator stayed at +0.72 V; with the sinks at W=9 L=2 (final) ff_hot settles in 53.8 ns |
| comparator_blk.correct, first comparator cell under the macro's load | ff_hot, ff_hot_lowv, ff_hot_caphigh | 0 (the ramp left q = 1; decide_ns 782) | 1 | the SR latch's sizing asymmetry (XA4 wider than XB4) set its start, and lost at ff, 125 C to the 10 fF more on q than on qb (the old bench had more gate load on qb, so it passed); mended: a pfet MOS capacitor from qbi to vdda and an nfet one from qi to vssa (W=2 L=2 each) hold q = 0 with up to 60 fF more on q at ff_hot; decide_ns at ss_cold went from 2.18 to 3.11 ns; kept as row comparator_start_ff_hot (ff_hot at 1.62 and 1.98 V) |
| stage_blk.res2_mv, g2_est, measured from cycle 4 | ff_hot, ff_hot_caphigh | 48.1 and 31.2 mV; 0.965 and 0.974 | a few mV; about 1 | the supply ramp left stage two's state at 1.18 V and 1.04 V, outside the OTA's swing, and the fit took its recovery; at reltol 1e-4 the same deck started elsewhere and read 3.1 mV and 0.997; mended in the bench: the fit starts at cycle 10 (3.12 mV at ff_hot); kept as row stage_two_step_ff_hot (ff_hot, at most 10 mV) |

