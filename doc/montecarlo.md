# Monte Carlo

signoff judges the mismatch row `pce_mc` (PCE of every sample at least 12 % at tt, 0 dBm, 10 kOhm) on 40 samples. A longer run shows how far the block sits from that row and how wide its spread is. You start it with

    make montecarlo SAMPLES=300 SEED=1

which extracts the block with `signoff extract` where the extracted netlist is out of date and then runs `benches/montecarlo.py`. Each sample is one run of the rect bench on the block's extracted netlist (`build/extracted/dickson2.spice` and so on), with the kit's mismatch sections (`mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`) and `.option seed` set to SEED for the first sample and one more for each next one, as signoff seeds its own samples. The bench starts from the committed start table, runs on one ngspice thread, and WORKERS runs go at once (default: every core). A line is printed as each sample ends. The table of every sample goes to `studies/montecarlo/NAME.csv`, and the script then prints the worst sample, the mean, the standard deviation (over n - 1) and the count below the row's limit. `python3 benches/montecarlo.py designs/dickson2.toml --table studies/montecarlo/dickson2.csv` prints the same summary again from the table.

## dickson2

### The driven limiter

`dickson2` is now trial 12 of study `dickson2_driven_limiter`, with the driven limiter (Sizer guide, "Fifth step: the driven limiter's restart"). Its samples were run as two runs of `benches/montecarlo.py` with the arguments that `make montecarlo` gives, on the work tree and the extracted netlist of 9c887da: `--samples 50 --seed 1` and `--samples 50 --seed 51`, each with 2 workers on cores shared with the 8-core CI run, the corner crossings and the limiter step bench. `studies/montecarlo/dickson2.csv` joins their two tables, seeds 1 to 50 and 51 to 100, and its summary was printed by `benches/montecarlo.py --table`. Each sample took two to four transients, against one or two for trial 16, so a sample costs about 100 core-seconds against 38, and the 300 samples that this guide asks for were not run in this session.

| Figure | Value |
|---|---|
| Samples | 100 (seeds 1 to 100) |
| Worst sample | 17.805 % (seed 3) |
| Mean | 19.672 % |
| Standard deviation | 0.644 % |
| Samples below 12 % | 0 |
| Largest absorbed-power error | 0.50 %, within the bench's 0.5 % |
| Time | 2816 s and 2820 s, each on 2 shared cores |

The worst sample sits 5.8 points above the row. The spread is nearly six times that of trial 16's 300 samples (0.111 %), because the clamp conducts already at 0 dBm and mismatch moves its threshold. Seeds 1 to 40 were compared, seed by seed, with the 40 samples of `pce_mc` in the 8-core CI run of 9c887da on the same extracted netlist: every seed agrees within 0.0033 points (seed 20), the worst is 17.805 % on seed 3 in both, and the means (19.626 %) and standard deviations (0.604 %) agree to the third decimal.

### The sizes of trial 16

The sizes before the fifth step were trial 16 of study `dickson2_n1`. The run of `make montecarlo SAMPLES=300 SEED=1 WORKERS=8`, made in the work tree of the commit that added this guide, took 1423 s on 8 cores. Its table was replaced by the one above and is in the history of `studies/montecarlo/dickson2.csv` at commit 0827978 and earlier:

| Figure | Value |
|---|---|
| Samples | 300 (seeds 1 to 300) |
| Worst sample | 19.544 % (seed 232) |
| Mean | 19.828 % |
| Standard deviation | 0.111 % |
| Samples below 12 % | 0 |
| Largest absorbed-power error | 0.49 %, within the bench's 0.5 % |

The worst sample is 7.5 points above the row, about 68 standard deviations. Mismatch moves PCE far less than the process corners do, which take it from 18.27 % (ff) to 21.45 % over the five corners in the CI run of signoff named below.

#### Against the samples of signoff

The first 40 samples use the seeds of signoff's own 40. They were compared, seed by seed, with the 40 runs of `pce_mc` in the CI run of `signoff run signoff/dickson2.toml` on the commit that added the own layout checks, whose extracted netlist has the same devices and values and differs only in the names that Magic gave the pieces of each net.

| Figure over seeds 1 to 40 | This run | signoff |
|---|---|---|
| Worst sample | 19.582 % (seed 5) | 19.588 % (seed 5) |
| Mean | 19.807 % | 19.812 % |
| Standard deviation | 0.122 % | 0.124 % |
| Largest difference of one seed | 0.029 points (seed 3) | |

Both runs draw the same mismatch for each seed, and every seed agrees within 0.03 points, so the comparison would catch a factor of 2 in the spread or a worst sample on the wrong seed.

## dickson1 and dickson3

`make montecarlo` runs every block of the Makefile's designs, one after another. The two newer blocks were run with the same seeds, `dickson3` on the work tree of 2f9461c and `dickson1` on that of 9d729eb, which added it, on cores that they shared with sizer studies, corner runs, the RLoad sweeps and a 2-core CI run, so their times say little. `dickson3` ran at the lowest priority for most of its run.

| Figure | `dickson1` | `dickson3` |
|---|---|---|
| Command | `make montecarlo DESIGNS=dickson1 SAMPLES=300 SEED=1 WORKERS=4` | `make montecarlo DESIGNS=dickson3 SAMPLES=300 SEED=1 WORKERS=8` |
| Samples | 300 (seeds 1 to 300) | 300 (seeds 1 to 300) |
| Worst sample | 4.335 % (seed 177) | 22.371 % (seed 29) |
| Mean | 4.419 % | 22.718 % |
| Standard deviation | 0.030 % | 0.106 % |
| Samples below 12 % | 300 | 0 |
| Largest absorbed-power error | 0.50 % | 0.50 % |
| Time | 2950 s | 6585 s |

Every sample of `dickson1` misses the row, as its PCE at the five corners does, because one stage cannot meet the PCE rows beside the Vds row (dickson2 first sizes, "The window of one stage"). Its first 40 samples equal the 40 of `signoff run signoff/dickson1.toml -j 3` on the same extracted netlist, seed by seed, to the printed digit (worst 4.366 % on seed 32 in both).

`dickson3` sits 10.4 points above the row, about 98 standard deviations. Its first 40 samples were compared, seed by seed, with the 40 of `pce_mc` in the 2-core CI run of 9d729eb (Run times, "Three blocks at once"), on an extracted netlist of the same sizes: both give the worst sample on seed 29 at 22.371 %, means of 22.710 % and 22.709 % and standard deviations of 0.123 %, and no seed differs by more than 0.017 points (seed 25).
