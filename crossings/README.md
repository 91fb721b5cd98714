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
Not run on this circuit: comparator_blk, clkgen_blk, tgate_blk, stage_blk and trim at any
crossing (their last figures, on the first circuit, are in the git history of this file);
ota2, startup and bias_blk on the final circuit.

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

## Misses

| figure | corner | value | limit | cause |
|---|---|---|---|---|
| ota1/ota2 gain_db against the 66 dB budget (the row's 60 dB is met) | ff_hot_lowv, ss_hot_lowv | 61.5, 62.4 dB | budget 66 | at 1.62 V, 125 C the outputs' 0.475 V to each rail at +-0.65 V leave the PMOS cascode ~0.2 V of Vsd against a Vdsat of 0.13 V (gm/gds ~13): the top sources keep 0.30 V there (vcasp's diode tracks the cascode's Vth, not the sources' Vdsat) |
| settle.settle_ns | ff_hot, ff_hot_lowv, ff_hot_caphigh | 1000 (step -0.011 V) | 150 | the step before the final circuit (sinks, tail W=18 L=4): the sinks' gate capacitance on cmc (~1.7 pF against Cc 0.8 pF) let the output common mode run to 1.3 V in the supply ramp and stage two's integrator stayed at +0.72 V; with the sinks at W=9 L=2 (final) ff_hot settles in 53.8 ns |

