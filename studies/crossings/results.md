# Corner crossings

The specification holds each block at five corners: tt, ff with bcs passives and ss with wcs passives at 27 C, and tt at 125 C and at -40 C. Its ranges also cross where none of the five lies. This study runs every condition of the specification once on the extracted netlist at four such crossings, listed in `corners.toml`:

| Crossing | Transistors | Passives | Temperature |
|---|---|---|---|
| ss_cold | ss | wcs | -40 C |
| ff_hot | ff | bcs | 125 C |
| ff_wcs | ff | wcs | 27 C |
| ss_bcs | ss | bcs | 27 C |

It was made with

    make crossings DESIGNS=dickson2 WORKERS=3

which runs `benches/corners.py` with `--corners studies/crossings/corners.toml` on `build/extracted/dickson2.spice` and the committed start table. This run is of the driven limiter, trial 12 of study `dickson2_driven_limiter`, with the bench lines of commit 41c6e9c (a lead of three output time constants at +3 dBm into 10 kOhm, a first slope of 20 for every step of the search; commit 9c887da later kept that slope to runs within twice their target power). Its 16 runs took 75 minutes on 3 cores, stopped by signal for 40 minutes of it while a CI run held the machine, and shared the rest with sign-off faults and a Monte Carlo run. Every run is in `dickson2.csv`. The earlier run of trial 16 of study `dickson2_n1`, the sizes before, is described at the end.

## Result

| Row | Limit | Worst at the five corners | Worst at the crossings |
|---|---|---|---|
| pce | at least 15 % | 16.96 % (ff) | 14.68 % (ff_wcs), missed |
| vout_low_power | at least 0.4 V | 0.736 V (cold) | 0.684 V (ss_bcs) |
| ripple | at most 20 mV | 7.88 mV (hot) | 9.03 mV (ss_bcs) |
| vds_peak | at most 1.5 V | 1.441 V (ss, +3 dBm, 10 kOhm) | 1.516 V (ss_bcs, +3 dBm, 10 kOhm), missed |
| vgs_peak | at most 1.65 V | 1.441 V (ss) | 1.516 V (ss_bcs) |
| on_target_stress | within 1 % | met | 41.2 % under at ss_cold, +3 dBm, 100 kOhm, missed |

The figures at the five corners are those of the sign-off run of 41c6e9c (Sizer guide, "Fifth step: the driven limiter's restart"). The other power and settling rows of the bench were met at every crossing.

The driven limiter moves the worst crossings. The loads of its sense stage and inverter are `rppd`, so the passives' corner moves the clamp together with the transistors' corner; how much each contributes was not separated. Fast transistors with wcs passives give the least PCE, 14.68 % at 0 dBm, 10 kOhm: the clamp holds Vout at 1.211 V there, against 1.298 V at ff, and takes the rest of the absorbed power; slow transistors with bcs passives give the highest clamp, 1.648 V of Vout at +3 dBm, 10 kOhm and 1.516 V of peak Vds on D1, 16 mV over the row. At ss_cold, +3 dBm, 100 kOhm the search ended after its ten runs 41.2 % under its power, so the peaks of that run (1.372 V) are not judged at their power. Behind a 50 Ohm source the limiter loop at ss_cold and ss_bcs, +3 dBm, 100 kOhm is failing to settle, and oscillates. The block was not mended for these. The five corners of the specification meet every row, and the window of the driven clamp between the PCE row at ff and the Vds row at ss leaves 59 mV of peak Vds and 1.96 points of PCE at the corners, less than the crossings move them. All three misses stand in `signoff/pending` under `corners:crossings`.

## dickson1 and dickson3

`make crossings` runs every block of the Makefile's designs. `dickson3` was run with `make crossings DESIGNS=dickson3 WORKERS=8` on the work tree of 2f9461c, at the lowest priority beside two sizer studies, and its 16 runs took 1516 s. `dickson1` was run with `make crossings DESIGNS=dickson1 WORKERS=4` on the work tree that added the block, and took 107 s. Every run is in `dickson1.csv` and `dickson3.csv`. The five corners are those of the sign-off runs named in the README's table of blocks.

| Row | Limit | `dickson1`, five corners | `dickson1`, crossings | `dickson3`, five corners | `dickson3`, crossings |
|---|---|---|---|---|---|
| pce | at least 15 % | 4.00 % (ff), missed | 3.91 % (ff_wcs), missed | 21.71 % (ff) | 21.94 % (ff_wcs) |
| vout_low_power | at least 0.4 V | 0.411 V (ff) | 0.381 V (ff_hot), missed | 0.998 V | 0.963 V (ff_hot) |
| ripple | at most 20 mV | 2.37 mV (ff) | 2.60 mV (ss_bcs) | 6.64 mV | 7.43 mV (ss_bcs) |
| vds_peak | at most 1.5 V | 1.405 V (ss, +3 dBm, 100 kOhm) | 1.424 V (ss_cold, +3 dBm, 10 kOhm) | 1.475 V (ss, +3 dBm, 100 kOhm) | 1.483 V (ss_cold, +3 dBm, 100 kOhm) |
| vgs_peak | at most 1.65 V | 1.405 V | 1.424 V | 1.475 V | 1.483 V |

`dickson1` misses the low-power row at fast and hot by 19 mV. Its divider of 63 kOhm loads VOUT as much as half of the 100 kOhm load, and fast, hot devices give the least Vout at -10 dBm, as ff does at the five corners, where the row holds by 11 mV. The PCE row is out of reach for one stage at any corner (dickson2 first sizes, "The window of one stage"). `dickson3` meets every row of the specification at every crossing, with 17 mV of peak Vds to spare at ss_cold. Its run at ss_cold, -10 dBm, 100 kOhm landed 1.95 % above its power, outside the bench's 1 % band, because it started from the tt entry of the start table and its search ended at the count of runs. That run's Vout is therefore taken at 2 % more power than the row's. Both misses stand in `signoff/pending` under `corners:crossings`.

## dickson2 with the sizes of trial 16

These were the committed sizes of `dickson2` before the fifth step. Their table was replaced by the run above and is in the history of `dickson2.csv` at commit 9c887da and earlier.

The run of the earlier sizes was made with

    make crossings WORKERS=8

which runs `benches/corners.py` with `--corners studies/crossings/corners.toml` on `build/extracted/dickson2.spice` and the committed start table. The 16 runs took 6 min 42 s on 8 cores, in the work tree of the commit that added this report, with the sizes of trial 16 of study `dickson2_n1`. Every run is in `dickson2.csv`.


| Row | Limit | Worst at the five corners | Worst at the crossings |
|---|---|---|---|
| pce | at least 15 % | 18.27 % (ff) | 18.39 % (ff_wcs) |
| vout_low_power | at least 0.4 V | 0.892 V (ff) | 0.841 V (ff_hot) |
| ripple | at most 20 mV | 7.09 mV (ff) | 8.13 mV (ss_bcs) |
| vds_peak | at most 1.5 V | 1.649 V (ss, +3 dBm, 100 kOhm) | 1.652 V (ss_cold, +3 dBm, 100 kOhm) |
| vgs_peak | at most 1.65 V | 1.649 V (ss) | 1.652 V (ss_cold), missed |

The figures at the five corners are those of the CI run of `signoff run signoff/dickson2.toml` on the commit that added the own layout checks. The power and settling rows of the bench were met at every crossing.

Slow and cold is the worst crossing for stress, as ss is at the five corners, and its worst peak is on D3 at +3 dBm into 100 kOhm, as at ss. The Vgs row, which the five corners meet by 1.4 mV, misses by 2 mV at ss_cold, and ss_bcs comes within 5 mV of it. The block was not mended for this. The Vgs peak of D3 is its Vds peak, because its gate is on its drain, and the Vds row is already out of reach at ss after three recorded attempts (Sizer guide, "Three attempts at the stress rows"). No re-sizing for the 2 mV of the Vgs row was tried. Both misses stand in `signoff/pending` under `corners:crossings`, and ss_cold is not a corner of the specification. The lowest PCE stays at ff with bcs passives, and ff with wcs passives comes 0.12 points above it.
