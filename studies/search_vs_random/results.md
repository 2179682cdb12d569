# Search against random sampling

This study asks whether optuna's TPE sampler finds good sizes of `dickson2` sooner than drawing them at random. It runs the sizer on the same space with each sampler at the same trial count and five seeds each, and compares the bench runs that each needs to its first feasible candidate and the best worst-corner PCE that each holds after all its trials.

## Design

| Setting | Value |
|---|---|
| Space | the sizer's space of `dickson2` with the limiter held at `shunt_n1` and the bodies of D2 to D4 on VSS, as in study `dickson2_n1` (Sizer guide, "Re-sizing dickson2"), because every candidate with an isolated p-well aborts in ngspice |
| Points | ff and hot at 0 dBm, 10 kOhm, ss at +3 dBm, 10 kOhm, and ss and cold at +3 dBm, 100 kOhm, on the schematic: the five points of attempts 2 and 3 in the Sizer guide, "Three attempts at the stress rows". The rows at -10 dBm are not judged |
| Samplers | `TPESampler(seed)` with optuna's defaults, and `RandomSampler(seed)` |
| Seeds | 1 to 5 for each sampler |
| Trials | 25 a study, trial 0 being the committed design, which the sizer enqueues in every study |
| Runs | the ten studies at once on 8 cores, each on one ngspice thread |

TPE draws at random until ten trials are done, the enqueued start among them. With the same seed its draws are exactly those of the random sampler (trials 0 to 9 of every seed match in the study databases), so the two samplers part from trial 10 on. Trial 0 is left out of every figure below, because neither sampler drew it. A bench run is one run of the rect bench at one point, five to a trial. A failed trial counts all five, as an upper bound, and a trial screened for its stage capacitor counts none.

The Vds row is out of reach after extraction (Sizer guide, "Three attempts at the stress rows"), so the study also counts the trials that meet every judged row but `vds_peak`.

It was made with

    make search_vs_random TRIALS=25 SEEDS="1 2 3 4 5"
    python3 studies/search_vs_random/compare.py build/search_vs_random --except vds_peak --points 5 --trials 18 \
        --csv studies/search_vs_random/runs.csv

in the work tree of the commit that added this report. Each study of `make search_vs_random` runs `allstagesizer size` with `--sampler`, `--seed`, `--points` and `--fix`. Nine studies ran their 25 trials in 54 to 88 minutes. Study `random_1` drew small diodes with large capacitors, whose trials took up to about 11 minutes each, and it had finished 18 trials after 91 minutes, when it was stopped to leave time for CI. Its trial table was then written from its study database with the sizer's own table writer, and every study is compared over its first 18 trials. The figures of each study are in `runs.csv`.

## Result

Over the first 18 trials of all ten studies (17 drawn trials each, 85 bench runs):

| Trials that meet | Sampler | Seeds that found one | Bench runs to the first (median, range) | Best worst-corner PCE (median, range) |
|---|---|---|---|---|
| every judged row | TPE | 1 of 5 | 50 | 15.10 % |
| every judged row | random | 0 of 5 | none | none |
| every judged row but vds_peak | TPE | 2 of 5 | 42.5 (35 to 50) | 16.01 % (15.10 to 16.92 %) |
| every judged row but vds_peak | random | 1 of 5 | 35 | 16.92 % |

Over the first 18 trials the medians give TPE over random 1.21 for the runs and 0.95 for the best PCE, each over the seeds that found a trial at all. The find at 35 runs is one trial that both samplers drew, trial 7 of seed 4, before they part. The other find is TPE's own, at trial 10 of seed 1, its first own trial (feasible, 15.10 % with 1.476 V of peak Vds).

The nine studies that ran their 25 trials (TPE seeds 1 to 5, random seeds 2 to 5), compared the same way, give:

| Trials that meet | Sampler | Seeds that found one | Bench runs to the first (median, range) | Best worst-corner PCE (median, range) |
|---|---|---|---|---|
| every judged row | TPE | 2 of 5 | 80 (50 to 110) | 15.15 % (15.10 to 15.20 %) |
| every judged row | random | 0 of 4 | none | none |
| every judged row but vds_peak | TPE | 3 of 5 | 50 (35 to 110) | 16.92 % (15.10 to 17.04 %) |
| every judged row but vds_peak | random | 3 of 4 | 90 (35 to 110) | 16.49 % (15.55 to 16.92 %) |

There the ratios of TPE over random are 0.56 for the runs and 1.03 for the best PCE. TPE found the only trials that meet every judged row, two of them, and random sampling found none. With one to three finds a sampler the spread over seeds is as wide as the difference between the samplers, so these counts show a lead of TPE but do not measure it. A longer study, with more seeds and trials, is what would.

The two feasible trials of TPE, trial 10 of seed 1 (15.10 %, 1.476 V) and trial 22 of seed 4 (15.20 %, 1.459 V), meet the Vds row at the five points on the schematic. The committed design gives 1.575 V there and 1.649 V after extraction. Neither was run at the rows at -10 dBm or on an extracted netlist.
