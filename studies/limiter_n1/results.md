# Limiter at n1

This study tests a limiter that takes the excess power ahead of the diode chain in `dickson2`. The shunt `sg13_lv_nmos` (ML1) is moved from VOUT to n1, so that it loads the first stage node directly. Its gate stays on lg, the tap of the `rppd` divider from VOUT, and its source and body stay on VSS. Diodes, capacitors and the upper divider resistor are those of the committed block. Only the shunt width and the lower resistor length (the divider ratio) were varied.

No point meets the PCE row and the stress rows together. The form comes close. At the stress limit of 1.5 V, PCE at ff, 0 dBm, 10 kOhm reaches about 14.8 %, against 15 % in the specification.

## How the runs were made

Every run is one `ngspice -b rect.sp` (ngspice-45), started as `taskset -c 4,5 ngspice -b rect.sp` in its own folder under `/tmp/study/` with the kit's `.spiceinit` copied in and `PDK=ihp-sg13g2`. The folder keeps the deck as run (`rect.sp`) and its log (`rect.log`). The deck is `benches/rect.sp` for the committed block and `rect_n1.sp` for the variants. `run.py` swaps the corner libraries, adds `.temp`, points the includes at the cell and at `benches/rect_start.sp`, and sets `pin_dbm` and `rload` at the end of the deck. Corners are those of the specification (tt, ff with bcs passives, ss with wcs passives, hot at 125 C, cold at -40 C).

`rect_n1.sp` and the variant netlists in `cells/` are written by `make_variants.py` from `benches/rect.sp` and `cells/dickson2.spice` as they stood at commit bff4a05. The scripts do not run on a later checkout, because the bench has since been split into a shared body and lines generated for each block, which no longer hold the lines that `make_variants.py` and `run.py` swap, and the form studied here is now the generator's `shunt_n1`. `run.py` does not run at bff4a05 either without changes, because it now starts ngspice through `allstagesizer/spice.py`, which that commit does not hold, and its first swap (`.param cout=5p rout=3k`) is that of the bench before the 12.3 pF output capacitor. In `rect_n1.sp` the shunt's Vds peak is max|V(n1)| and its Vgs peak is max|V(lg)|, and every other figure is the bench's own. It also prints `s_ml1_vgd_peak_v`, the peak |V(lg) - V(n1)|, because n1 swings below VSS and the shunt's drain then acts as its source.

The lower resistor keeps 4 bends and the upper one stays at 50 um with 2 bends. The lower length is set from the effective lengths of the kit's `rppd` subcircuit (bend allowance included), so a ratio of 0.60 gives 44.9 um against the committed 45 um.

The committed block changed twice while the study ran, at equal diode width: the diodes went from 20 fingers of 5 um to 4 fingers of 25 um, and the output capacitor from 5 pF to 12.3 pF, with `benches/rect.sp` following it (longer runs, a search tolerance of 0.5 % and a start slope of 4.5). Each run used the netlist and deck that were committed when it started, and the run folders keep the deck as run but not the netlist. The variant netlists now in `cells/` are those of the last regeneration. On the schematic at tt, 0 dBm, 10 kOhm the committed block read 19.0 % before the changes and 19.6 % after them, so the figures below are not all from one netlist and can differ by that much.

A run that misses its power (|pabs error| above 1 %) or does not settle (settle error above 0.2 %) is marked void in the Status column and is left out of the worst figures. `runs.csv` holds every run, and `table.py` prints the tables below from it.

## Step 1, committed block

The committed block passes the PCE row (17.72 % at ff) and fails both stress rows. ML1's Vds is VOUT itself here, so the highest Vds is VOUT at ss, 100 kOhm. D1 at 0 dBm, 10 kOhm lies between 1.368 V (ff) and 1.513 V (ss), at PCE well above the row.

| Sizes | Lowest PCE at 0 dBm (%) | Highest Vds at +3 dBm (V) | Highest Vgs at +3 dBm (V) | Runs void | Both rows met |
|---|---|---|---|---|---|
| VOUT shunt 1 um, 0.60 | 17.72 (ff) | ML1 2.092 (ss, 100 kOhm) | D1 1.943 (ss, 100 kOhm) | 0 | no |

| Corner | Condition | Sizes | Runs | vp (V) | Vout (V) | PCE (%) | D1 Vds (V) | Shunt Vds (V) | Shunt Vgs (V) | Worst Vds (V) | pabs error (%) | settle error (%) | Status | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 1 | 1.0538 | 1.380 | 19.06 | 1.443 | 1.396 | 0.830 | D1 1.443 | 0.00 | 0.0001 | ok | `baseline_dickson2_tt_+0dbm_10000` |
| ff | +0 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 0.9980 | 1.332 | 17.72 | 1.368 | 1.349 | 0.800 | D1 1.368 | 0.04 | 0.0001 | ok | `baseline_dickson2_ff_+0dbm_10000` |
| ss | +0 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.1094 | 1.426 | 20.32 | 1.513 | 1.440 | 0.857 | D1 1.513 | 0.06 | 0.0001 | ok | `baseline_dickson2_ss_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.0055 | 1.389 | 19.29 | 1.398 | 1.404 | 0.835 | ML1 1.404 | 0.01 | 0.0001 | ok | `baseline_dickson2_hot_+0dbm_10000` |
| cold | +0 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.0916 | 1.389 | 19.29 | 1.483 | 1.404 | 0.835 | D1 1.483 | 0.02 | 0.0001 | ok | `baseline_dickson2_cold_+0dbm_10000` |
| tt | +3 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 1 | 1.2238 | 1.722 | 14.85 | 1.704 | 1.745 | 1.035 | ML1 1.745 | 0.11 | 0.0001 | ok | `baseline_dickson2_tt_+3dbm_10000` |
| ff | +3 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.1659 | 1.656 | 13.74 | 1.620 | 1.682 | 0.996 | ML1 1.682 | 0.01 | 0.0001 | ok | `baseline_dickson2_ff_+3dbm_10000` |
| ss | +3 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.2831 | 1.793 | 16.09 | 1.787 | 1.813 | 1.077 | ML1 1.813 | 0.07 | 0.0001 | ok | `baseline_dickson2_ss_+3dbm_10000` |
| hot | +3 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.1914 | 1.768 | 15.67 | 1.685 | 1.790 | 1.063 | ML1 1.790 | -0.00 | 0.0001 | ok | `baseline_dickson2_hot_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.2532 | 1.710 | 14.66 | 1.732 | 1.733 | 1.028 | ML1 1.733 | 0.02 | 0.0001 | ok | `baseline_dickson2_cold_+3dbm_10000` |
| tt | +3 dBm, 100 kOhm | VOUT shunt 1 um, 0.60 | 1 | 1.2884 | 1.949 | 1.90 | 1.832 | 1.971 | 1.172 | ML1 1.971 | 0.10 | 0.0001 | ok | `baseline_dickson2_tt_+3dbm_100000` |
| ff | +3 dBm, 100 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.2205 | 1.848 | 1.71 | 1.728 | 1.873 | 1.111 | ML1 1.873 | 0.06 | 0.0001 | ok | `baseline_dickson2_ff_+3dbm_100000` |
| ss | +3 dBm, 100 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.3626 | 2.072 | 2.15 | 1.943 | 2.092 | 1.245 | ML1 2.092 | 0.19 | 0.0001 | ok | `baseline_dickson2_ss_+3dbm_100000` |
| hot | +3 dBm, 100 kOhm | VOUT shunt 1 um, 0.60 | 2 | 1.2654 | 2.031 | 2.07 | 1.832 | 2.053 | 1.220 | ML1 2.053 | -0.03 | 0.0001 | ok | `baseline_dickson2_hot_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | VOUT shunt 1 um, 0.60 | 3 | 1.3130 | 1.919 | 1.84 | 1.850 | 1.941 | 1.153 | ML1 1.941 | 0.03 | 0.0001 | ok | `baseline_dickson2_cold_+3dbm_100000` |

## Step 2, shunt sizes at the binding corners

Each point was run for PCE at 0 dBm, 10 kOhm at ff and hot, and for stress at +3 dBm, 10 and 100 kOhm, at ss and cold. The ratios 0.5 to 0.7 leave the shunt on at 0 dBm for every width but 1 um, so lower ratios with wider shunts were added. In the first table "Both rows met" refers to these four corners only.

For every width, PCE at ff falls by 20 to 25 % per volt of the highest Vds as the ratio rises. Interpolated between the runs, PCE at ff reaches about 14.5 % at 8 um, 14.8 % at 12 to 16 um, 14.4 % at 24 um, 13.9 % at 32 um and 12.9 % at 64 um where the highest Vds is 1.5 V. The 8 um figure rests on a point whose 100 kOhm runs were void. The points that straddle the window are:

| Sizes | PCE at ff (%) | Highest Vds (V) | Short by |
|---|---|---|---|
| 12 um, 0.45 | 15.32 | 1.521 (D1, ss, 10 kOhm) | 21 mV of Vds |
| 14 um, 0.43 | 14.98 | 1.506 (D1, ss, 10 kOhm) | 0.02 % of PCE and 6 mV of Vds |
| 16 um, 0.41 | 14.82 | 1.500 (D3, ss, 100 kOhm) | 0.18 % of PCE |
| 16 um, 0.42 | 14.42 | 1.484 (D3, ss, 100 kOhm) | 0.58 % of PCE |

D1 binds at 10 kOhm and D3 at 100 kOhm. With the shunt at n1, D3 (n2 to n3) becomes the most stressed device at the light load, because n3 is coupled to RFIN and does not see the clamp. The Vgs peaks of the diodes equal their Vds peaks, so the Vgs row follows the Vds row and never binds first. At 8 um and wider the shunt's Vgs peak (max|V(lg)|) is at most 1.153 V and its gate-drain peak at most 1.328 V. The gate-drain peak exceeds 1.65 V only at 1 um and 4 um points, which fail the Vds row anyway (1.876 V at 4 um, 0.70, ss, 100 kOhm).

| Sizes | Lowest PCE at 0 dBm (%) | Highest Vds at +3 dBm (V) | Highest Vgs at +3 dBm (V) | Runs void | Both rows met |
|---|---|---|---|---|---|
| n1 shunt 1 um, 0.50 | 33.05 (ff) | D1 2.814 (ss, 100 kOhm) | D1 2.814 (ss, 100 kOhm) | 0 | no |
| n1 shunt 1 um, 0.60 | 29.42 (ff) | D1 2.619 (ss, 100 kOhm) | D1 2.619 (ss, 100 kOhm) | 0 | no |
| n1 shunt 1 um, 0.70 | 26.38 (ff) | D1 2.465 (ss, 100 kOhm) | ML1 2.479 (ss, 100 kOhm) | 0 | no |
| n1 shunt 4 um, 0.50 | 21.12 (ff) | D3 1.870 (ss, 100 kOhm) | D3 1.870 (ss, 100 kOhm) | 0 | no |
| n1 shunt 4 um, 0.60 | 17.46 (ff) | D3 1.727 (ss, 100 kOhm) | D3 1.727 (ss, 100 kOhm) | 0 | no |
| n1 shunt 4 um, 0.70 | 14.77 (ff) | D3 1.621 (ss, 100 kOhm) | D3 1.621 (ss, 100 kOhm) | 1 | no |
| n1 shunt 8 um, 0.50 | 16.37 (ff) | D3 1.573 (ss, 100 kOhm) | D3 1.573 (ss, 100 kOhm) | 0 | no |
| n1 shunt 8 um, 0.55 | 14.70 (ff) | D1 1.507 (ss, 10 kOhm) | D1 1.507 (ss, 10 kOhm) | 2 | no |
| n1 shunt 12 um, 0.42 | 16.51 (ff) | D3 1.568 (ss, 100 kOhm) | D3 1.568 (ss, 100 kOhm) | 0 | no |
| n1 shunt 12 um, 0.45 | 15.32 (ff) | D1 1.521 (ss, 10 kOhm) | D1 1.521 (ss, 10 kOhm) | 0 | no |
| n1 shunt 14 um, 0.43 | 14.98 (ff) | D1 1.506 (ss, 10 kOhm) | D1 1.506 (ss, 10 kOhm) | 0 | no |
| n1 shunt 16 um, 0.30 | 20.45 (ff) | D3 1.736 (ss, 100 kOhm) | D3 1.736 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.35 | 17.58 (ff) | D3 1.616 (ss, 100 kOhm) | D3 1.616 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.38 | 16.10 (ff) | D3 1.555 (ss, 100 kOhm) | D3 1.555 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.40 | 15.24 (ff) | D3 1.519 (ss, 100 kOhm) | D3 1.519 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.41 | 14.82 (ff) | D3 1.500 (ss, 100 kOhm) | D3 1.500 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.42 | 14.42 (ff) | D3 1.484 (ss, 100 kOhm) | D3 1.484 (ss, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.45 | 13.36 (ff) | D1 1.444 (ss, 10 kOhm) | D1 1.444 (ss, 10 kOhm) | 2 | no |
| n1 shunt 16 um, 0.50 | 11.36 (ff) | D1 1.422 (ss, 10 kOhm) | D1 1.422 (ss, 10 kOhm) | 2 | no |
| n1 shunt 16 um, 0.60 | 9.18 (ff) | D1 1.329 (ss, 10 kOhm) | D1 1.329 (ss, 10 kOhm) | 2 | no |
| n1 shunt 16 um, 0.70 | 7.67 (ff) | D1 1.263 (ss, 10 kOhm) | D1 1.263 (ss, 10 kOhm) | 2 | no |
| n1 shunt 24 um, 0.35 | 14.13 (ff) | D3 1.489 (ss, 100 kOhm) | D3 1.489 (ss, 100 kOhm) | 0 | no |
| n1 shunt 24 um, 0.37 | 13.30 (ff) | D3 1.452 (ss, 100 kOhm) | D3 1.452 (ss, 100 kOhm) | 0 | no |
| n1 shunt 32 um, 0.30 | 14.07 (ff) | D3 1.507 (ss, 100 kOhm) | D3 1.507 (ss, 100 kOhm) | 0 | no |
| n1 shunt 32 um, 0.33 | 12.79 (ff) | D3 1.447 (ss, 100 kOhm) | D3 1.447 (ss, 100 kOhm) | 0 | no |
| n1 shunt 32 um, 0.36 | 11.62 (ff) | D1 1.359 (ss, 10 kOhm) | D1 1.359 (ss, 10 kOhm) | 2 | no |
| n1 shunt 64 um, 0.20 | 14.61 (ff) | D3 1.583 (ss, 100 kOhm) | D3 1.583 (ss, 100 kOhm) | 0 | no |
| n1 shunt 64 um, 0.23 | 12.93 (ff) | D3 1.502 (ss, 100 kOhm) | D3 1.502 (ss, 100 kOhm) | 0 | no |
| n1 shunt 64 um, 0.26 | 11.54 (ff) | D3 1.433 (ss, 100 kOhm) | D3 1.433 (ss, 100 kOhm) | 0 | no |
| n1 shunt 64 um, 0.30 | 10.04 (ff) | D3 1.356 (ss, 100 kOhm) | D3 1.356 (ss, 100 kOhm) | 0 | no |
| n1 shunt 64 um, 0.35 | 8.54 (ff) | D3 1.253 (ss, 10 kOhm) | D3 1.253 (ss, 10 kOhm) | 2 | no |
| n1 shunt 64 um, 0.40 | 7.37 (ff) | D3 1.195 (ss, 10 kOhm) | D3 1.195 (ss, 10 kOhm) | 2 | no |

| Corner | Condition | Sizes | Runs | vp (V) | Vout (V) | PCE (%) | D1 Vds (V) | Shunt Vds (V) | Shunt Vgs (V) | Worst Vds (V) | pabs error (%) | settle error (%) | Status | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.50 | 3 | 1.1206 | 1.818 | 33.05 | 1.612 | 1.612 | 0.953 | D1 1.612 | -0.02 | 0.0002 | ok | `sweep_n1_w1_r050_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.50 | 3 | 1.1294 | 1.878 | 35.28 | 1.643 | 1.643 | 0.983 | D1 1.643 | -0.04 | 0.0015 | ok | `sweep_n1_w1_r050_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.50 | 4 | 1.4827 | 2.582 | 33.41 | 2.179 | 2.179 | 1.348 | D1 2.179 | -0.01 | 0.0001 | ok | `sweep_n1_w1_r050_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.50 | 3 | 1.4459 | 2.484 | 31.00 | 2.112 | 2.112 | 1.299 | D1 2.112 | -0.24 | 0.0002 | ok | `sweep_n1_w1_r050_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.50 | 4 | 1.8292 | 4.047 | 8.21 | 2.814 | 2.814 | 2.096 | D1 2.814 | -0.03 | 0.0167 | ok | `sweep_n1_w1_r050_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.50 | 4 | 1.6989 | 3.614 | 6.53 | 2.566 | 2.566 | 1.876 | D1 2.566 | 0.20 | 0.0037 | ok | `sweep_n1_w1_r050_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.60 | 3 | 1.0849 | 1.715 | 29.42 | 1.540 | 1.540 | 1.066 | D1 1.540 | -0.01 | 0.0001 | ok | `sweep_n1_w1_r060_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.60 | 3 | 1.0991 | 1.790 | 32.07 | 1.580 | 1.580 | 1.111 | D1 1.580 | -0.03 | 0.0008 | ok | `sweep_n1_w1_r060_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.60 | 4 | 1.4396 | 2.451 | 30.11 | 2.091 | 2.091 | 1.518 | D1 2.091 | -0.01 | 0.0001 | ok | `sweep_n1_w1_r060_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.60 | 3 | 1.3952 | 2.332 | 27.31 | 2.009 | 2.009 | 1.446 | D1 2.009 | -0.19 | 0.0001 | ok | `sweep_n1_w1_r060_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.60 | 4 | 1.7298 | 3.728 | 6.97 | 2.619 | 2.619 | 2.295 | D1 2.619 | -0.13 | 0.0233 | ok | `sweep_n1_w1_r060_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.60 | 4 | 1.5981 | 3.296 | 5.45 | 2.369 | 2.369 | 2.034 | D1 2.369 | -0.00 | 0.0070 | ok | `sweep_n1_w1_r060_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.70 | 2 | 1.0530 | 1.624 | 26.38 | 1.475 | 1.475 | 1.165 | D1 1.475 | 0.02 | 0.0001 | ok | `sweep_n1_w1_r070_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 1 um, 0.70 | 3 | 1.0714 | 1.711 | 29.29 | 1.523 | 1.523 | 1.225 | D1 1.523 | -0.00 | 0.0003 | ok | `sweep_n1_w1_r070_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.70 | 4 | 1.4025 | 2.340 | 27.43 | 2.015 | 2.015 | 1.673 | D1 2.015 | -0.01 | 0.0001 | ok | `sweep_n1_w1_r070_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 1 um, 0.70 | 3 | 1.3524 | 2.205 | 24.40 | 1.922 | 1.922 | 1.579 | D1 1.922 | -0.14 | 0.0001 | ok | `sweep_n1_w1_r070_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.70 | 4 | 1.6513 | 3.479 | 6.08 | 2.465 | 2.465 | 2.479 | D1 2.465 | -0.18 | 0.0292 | ok | `sweep_n1_w1_r070_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 1 um, 0.70 | 4 | 1.5205 | 3.056 | 4.68 | 2.217 | 2.217 | 2.181 | D1 2.217 | -0.04 | 0.0096 | ok | `sweep_n1_w1_r070_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.50 | 3 | 0.9877 | 1.454 | 21.12 | 1.375 | 1.375 | 0.831 | D1 1.375 | 0.08 | 0.0001 | ok | `sweep_n1_w4_r050_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.50 | 3 | 0.9992 | 1.517 | 22.99 | 1.404 | 1.404 | 0.862 | D1 1.404 | 0.03 | 0.0001 | ok | `sweep_n1_w4_r050_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.50 | 3 | 1.2757 | 1.977 | 19.58 | 1.796 | 1.796 | 1.120 | D1 1.796 | 0.05 | 0.0001 | ok | `sweep_n1_w4_r050_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.50 | 3 | 1.2381 | 1.888 | 17.87 | 1.734 | 1.734 | 1.075 | D1 1.734 | 0.01 | 0.0001 | ok | `sweep_n1_w4_r050_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.50 | 3 | 1.3244 | 2.427 | 2.95 | 1.868 | 1.868 | 1.353 | D3 1.870 | 0.07 | 0.0030 | ok | `sweep_n1_w4_r050_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.50 | 3 | 1.2592 | 2.235 | 2.50 | 1.755 | 1.755 | 1.254 | D1 1.755 | -0.01 | 0.0021 | ok | `sweep_n1_w4_r050_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.60 | 4 | 0.9388 | 1.322 | 17.46 | 1.284 | 1.284 | 0.880 | D1 1.284 | 0.00 | 0.0001 | ok | `sweep_n1_w4_r060_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.60 | 3 | 0.9531 | 1.391 | 19.33 | 1.316 | 1.316 | 0.921 | D1 1.316 | 0.14 | 0.0001 | ok | `sweep_n1_w4_r060_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.60 | 3 | 1.2138 | 1.799 | 16.21 | 1.677 | 1.677 | 1.189 | D1 1.677 | 0.00 | 0.0001 | ok | `sweep_n1_w4_r060_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.60 | 3 | 1.1735 | 1.705 | 14.56 | 1.611 | 1.611 | 1.132 | D1 1.611 | 0.11 | 0.0001 | ok | `sweep_n1_w4_r060_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.60 | 3 | 1.2372 | 2.163 | 2.35 | 1.704 | 1.704 | 1.413 | D3 1.727 | -0.27 | 0.0194 | ok | `sweep_n1_w4_r060_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.60 | 5 | 1.1748 | 1.984 | 1.97 | 1.597 | 1.597 | 1.303 | D3 1.613 | -0.03 | 0.0019 | ok | `sweep_n1_w4_r060_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.70 | 4 | 0.8989 | 1.216 | 14.77 | 1.210 | 1.210 | 0.919 | D1 1.210 | 0.01 | 0.0001 | ok | `sweep_n1_w4_r070_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 4 um, 0.70 | 3 | 0.9149 | 1.289 | 16.57 | 1.244 | 1.244 | 0.970 | D1 1.244 | 0.29 | 0.0002 | ok | `sweep_n1_w4_r070_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.70 | 3 | 1.1643 | 1.658 | 13.77 | 1.583 | 1.583 | 1.247 | D1 1.583 | 0.08 | 0.0001 | ok | `sweep_n1_w4_r070_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 4 um, 0.70 | 4 | 1.1219 | 1.561 | 12.22 | 1.514 | 1.514 | 1.178 | D1 1.514 | 0.01 | 0.0001 | ok | `sweep_n1_w4_r070_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.70 | 7 | 1.1712 | 1.970 | 1.95 | 1.580 | 1.580 | 1.468 | D3 1.621 | -0.28 | 0.1234 | ok | `sweep_n1_w4_r070_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 4 um, 0.70 | 10 | 1.1014 | 1.788 | 1.65 | 1.463 | 1.463 | 1.341 | D3 1.502 | -2.92 | 0.8661 | off target | `sweep_n1_w4_r070_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 8 um, 0.50 | 4 | 0.8936 | 1.280 | 16.37 | 1.209 | 1.209 | 0.776 | D1 1.209 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w8_r050_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 8 um, 0.50 | 4 | 0.9013 | 1.336 | 17.86 | 1.231 | 1.231 | 0.803 | D1 1.231 | 0.00 | 0.0001 | ok | `sweep_mid_n1_w8_r050_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 8 um, 0.50 | 3 | 1.1459 | 1.705 | 14.54 | 1.566 | 1.566 | 1.023 | D1 1.566 | 0.18 | 0.0001 | ok | `sweep_mid_n1_w8_r050_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 8 um, 0.50 | 4 | 1.1140 | 1.632 | 13.34 | 1.513 | 1.513 | 0.985 | D1 1.513 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w8_r050_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 8 um, 0.50 | 5 | 1.1393 | 1.960 | 1.93 | 1.543 | 1.543 | 1.153 | D3 1.573 | -0.08 | 0.0057 | ok | `sweep_mid_n1_w8_r050_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 8 um, 0.50 | 5 | 1.0965 | 1.839 | 1.69 | 1.471 | 1.471 | 1.090 | D3 1.492 | 0.08 | 0.0065 | ok | `sweep_mid_n1_w8_r050_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 8 um, 0.55 | 4 | 0.8679 | 1.213 | 14.70 | 1.165 | 1.165 | 0.793 | D1 1.165 | 0.03 | 0.0001 | ok | `sweep_mid_n1_w8_r055_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 8 um, 0.55 | 4 | 0.8763 | 1.271 | 16.15 | 1.187 | 1.187 | 0.824 | D1 1.187 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w8_r055_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 8 um, 0.55 | 4 | 1.1128 | 1.612 | 13.03 | 1.507 | 1.507 | 1.044 | D1 1.507 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w8_r055_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 8 um, 0.55 | 4 | 1.0806 | 1.540 | 11.89 | 1.454 | 1.454 | 1.003 | D1 1.454 | 0.03 | 0.0001 | ok | `sweep_mid_n1_w8_r055_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 8 um, 0.55 | 10 | 1.0764 | 1.799 | 1.78 | 1.441 | 1.441 | 1.147 | D3 1.477 | -9.13 | 0.9693 | off target | `sweep_mid_n1_w8_r055_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 8 um, 0.55 | 10 | 1.0198 | 1.659 | 1.64 | 1.356 | 1.356 | 1.066 | D3 1.377 | -16.11 | 1.8219 | off target | `sweep_mid_n1_w8_r055_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.42 | 4 | 0.8989 | 1.285 | 16.51 | 1.208 | 1.208 | 0.714 | D1 1.208 | 0.00 | 0.0001 | ok | `sweep_mid_n1_w12_r042_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.42 | 4 | 0.9028 | 1.333 | 17.78 | 1.226 | 1.226 | 0.734 | D1 1.226 | 0.00 | 0.0001 | ok | `sweep_mid_n1_w12_r042_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.42 | 3 | 1.1488 | 1.706 | 14.55 | 1.564 | 1.564 | 0.935 | D1 1.564 | 0.22 | 0.0001 | ok | `sweep_mid_n1_w12_r042_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.42 | 4 | 1.1211 | 1.642 | 13.51 | 1.515 | 1.515 | 0.905 | D1 1.515 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w12_r042_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.42 | 5 | 1.1373 | 1.944 | 1.89 | 1.536 | 1.536 | 1.036 | D3 1.568 | 0.08 | 0.0092 | ok | `sweep_mid_n1_w12_r042_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.42 | 5 | 1.1018 | 1.843 | 1.70 | 1.475 | 1.475 | 0.990 | D3 1.499 | 0.07 | 0.0051 | ok | `sweep_mid_n1_w12_r042_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.8806 | 1.238 | 15.32 | 1.177 | 1.177 | 0.724 | D1 1.177 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w12_r045_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.8850 | 1.287 | 16.56 | 1.195 | 1.195 | 0.746 | D1 1.195 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w12_r045_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.1244 | 1.638 | 13.45 | 1.521 | 1.521 | 0.947 | D1 1.521 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w12_r045_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.0969 | 1.576 | 12.45 | 1.473 | 1.473 | 0.916 | D1 1.473 | 0.03 | 0.0001 | ok | `sweep_mid_n1_w12_r045_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 5 | 1.1072 | 1.857 | 1.73 | 1.483 | 1.483 | 1.045 | D3 1.519 | -0.16 | 0.0167 | ok | `sweep_mid_n1_w12_r045_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 5 | 1.0728 | 1.760 | 1.55 | 1.424 | 1.424 | 0.998 | D3 1.452 | 0.16 | 0.0134 | ok | `sweep_mid_n1_w12_r045_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 14 um, 0.43 | 4 | 0.8771 | 1.224 | 14.98 | 1.165 | 1.165 | 0.706 | D1 1.165 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w14_r043_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 14 um, 0.43 | 4 | 0.8802 | 1.271 | 16.14 | 1.182 | 1.182 | 0.725 | D1 1.182 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w14_r043_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 14 um, 0.43 | 4 | 1.1189 | 1.619 | 13.13 | 1.506 | 1.506 | 0.921 | D1 1.506 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w14_r043_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 14 um, 0.43 | 4 | 1.0927 | 1.560 | 12.19 | 1.459 | 1.459 | 0.892 | D1 1.459 | 0.04 | 0.0001 | ok | `sweep_mid_n1_w14_r043_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 14 um, 0.43 | 5 | 1.0990 | 1.828 | 1.68 | 1.465 | 1.465 | 1.010 | D3 1.505 | -0.24 | 0.0223 | ok | `sweep_mid_n1_w14_r043_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 14 um, 0.43 | 5 | 1.0671 | 1.738 | 1.51 | 1.410 | 1.410 | 0.967 | D3 1.442 | 0.11 | 0.0158 | ok | `sweep_mid_n1_w14_r043_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.30 | 3 | 0.9571 | 1.429 | 20.45 | 1.298 | 1.298 | 0.646 | D1 1.298 | -0.09 | 0.0001 | ok | `sweep_low_n1_w16_r030_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.30 | 3 | 0.9569 | 1.469 | 21.58 | 1.312 | 1.312 | 0.657 | D1 1.312 | -0.01 | 0.0001 | ok | `sweep_low_n1_w16_r030_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.30 | 3 | 1.2282 | 1.918 | 18.44 | 1.692 | 1.692 | 0.847 | D1 1.692 | -0.00 | 0.0001 | ok | `sweep_low_n1_w16_r030_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.30 | 3 | 1.2043 | 1.860 | 17.34 | 1.646 | 1.646 | 0.825 | D1 1.646 | 0.01 | 0.0001 | ok | `sweep_low_n1_w16_r030_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.30 | 3 | 1.2394 | 2.236 | 2.50 | 1.707 | 1.707 | 0.944 | D3 1.736 | 0.08 | 0.0082 | ok | `sweep_low_n1_w16_r030_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.30 | 4 | 1.2061 | 2.134 | 2.28 | 1.645 | 1.645 | 0.909 | D3 1.669 | -0.02 | 0.0017 | ok | `sweep_low_n1_w16_r030_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.35 | 4 | 0.9181 | 1.326 | 17.58 | 1.230 | 1.230 | 0.668 | D1 1.230 | -0.00 | 0.0001 | ok | `sweep_low_n1_w16_r035_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.35 | 3 | 0.9194 | 1.369 | 18.71 | 1.246 | 1.246 | 0.682 | D1 1.246 | 0.21 | 0.0003 | ok | `sweep_low_n1_w16_r035_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.35 | 3 | 1.1741 | 1.766 | 15.61 | 1.596 | 1.596 | 0.873 | D1 1.596 | 0.18 | 0.0001 | ok | `sweep_low_n1_w16_r035_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.35 | 4 | 1.1490 | 1.707 | 14.61 | 1.549 | 1.549 | 0.849 | D1 1.549 | 0.00 | 0.0001 | ok | `sweep_low_n1_w16_r035_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.35 | 5 | 1.1671 | 2.021 | 2.05 | 1.579 | 1.579 | 0.962 | D3 1.616 | -0.07 | 0.0043 | ok | `sweep_low_n1_w16_r035_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.35 | 5 | 1.1355 | 1.928 | 1.86 | 1.522 | 1.522 | 0.925 | D3 1.553 | 0.06 | 0.0039 | ok | `sweep_low_n1_w16_r035_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.38 | 4 | 0.8962 | 1.269 | 16.10 | 1.192 | 1.192 | 0.680 | D1 1.192 | -0.00 | 0.0001 | ok | `sweep_wide_n1_w16_r038_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.38 | 4 | 0.8977 | 1.312 | 17.22 | 1.208 | 1.208 | 0.695 | D1 1.208 | 0.00 | 0.0001 | ok | `sweep_wide_n1_w16_r038_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.38 | 3 | 1.1445 | 1.684 | 14.18 | 1.544 | 1.544 | 0.887 | D1 1.544 | 0.29 | 0.0001 | ok | `sweep_wide_n1_w16_r038_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.38 | 4 | 1.1190 | 1.625 | 13.24 | 1.498 | 1.498 | 0.861 | D1 1.498 | 0.01 | 0.0001 | ok | `sweep_wide_n1_w16_r038_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.38 | 6 | 1.1296 | 1.911 | 1.83 | 1.514 | 1.514 | 0.972 | D3 1.555 | -0.05 | 0.0037 | ok | `sweep_wide_n1_w16_r038_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.38 | 5 | 1.0986 | 1.822 | 1.66 | 1.458 | 1.458 | 0.934 | D3 1.493 | 0.07 | 0.0057 | ok | `sweep_wide_n1_w16_r038_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.40 | 4 | 0.8830 | 1.235 | 15.24 | 1.170 | 1.170 | 0.686 | D1 1.170 | 0.01 | 0.0001 | ok | `sweep_low_n1_w16_r040_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.40 | 4 | 0.8847 | 1.279 | 16.36 | 1.186 | 1.186 | 0.703 | D1 1.186 | 0.01 | 0.0001 | ok | `sweep_low_n1_w16_r040_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.40 | 4 | 1.1263 | 1.635 | 13.39 | 1.513 | 1.513 | 0.894 | D1 1.513 | 0.02 | 0.0001 | ok | `sweep_low_n1_w16_r040_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.40 | 4 | 1.1012 | 1.577 | 12.47 | 1.467 | 1.467 | 0.868 | D1 1.467 | 0.04 | 0.0001 | ok | `sweep_low_n1_w16_r040_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.40 | 6 | 1.1078 | 1.848 | 1.71 | 1.476 | 1.476 | 0.978 | D3 1.519 | -0.04 | 0.0044 | ok | `sweep_low_n1_w16_r040_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.40 | 5 | 1.0769 | 1.760 | 1.55 | 1.421 | 1.421 | 0.939 | D3 1.458 | -0.05 | 0.0199 | ok | `sweep_low_n1_w16_r040_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.8761 | 1.217 | 14.82 | 1.158 | 1.158 | 0.690 | D1 1.158 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w16_r041_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.8781 | 1.262 | 15.92 | 1.174 | 1.174 | 0.707 | D1 1.174 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w16_r041_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.1173 | 1.610 | 12.99 | 1.498 | 1.498 | 0.898 | D1 1.498 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w16_r041_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0921 | 1.553 | 12.08 | 1.452 | 1.452 | 0.872 | D1 1.452 | 0.04 | 0.0001 | ok | `sweep_mid_n1_w16_r041_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 5 | 1.0962 | 1.815 | 1.66 | 1.456 | 1.456 | 0.980 | D3 1.500 | -0.30 | 0.0245 | ok | `sweep_mid_n1_w16_r041_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 5 | 1.0663 | 1.730 | 1.50 | 1.403 | 1.403 | 0.942 | D3 1.441 | 0.10 | 0.0158 | ok | `sweep_mid_n1_w16_r041_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.42 | 4 | 0.8697 | 1.201 | 14.42 | 1.148 | 1.148 | 0.693 | D1 1.148 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w16_r042_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.42 | 4 | 0.8718 | 1.246 | 15.51 | 1.163 | 1.163 | 0.711 | D1 1.163 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w16_r042_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.42 | 4 | 1.1088 | 1.587 | 12.62 | 1.483 | 1.483 | 0.902 | D1 1.483 | 0.02 | 0.0001 | ok | `sweep_mid_n1_w16_r042_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.42 | 4 | 1.0836 | 1.530 | 11.73 | 1.437 | 1.437 | 0.875 | D1 1.437 | 0.05 | 0.0001 | ok | `sweep_mid_n1_w16_r042_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.42 | 6 | 1.0864 | 1.786 | 1.60 | 1.439 | 1.439 | 0.984 | D3 1.484 | -0.04 | 0.0050 | ok | `sweep_mid_n1_w16_r042_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.42 | 5 | 1.0557 | 1.701 | 1.45 | 1.385 | 1.385 | 0.944 | D3 1.424 | -0.15 | 0.0227 | ok | `sweep_mid_n1_w16_r042_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.45 | 4 | 0.8520 | 1.156 | 13.36 | 1.119 | 1.119 | 0.702 | D1 1.119 | 0.04 | 0.0001 | ok | `sweep_low_n1_w16_r045_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.45 | 4 | 0.8543 | 1.201 | 14.43 | 1.134 | 1.134 | 0.721 | D1 1.134 | 0.01 | 0.0001 | ok | `sweep_low_n1_w16_r045_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.45 | 4 | 1.0855 | 1.524 | 11.63 | 1.444 | 1.444 | 0.912 | D1 1.444 | 0.05 | 0.0001 | ok | `sweep_low_n1_w16_r045_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.45 | 4 | 1.0603 | 1.468 | 10.79 | 1.399 | 1.399 | 0.884 | D1 1.399 | 0.11 | 0.0001 | ok | `sweep_low_n1_w16_r045_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.45 | 10 | 1.0019 | 1.630 | 1.74 | 1.319 | 1.319 | 0.951 | D3 1.370 | -23.31 | 8.2562 | off target | `sweep_low_n1_w16_r045_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.45 | 10 | 0.9598 | 1.518 | 1.70 | 1.258 | 1.258 | 0.894 | D3 1.290 | -31.88 | 8.4639 | off target | `sweep_low_n1_w16_r045_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.50 | 4 | 0.8457 | 1.066 | 11.36 | 1.107 | 1.107 | 0.709 | D1 1.107 | 0.14 | 0.0001 | ok | `sweep_n1_w16_r050_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.50 | 4 | 0.8491 | 1.109 | 12.30 | 1.122 | 1.122 | 0.730 | D1 1.122 | 0.05 | 0.0002 | ok | `sweep_n1_w16_r050_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.50 | 4 | 1.0737 | 1.405 | 9.88 | 1.422 | 1.422 | 0.921 | D1 1.422 | 0.17 | 0.0001 | ok | `sweep_n1_w16_r050_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.50 | 5 | 1.0471 | 1.352 | 9.16 | 1.378 | 1.378 | 0.892 | D1 1.378 | -0.00 | 0.0001 | ok | `sweep_n1_w16_r050_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.50 | 10 | 0.9772 | 1.568 | 1.40 | 1.264 | 1.264 | 0.995 | D2 1.351 | -12.24 | 55.6713 | off target | `sweep_n1_w16_r050_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.50 | 10 | 0.9378 | 1.458 | 1.34 | 1.212 | 1.212 | 0.934 | D2 1.261 | -20.70 | 57.2663 | off target | `sweep_n1_w16_r050_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.60 | 5 | 0.7995 | 0.958 | 9.18 | 1.038 | 1.038 | 0.728 | D1 1.038 | -0.01 | 0.0001 | ok | `sweep_n1_w16_r060_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.60 | 4 | 0.8038 | 1.001 | 10.01 | 1.050 | 1.050 | 0.753 | D1 1.050 | 0.11 | 0.0004 | ok | `sweep_n1_w16_r060_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.60 | 5 | 1.0148 | 1.256 | 7.91 | 1.329 | 1.329 | 0.944 | D1 1.329 | -0.00 | 0.0002 | ok | `sweep_n1_w16_r060_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.60 | 5 | 0.9883 | 1.206 | 7.29 | 1.289 | 1.289 | 0.912 | D1 1.289 | -0.02 | 0.0001 | ok | `sweep_n1_w16_r060_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.60 | 10 | 0.9219 | 1.342 | 1.10 | 1.186 | 1.186 | 0.989 | D3 1.230 | -17.77 | 16.5785 | off target | `sweep_n1_w16_r060_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.60 | 10 | 0.8938 | 1.328 | 0.95 | 1.131 | 1.131 | 0.980 | D3 1.180 | -7.40 | 33.7925 | off target | `sweep_n1_w16_r060_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.70 | 5 | 0.7624 | 0.876 | 7.67 | 0.987 | 0.987 | 0.741 | D1 0.987 | -0.01 | 0.0001 | ok | `sweep_n1_w16_r070_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.70 | 4 | 0.7669 | 0.917 | 8.41 | 0.996 | 0.996 | 0.770 | D1 0.996 | 0.02 | 0.0005 | ok | `sweep_n1_w16_r070_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.70 | 5 | 0.9684 | 1.144 | 6.56 | 1.263 | 1.263 | 0.961 | D1 1.263 | -0.01 | 0.0002 | ok | `sweep_n1_w16_r070_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.70 | 5 | 0.9418 | 1.097 | 6.04 | 1.224 | 1.224 | 0.926 | D1 1.224 | -0.03 | 0.0001 | ok | `sweep_n1_w16_r070_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.70 | 10 | 0.8686 | 1.193 | 0.91 | 1.114 | 1.114 | 0.987 | D3 1.138 | -21.55 | 9.0805 | off target | `sweep_n1_w16_r070_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.70 | 10 | 0.8319 | 1.119 | 0.87 | 1.070 | 1.070 | 0.932 | D3 1.073 | -27.56 | 12.5237 | off target | `sweep_n1_w16_r070_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 24 um, 0.35 | 4 | 0.8709 | 1.189 | 14.13 | 1.130 | 1.130 | 0.638 | D1 1.130 | 0.00 | 0.0001 | ok | `sweep_mid_n1_w24_r035_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 24 um, 0.35 | 4 | 0.8690 | 1.225 | 15.00 | 1.141 | 1.141 | 0.650 | D1 1.141 | 0.00 | 0.0001 | ok | `sweep_mid_n1_w24_r035_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 24 um, 0.35 | 4 | 1.1111 | 1.575 | 12.43 | 1.464 | 1.464 | 0.829 | D1 1.464 | 0.02 | 0.0001 | ok | `sweep_mid_n1_w24_r035_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 24 um, 0.35 | 4 | 1.0890 | 1.525 | 11.66 | 1.422 | 1.422 | 0.806 | D1 1.422 | 0.03 | 0.0001 | ok | `sweep_mid_n1_w24_r035_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 24 um, 0.35 | 6 | 1.0899 | 1.775 | 1.58 | 1.425 | 1.425 | 0.894 | D3 1.489 | -0.04 | 0.0055 | ok | `sweep_mid_n1_w24_r035_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 24 um, 0.35 | 5 | 1.0643 | 1.702 | 1.45 | 1.377 | 1.377 | 0.863 | D3 1.438 | -0.03 | 0.0154 | ok | `sweep_mid_n1_w24_r035_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 24 um, 0.37 | 4 | 0.8570 | 1.153 | 13.30 | 1.107 | 1.107 | 0.644 | D1 1.107 | 0.01 | 0.0001 | ok | `sweep_mid_n1_w24_r037_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 24 um, 0.37 | 4 | 0.8553 | 1.190 | 14.16 | 1.118 | 1.118 | 0.657 | D1 1.118 | 0.01 | 0.0002 | ok | `sweep_mid_n1_w24_r037_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 24 um, 0.37 | 4 | 1.0924 | 1.524 | 11.64 | 1.432 | 1.432 | 0.836 | D1 1.432 | 0.03 | 0.0001 | ok | `sweep_mid_n1_w24_r037_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 24 um, 0.37 | 4 | 1.0703 | 1.476 | 10.91 | 1.391 | 1.391 | 0.813 | D1 1.391 | 0.06 | 0.0001 | ok | `sweep_mid_n1_w24_r037_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 24 um, 0.37 | 6 | 1.0670 | 1.710 | 1.47 | 1.386 | 1.386 | 0.899 | D3 1.452 | -0.07 | 0.0079 | ok | `sweep_mid_n1_w24_r037_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 24 um, 0.37 | 6 | 1.0419 | 1.639 | 1.35 | 1.340 | 1.340 | 0.868 | D3 1.401 | -0.03 | 0.0046 | ok | `sweep_mid_n1_w24_r037_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.30 | 4 | 0.8740 | 1.186 | 14.07 | 1.121 | 1.121 | 0.601 | D1 1.121 | -0.00 | 0.0001 | ok | `sweep_wide_n1_w32_r030_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.30 | 4 | 0.8694 | 1.216 | 14.78 | 1.129 | 1.129 | 0.609 | D1 1.129 | 0.00 | 0.0002 | ok | `sweep_wide_n1_w32_r030_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.30 | 4 | 1.1175 | 1.578 | 12.48 | 1.456 | 1.456 | 0.781 | D1 1.456 | 0.01 | 0.0001 | ok | `sweep_wide_n1_w32_r030_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.30 | 4 | 1.0973 | 1.534 | 11.79 | 1.418 | 1.418 | 0.761 | D1 1.418 | 0.01 | 0.0001 | ok | `sweep_wide_n1_w32_r030_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.30 | 6 | 1.1006 | 1.789 | 1.60 | 1.425 | 1.425 | 0.838 | D3 1.507 | -0.02 | 0.0054 | ok | `sweep_wide_n1_w32_r030_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.30 | 5 | 1.0775 | 1.722 | 1.49 | 1.380 | 1.380 | 0.811 | D3 1.459 | -0.02 | 0.0099 | ok | `sweep_wide_n1_w32_r030_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.33 | 4 | 0.8524 | 1.131 | 12.79 | 1.085 | 1.085 | 0.609 | D1 1.085 | 0.00 | 0.0001 | ok | `sweep_wide_n1_w32_r033_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.33 | 4 | 0.8482 | 1.162 | 13.50 | 1.093 | 1.093 | 0.619 | D1 1.093 | 0.00 | 0.0002 | ok | `sweep_wide_n1_w32_r033_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.33 | 4 | 1.0881 | 1.498 | 11.25 | 1.406 | 1.406 | 0.791 | D1 1.406 | 0.03 | 0.0001 | ok | `sweep_wide_n1_w32_r033_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.33 | 4 | 1.0679 | 1.455 | 10.60 | 1.368 | 1.368 | 0.770 | D1 1.368 | 0.05 | 0.0001 | ok | `sweep_wide_n1_w32_r033_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.33 | 6 | 1.0641 | 1.685 | 1.42 | 1.363 | 1.363 | 0.845 | D3 1.447 | -0.07 | 0.0088 | ok | `sweep_wide_n1_w32_r033_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.33 | 6 | 1.0417 | 1.621 | 1.32 | 1.321 | 1.321 | 0.818 | D3 1.401 | -0.02 | 0.0053 | ok | `sweep_wide_n1_w32_r033_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.36 | 4 | 0.8315 | 1.078 | 11.62 | 1.050 | 1.050 | 0.618 | D1 1.050 | 0.03 | 0.0001 | ok | `sweep_wide_n1_w32_r036_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 32 um, 0.36 | 4 | 0.8275 | 1.110 | 12.31 | 1.058 | 1.058 | 0.628 | D1 1.058 | 0.01 | 0.0003 | ok | `sweep_wide_n1_w32_r036_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.36 | 4 | 1.0598 | 1.423 | 10.14 | 1.359 | 1.359 | 0.800 | D1 1.359 | 0.09 | 0.0002 | ok | `sweep_wide_n1_w32_r036_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 32 um, 0.36 | 4 | 1.0397 | 1.380 | 9.53 | 1.321 | 1.321 | 0.779 | D1 1.321 | 0.14 | 0.0001 | ok | `sweep_wide_n1_w32_r036_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.36 | 10 | 0.9438 | 1.509 | 1.72 | 1.195 | 1.195 | 0.808 | D3 1.282 | -33.62 | 54.9954 | off target | `sweep_wide_n1_w32_r036_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 32 um, 0.36 | 2 | 0.9175 | 1.650 | 1.36 | 1.117 | 1.117 | 0.856 | D2 1.388 | 0.22 | 72.3232 | unsettled | `sweep_wide_n1_w32_r036_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.20 | 3 | 0.8912 | 1.210 | 14.61 | 1.124 | 1.124 | 0.530 | D3 1.128 | 0.30 | 0.0001 | ok | `sweep_wide_n1_w64_r020_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.20 | 3 | 0.8802 | 1.223 | 14.92 | 1.120 | 1.120 | 0.531 | D3 1.133 | 0.25 | 0.0006 | ok | `sweep_wide_n1_w64_r020_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.20 | 3 | 1.1477 | 1.634 | 13.36 | 1.473 | 1.473 | 0.693 | D3 1.496 | 0.12 | 0.0001 | ok | `sweep_wide_n1_w64_r020_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.20 | 3 | 1.1313 | 1.600 | 12.80 | 1.442 | 1.442 | 0.676 | D3 1.461 | 0.22 | 0.0001 | ok | `sweep_wide_n1_w64_r020_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.20 | 5 | 1.1457 | 1.883 | 1.78 | 1.461 | 1.461 | 0.738 | D3 1.583 | -0.03 | 0.0060 | ok | `sweep_wide_n1_w64_r020_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.20 | 5 | 1.1268 | 1.827 | 1.67 | 1.425 | 1.425 | 0.717 | D3 1.541 | -0.02 | 0.0042 | ok | `sweep_wide_n1_w64_r020_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.23 | 4 | 0.8634 | 1.137 | 12.93 | 1.074 | 1.074 | 0.539 | D3 1.086 | 0.00 | 0.0001 | ok | `sweep_wide_n1_w64_r023_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.23 | 4 | 0.8531 | 1.153 | 13.29 | 1.072 | 1.072 | 0.542 | D3 1.092 | 0.00 | 0.0003 | ok | `sweep_wide_n1_w64_r023_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.23 | 4 | 1.1088 | 1.525 | 11.66 | 1.403 | 1.403 | 0.704 | D3 1.434 | 0.01 | 0.0001 | ok | `sweep_wide_n1_w64_r023_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.23 | 4 | 1.0921 | 1.491 | 11.14 | 1.372 | 1.372 | 0.686 | D3 1.400 | 0.02 | 0.0001 | ok | `sweep_wide_n1_w64_r023_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.23 | 5 | 1.0961 | 1.739 | 1.52 | 1.375 | 1.375 | 0.746 | D3 1.502 | -0.11 | 0.0275 | ok | `sweep_wide_n1_w64_r023_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.23 | 5 | 1.0780 | 1.687 | 1.43 | 1.341 | 1.341 | 0.724 | D3 1.462 | -0.02 | 0.0097 | ok | `sweep_wide_n1_w64_r023_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.26 | 4 | 0.8390 | 1.074 | 11.54 | 1.032 | 1.032 | 0.548 | D3 1.049 | 0.01 | 0.0001 | ok | `sweep_wide_n1_w64_r026_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.26 | 4 | 0.8291 | 1.092 | 11.92 | 1.030 | 1.030 | 0.551 | D3 1.056 | 0.01 | 0.0003 | ok | `sweep_wide_n1_w64_r026_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.26 | 4 | 1.0750 | 1.433 | 10.29 | 1.344 | 1.344 | 0.713 | D3 1.381 | 0.04 | 0.0002 | ok | `sweep_wide_n1_w64_r026_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.26 | 4 | 1.0582 | 1.399 | 9.81 | 1.313 | 1.313 | 0.695 | D3 1.347 | 0.05 | 0.0001 | ok | `sweep_wide_n1_w64_r026_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.26 | 6 | 1.0542 | 1.619 | 1.31 | 1.305 | 1.305 | 0.752 | D3 1.433 | -0.06 | 0.0116 | ok | `sweep_wide_n1_w64_r026_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.26 | 6 | 1.0366 | 1.570 | 1.23 | 1.271 | 1.271 | 0.731 | D3 1.395 | -0.02 | 0.0075 | ok | `sweep_wide_n1_w64_r026_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.30 | 4 | 0.8105 | 1.002 | 10.04 | 0.984 | 0.984 | 0.558 | D3 1.006 | 0.07 | 0.0002 | ok | `sweep_low_n1_w64_r030_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.30 | 4 | 0.8010 | 1.022 | 10.44 | 0.983 | 0.983 | 0.562 | D3 1.014 | 0.03 | 0.0005 | ok | `sweep_low_n1_w64_r030_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.30 | 4 | 1.0361 | 1.329 | 8.84 | 1.278 | 1.278 | 0.724 | D3 1.320 | 0.16 | 0.0003 | ok | `sweep_low_n1_w64_r030_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.30 | 4 | 1.0195 | 1.296 | 8.40 | 1.246 | 1.246 | 0.705 | D3 1.287 | 0.23 | 0.0001 | ok | `sweep_low_n1_w64_r030_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.30 | 7 | 1.0071 | 1.488 | 1.11 | 1.228 | 1.228 | 0.760 | D3 1.356 | -0.01 | 0.0132 | ok | `sweep_low_n1_w64_r030_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.30 | 6 | 0.9902 | 1.441 | 1.04 | 1.195 | 1.195 | 0.739 | D3 1.320 | 0.03 | 0.0119 | ok | `sweep_low_n1_w64_r030_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.35 | 4 | 0.7791 | 0.925 | 8.54 | 0.933 | 0.933 | 0.568 | D3 0.959 | 0.24 | 0.0002 | ok | `sweep_low_n1_w64_r035_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.35 | 4 | 0.7697 | 0.946 | 8.94 | 0.932 | 0.932 | 0.574 | D3 0.967 | 0.05 | 0.0007 | ok | `sweep_low_n1_w64_r035_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.35 | 5 | 0.9935 | 1.218 | 7.44 | 1.209 | 1.209 | 0.735 | D3 1.253 | -0.01 | 0.0004 | ok | `sweep_low_n1_w64_r035_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.35 | 5 | 0.9770 | 1.186 | 7.05 | 1.177 | 1.177 | 0.716 | D3 1.221 | -0.01 | 0.0001 | ok | `sweep_low_n1_w64_r035_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.35 | 10 | 0.8597 | 1.344 | 1.28 | 1.020 | 1.020 | 0.746 | D2 1.237 | -28.95 | 19.8582 | off target | `sweep_low_n1_w64_r035_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.35 | 10 | 0.8562 | 1.243 | 1.23 | 1.017 | 1.017 | 0.708 | D3 1.132 | -37.26 | 30.4871 | off target | `sweep_low_n1_w64_r035_cold_+3dbm_100000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.40 | 5 | 0.7510 | 0.858 | 7.37 | 0.889 | 0.889 | 0.576 | D3 0.917 | -0.01 | 0.0003 | ok | `sweep_low_n1_w64_r040_ff_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 64 um, 0.40 | 4 | 0.7419 | 0.880 | 7.74 | 0.889 | 0.889 | 0.584 | D3 0.925 | 0.03 | 0.0011 | ok | `sweep_low_n1_w64_r040_hot_+0dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.40 | 5 | 0.9567 | 1.125 | 6.34 | 1.151 | 1.151 | 0.744 | D3 1.195 | -0.02 | 0.0005 | ok | `sweep_low_n1_w64_r040_ss_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 64 um, 0.40 | 5 | 0.9405 | 1.094 | 6.00 | 1.119 | 1.119 | 0.724 | D3 1.165 | -0.04 | 0.0002 | ok | `sweep_low_n1_w64_r040_cold_+3dbm_10000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.40 | 10 | 0.8330 | 1.290 | 0.95 | 0.968 | 0.968 | 0.781 | D2 1.184 | -11.77 | 30.7216 | off target | `sweep_low_n1_w64_r040_ss_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 64 um, 0.40 | 10 | 0.8371 | 1.187 | 0.90 | 0.976 | 0.976 | 0.739 | D3 1.111 | -21.26 | 17.8233 | off target | `sweep_low_n1_w64_r040_cold_+3dbm_100000` |

## Step 3, best points at every corner

The point 16 um, 0.41 is the best found that meets the stress rows at the binding corners. It was run at all five corners together with 12 um, 0.45, the nearest point that meets the PCE row. Its worst figures are 14.82 % PCE (ff, 0 dBm) and 1.500 V Vds (D3, ss, +3 dBm, 100 kOhm). PCE is higher at the other corners (15.92 % hot, 16.22 % tt, 16.71 % cold, 17.61 % ss), and the valid stress runs at tt, ff and hot are below the ss figures.

At 100 kOhm the tt, ff and hot runs missed their power after ten transients, so they give no result.

| Sizes | Lowest PCE at 0 dBm (%) | Highest Vds at +3 dBm (V) | Highest Vgs at +3 dBm (V) | Runs void | Both rows met |
|---|---|---|---|---|---|
| n1 shunt 12 um, 0.45 | 15.32 (ff) | D1 1.521 (ss, 10 kOhm) | D1 1.521 (ss, 10 kOhm) | 3 | no |
| n1 shunt 16 um, 0.41 | 14.82 (ff) | D3 1.500 (ss, 100 kOhm) | D3 1.500 (ss, 100 kOhm) | 3 | no |

| Corner | Condition | Sizes | Runs | vp (V) | Vout (V) | PCE (%) | D1 Vds (V) | Shunt Vds (V) | Shunt Vgs (V) | Worst Vds (V) | pabs error (%) | settle error (%) | Status | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.9420 | 1.292 | 16.70 | 1.272 | 1.272 | 0.759 | D1 1.272 | 0.00 | 0.0001 | ok | `corners_n1_w12_r045_tt_+0dbm_10000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.8806 | 1.238 | 15.32 | 1.177 | 1.177 | 0.724 | D1 1.177 | 0.01 | 0.0001 | ok | `corners_n1_w12_r045_ff_+0dbm_10000` |
| ss | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 3 | 1.0033 | 1.343 | 18.04 | 1.363 | 1.363 | 0.792 | D1 1.363 | 0.04 | 0.0002 | ok | `corners_n1_w12_r045_ss_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.8850 | 1.287 | 16.56 | 1.195 | 1.195 | 0.746 | D1 1.195 | 0.01 | 0.0001 | ok | `corners_n1_w12_r045_hot_+0dbm_10000` |
| cold | +0 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 3 | 0.9844 | 1.308 | 17.09 | 1.331 | 1.331 | 0.774 | D1 1.331 | 0.06 | 0.0001 | ok | `corners_n1_w12_r045_cold_+0dbm_10000` |
| tt | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.0609 | 1.573 | 12.40 | 1.421 | 1.421 | 0.908 | D1 1.421 | 0.03 | 0.0001 | ok | `corners_n1_w12_r045_tt_+3dbm_10000` |
| ff | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.9994 | 1.510 | 11.42 | 1.319 | 1.319 | 0.869 | D1 1.319 | 0.02 | 0.0001 | ok | `corners_n1_w12_r045_ff_+3dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.1244 | 1.638 | 13.45 | 1.521 | 1.521 | 0.947 | D1 1.521 | 0.01 | 0.0001 | ok | `corners_n1_w12_r045_ss_+3dbm_10000` |
| hot | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.0181 | 1.597 | 12.79 | 1.362 | 1.362 | 0.910 | D1 1.362 | 0.00 | 0.0001 | ok | `corners_n1_w12_r045_hot_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.0969 | 1.576 | 12.45 | 1.473 | 1.473 | 0.916 | D1 1.473 | 0.03 | 0.0001 | ok | `corners_n1_w12_r045_cold_+3dbm_10000` |
| tt | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 10 | 1.0020 | 1.702 | 1.74 | 1.329 | 1.329 | 0.960 | D3 1.379 | -16.38 | 1.5037 | off target | `corners_n1_w12_r045_tt_+3dbm_100000` |
| ff | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 10 | 0.9625 | 1.669 | 1.48 | 1.248 | 1.248 | 0.939 | D3 1.332 | -5.54 | 0.6664 | off target | `corners_n1_w12_r045_ff_+3dbm_100000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 5 | 1.1072 | 1.857 | 1.73 | 1.483 | 1.483 | 1.045 | D3 1.519 | -0.16 | 0.0167 | ok | `corners_n1_w12_r045_ss_+3dbm_100000` |
| hot | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 10 | 0.9963 | 1.828 | 1.68 | 1.311 | 1.311 | 1.015 | D3 1.420 | -0.37 | 0.5786 | unsettled | `corners_n1_w12_r045_hot_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 5 | 1.0728 | 1.760 | 1.55 | 1.424 | 1.424 | 0.998 | D3 1.452 | 0.16 | 0.0134 | ok | `corners_n1_w12_r045_cold_+3dbm_100000` |
| tt | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.9388 | 1.274 | 16.22 | 1.254 | 1.254 | 0.726 | D1 1.254 | 0.00 | 0.0001 | ok | `corners_n1_w16_r041_tt_+0dbm_10000` |
| ff | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.8761 | 1.217 | 14.82 | 1.158 | 1.158 | 0.690 | D1 1.158 | 0.01 | 0.0001 | ok | `corners_n1_w16_r041_ff_+0dbm_10000` |
| ss | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 3 | 1.0013 | 1.327 | 17.61 | 1.345 | 1.345 | 0.760 | D1 1.345 | 0.01 | 0.0002 | ok | `corners_n1_w16_r041_ss_+0dbm_10000` |
| hot | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.8781 | 1.262 | 15.92 | 1.174 | 1.174 | 0.707 | D1 1.174 | 0.01 | 0.0001 | ok | `corners_n1_w16_r041_hot_+0dbm_10000` |
| cold | +0 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 3 | 0.9832 | 1.292 | 16.71 | 1.313 | 1.313 | 0.743 | D1 1.313 | -0.03 | 0.0001 | ok | `corners_n1_w16_r041_cold_+0dbm_10000` |
| tt | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0531 | 1.544 | 11.94 | 1.398 | 1.398 | 0.859 | D1 1.398 | 0.04 | 0.0001 | ok | `corners_n1_w16_r041_tt_+3dbm_10000` |
| ff | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.9905 | 1.478 | 10.94 | 1.294 | 1.294 | 0.820 | D1 1.294 | 0.04 | 0.0001 | ok | `corners_n1_w16_r041_ff_+3dbm_10000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.1173 | 1.610 | 12.99 | 1.498 | 1.498 | 0.898 | D1 1.498 | 0.01 | 0.0001 | ok | `corners_n1_w16_r041_ss_+3dbm_10000` |
| hot | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0053 | 1.556 | 12.14 | 1.333 | 1.333 | 0.854 | D1 1.333 | 0.01 | 0.0001 | ok | `corners_n1_w16_r041_hot_+3dbm_10000` |
| cold | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0921 | 1.553 | 12.08 | 1.452 | 1.452 | 0.872 | D1 1.452 | 0.04 | 0.0001 | ok | `corners_n1_w16_r041_cold_+3dbm_10000` |
| tt | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 10 | 0.9797 | 1.642 | 1.75 | 1.289 | 1.289 | 0.890 | D3 1.345 | -22.56 | 2.3389 | off target | `corners_n1_w16_r041_tt_+3dbm_100000` |
| ff | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 10 | 0.9430 | 1.611 | 1.45 | 1.215 | 1.215 | 0.869 | D3 1.300 | -10.06 | 0.8421 | off target | `corners_n1_w16_r041_ff_+3dbm_100000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 5 | 1.0962 | 1.815 | 1.66 | 1.456 | 1.456 | 0.980 | D3 1.500 | -0.30 | 0.0245 | ok | `corners_n1_w16_r041_ss_+3dbm_100000` |
| hot | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 10 | 0.9709 | 1.764 | 1.61 | 1.265 | 1.265 | 0.938 | D3 1.384 | -3.23 | 1.5844 | off target | `corners_n1_w16_r041_hot_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 5 | 1.0663 | 1.730 | 1.50 | 1.403 | 1.403 | 0.942 | D3 1.441 | 0.10 | 0.0158 | ok | `corners_n1_w16_r041_cold_+3dbm_100000` |

## Longer runs at 100 kOhm

The void runs of step 3 come from the run length, not from the block. The bench sets it from Cout times RLoad parallel to an Rout estimate of 3 kOhm, and with a clamp at n1 the output settles more slowly at 100 kOhm. The search then steps Vp while Vout is still moving and ends at ten transients. The runs below use `rect_n1.sp` with `rout=30k` (about eight times the run length) and nothing else changed. They settle in 3 to 5 transients.

At tt, ff and hot both points meet the stress rows with margin (1.413 V and 1.430 V at most). At ss, 100 kOhm the longer run of 16 um, 0.41 gives 1.502 V for D3, 2 mV above the limit, against 1.500 V from the bench's run length. The point sits on the limit within the power tolerance of the search.

| Sizes | Lowest PCE at 0 dBm (%) | Highest Vds at +3 dBm (V) | Highest Vgs at +3 dBm (V) | Runs void | Both rows met |
|---|---|---|---|---|---|
| n1 shunt 12 um, 0.45 | - | D3 1.430 (tt, 100 kOhm) | D3 1.430 (tt, 100 kOhm) | 0 | no |
| n1 shunt 16 um, 0.41 | - | D3 1.502 (ss, 100 kOhm) | D3 1.502 (ss, 100 kOhm) | 0 | no |

| Corner | Condition | Sizes | Runs | vp (V) | Vout (V) | PCE (%) | D1 Vds (V) | Shunt Vds (V) | Shunt Vgs (V) | Worst Vds (V) | pabs error (%) | settle error (%) | Status | Run folder |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 4 | 1.0384 | 1.770 | 1.57 | 1.372 | 1.372 | 0.996 | D3 1.430 | 0.11 | 0.0001 | ok | `corners_long_n1_w12_r045_tt_+3dbm_100000` |
| ff | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 4 | 0.9753 | 1.689 | 1.43 | 1.264 | 1.264 | 0.949 | D3 1.348 | 0.02 | 0.0001 | ok | `corners_long_n1_w12_r045_ff_+3dbm_100000` |
| hot | +3 dBm, 100 kOhm | n1 shunt 12 um, 0.45 | 3 | 0.9993 | 1.825 | 1.67 | 1.316 | 1.316 | 1.014 | D3 1.420 | 0.20 | 0.0001 | ok | `corners_long_n1_w12_r045_hot_+3dbm_100000` |
| ss | +3 dBm, 10 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.1173 | 1.610 | 12.99 | 1.498 | 1.498 | 0.898 | D1 1.498 | 0.01 | 0.0001 | ok | `corners_long_n1_w16_r041_ss_+3dbm_10000` |
| tt | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0283 | 1.731 | 1.50 | 1.347 | 1.347 | 0.934 | D3 1.413 | 0.25 | 0.0001 | ok | `corners_long_n1_w16_r041_tt_+3dbm_100000` |
| ff | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.9641 | 1.648 | 1.36 | 1.238 | 1.238 | 0.888 | D3 1.329 | 0.06 | 0.0001 | ok | `corners_long_n1_w16_r041_ff_+3dbm_100000` |
| ss | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 4 | 1.0972 | 1.817 | 1.65 | 1.457 | 1.457 | 0.981 | D3 1.502 | 0.26 | 0.0001 | ok | `corners_long_n1_w16_r041_ss_+3dbm_100000` |
| hot | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 4 | 0.9820 | 1.768 | 1.57 | 1.281 | 1.281 | 0.939 | D3 1.391 | 0.01 | 0.0001 | ok | `corners_long_n1_w16_r041_hot_+3dbm_100000` |
| cold | +3 dBm, 100 kOhm | n1 shunt 16 um, 0.41 | 5 | 1.0661 | 1.730 | 1.50 | 1.403 | 1.403 | 0.942 | D3 1.440 | -0.01 | 0.0001 | ok | `corners_long_n1_w16_r041_cold_+3dbm_100000` |

## Outcome

The shunt at n1 does not close the window at the committed diode and capacitor sizes. The best point (16 um, ratio 0.41) meets the stress rows to within 2 mV and misses the PCE row by 0.18 % at ff. On stress it is far better than the committed shunt at VOUT, which gives 17.72 % at ff with 2.092 V at ss.

The study does not support the premise that D1's reverse peak at 0 dBm is already near 1.4 to 1.5 V where the PCE row needs it. With the shunt at n1, the PCE row is met at ff with D1 at 1.177 V (12 um, 0.45). What binds is the spread between the corners. The PCE row needs Vout of at least 1.225 V at 0 dBm, 10 kOhm, and ff is the corner where the shunt conducts most. The stress rows bind at ss, where the shunt conducts least. For 16 um, 0.41 Vout at 0 dBm, 10 kOhm is 1.217 V at ff and 1.327 V at ss, so the clamp level of a gate that follows VOUT moves by about 0.11 V between these corners. On this reading the spread of the clamp, not D1 at 0 dBm, uses up the window.

These were not run: other shunt lengths, diode sizes and stage capacitors together with the shunt at n1, the crossings, mismatch samples, and the extracted netlist.

## Bench observations

- With the shunt at n1 and a hard clamp, 23 runs at 100 kOhm were void. 21 missed their power after ten transients and 2 ended with an unsettled output. The runs that were repeated with `rout=30k` settled, so the run length from `rout=3k` is the likely cause. If a limiter at n1 is adopted, the bench's Rout estimate must follow it.
- One run (32 um, 0.36, cold, +3 dBm, 100 kOhm) stopped after 2 transients with its power on target and a settle error of 72 %. The search stops on a power measured on an unsettled window, and the settled row is what catches it.
- In the void runs whose logs were read (16 um, 0.50, ss and 4 um, 0.70, cold), Vp changed by less than 0.2 % over the last five transients while the measured power rose run by run.
- The stored start table (`benches/rect_start.sp`) fits the committed block. The valid variant runs took 2 to 7 transients, most of them 3 to 5.
