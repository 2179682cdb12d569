# Monte Carlo

signoff judges the mismatch row `pce_mc` (PCE of every sample at least 12 % at tt, 0 dBm, 10 kOhm) on 40 samples. A longer run shows how far the block sits from that row and how wide its spread is. You start it with

    make montecarlo SAMPLES=300 SEED=1

which extracts the block with `signoff extract` where the extracted netlist is out of date and then runs `benches/montecarlo.py`. Each sample is one run of the rect bench on the block's extracted netlist (`build/extracted/dickson2.spice` and so on), with the kit's mismatch sections (`mos_tt_mismatch`, `cap_typ_mismatch`, `res_typ_mismatch`) and `.option seed` set to SEED for the first sample and one more for each next one, as signoff seeds its own samples. The bench starts from the committed start table, runs on one ngspice thread, and WORKERS runs go at once (default: every core). A line is printed as each sample ends. The table of every sample goes to `studies/montecarlo/NAME.csv`, and the script then prints the worst sample, the mean, the standard deviation (over n - 1) and the count below the row's limit. `python3 benches/montecarlo.py designs/dickson2.toml --table studies/montecarlo/dickson2.csv` prints the same summary again from the table.

## dickson2

The run of `make montecarlo SAMPLES=300 SEED=1 WORKERS=8`, made in the work tree of the commit that added this guide (the sizes of trial 16 of study `dickson2_n1`), took 1423 s on 8 cores:

| Figure | Value |
|---|---|
| Samples | 300 (seeds 1 to 300) |
| Worst sample | 19.544 % (seed 232) |
| Mean | 19.828 % |
| Standard deviation | 0.111 % |
| Samples below 12 % | 0 |
| Largest absorbed-power error | 0.49 %, within the bench's 0.5 % |

The worst sample is 7.5 points above the row, about 68 standard deviations. Mismatch moves PCE far less than the process corners do, which take it from 18.27 % (ff) to 21.45 % over the five corners in the CI run of signoff named below.

### Against the samples of signoff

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
