# Sizer

`allstagesizer size` searches the sizes of a block against batch ngspice. It starts from a design file, draws and simulates every candidate with the same generator and the same bench that sign-off uses, and writes the best candidate that meets every row it judges to a new design file that you can diff and commit. The search is an optuna study with the TPE sampler, a fixed seed and a fixed count of trials.

## Running a study

On one machine, from the project's root:

    python3 -m allstagesizer size designs/dickson2.toml --trials 100 --seed 1 --workers 8

| Option | Meaning |
|---|---|
| `--trials N` | Trials that this command runs, 1 or more |
| `--seed S` | Seed of the sampler (default 1). The same seed, design and trial count give the same trials |
| `--workers K` | Bench runs at once within a trial, each on one ngspice thread in its own folder. A trial runs 10 benches, so up to 10 workers help |
| `--storage URL` | optuna storage. The default is SQLite in the run folder, `build/size/NAME/study.db` |
| `--study NAME` | Study name (default: the design's name). A study that exists is resumed |
| `--folder PATH` | Run folder (default `build/size/NAME`). Each trial writes its design, netlist, layout and bench runs to `trial_NNNN/` |
| `--limits PATH` | Specification (default `signoff/NAME.limits.toml`) |
| `--fix NAME=VALUE ...` | Hold parameters of the space at one value each, such as `limiter_form=shunt_n1 d2_body=VSS`. A value outside the parameter's range, or a name that the design's sizes do not use, ends the command with exit code 2. The design that you start from is run with the fixed values in place |
| `--points CORNER:PIN:RLOAD ...` | Run only these points, for a quick look. Rows at no point are then not judged, and the written file says so |

The design file that you start from is enqueued as the first trial, so every study holds its starting point. Each finished trial prints one line with its worst PCE, whether it met every row, the count of trials and feasible trials so far and the best feasible PCE. A missing design file, a trial count below 1, a worker count below 1 or a storage that cannot be opened ends the command with one line and exit code 2.

### On several machines

Give every machine the same study through optuna's storage on PostgreSQL, and run the same command on each:

    python3 -m allstagesizer size designs/dickson2.toml --trials 50 --seed 1 --workers 8 \
        --storage postgresql+psycopg2://USER@HOST/studies --study dickson2_wide

Each machine needs the project, the kit and `pip install -e ".[postgres]"`. The trials of all machines land in one study, and their numbers are unique, so each machine's run folder holds its own trials. The design file is enqueued only while the study holds no trial of the same sizes. With several machines at once the sampler sees a few trials fewer than it would alone, so such a study does not repeat from its seed. `tests/test_sizing.py` runs two workers against a PostgreSQL server that it starts from Debian's package in a temporary folder.

## What a trial runs

A trial takes the sizes from the sampler, writes the candidate's design file and draws it with the layout generator, then runs the generated rect bench on the schematic at every point below. The start table of each run comes from the analytic model at tt where the model covers the block, and from the generator's rough start otherwise (the shunt at n1 and isolated wells).

| Condition | Corners | Rows judged there |
|---|---|---|
| 0 dBm, 10 kOhm | ss, cold, ff, hot | `pce` (the objective), `ripple`, `pabs_agreement`, `on_target`, `settled` |
| +3 dBm, 10 kOhm and 100 kOhm | ss, cold | `vds_peak`, `vgs_peak`, `on_target_stress`, `settled_stress` |
| -10 dBm, 100 kOhm | ss, cold | `vout_low_power`, `on_target_low_power`, `settled_low_power` |
| the drawn layout | | `area` |

Stress and low-power Vout are worst at the slow corners, because a slower device needs a larger amplitude for the same absorbed power. PCE is judged at all four corners, because the limiter leaks most at ff and hot. The objective is the least PCE of the four. Every other row is a constraint of the study, each the relative excess of its worst point over its limit, so that a trial is feasible when every excess is zero or less. The mismatch rows (`pce_mc`, `on_target_mc`, `settled_mc`) are left to sign-off on the extracted block, and the stretch row `pce_stretch` is reported beside the result.

A trial whose layout cannot be drawn or whose bench crashes is recorded as failed, with the reason in its `failure` attribute, and the sampler does not read a value from it. A run that stops off its target power or unsettled still prints its figures, and its `on_target` or `settled` row then makes the trial infeasible.

Where the kit's RF model makes ngspice crawl, a transient would run for hours. The bench stops any transient at 2048 time points a period (`points_cap`) and prints an error, so such a candidate fails in about a minute. The committed block takes about 180 points a period (ss, +3 dBm, 100 kOhm on the schematic).

## The space

| Parameter | Range |
|---|---|
| Diode finger width, length, fingers | 2 to 50 um in steps of 0.5 um, 0.13 to 0.30 um in steps of 5 nm, 1 to 8 |
| Body of D2 and up | VSS or an isolated p-well on the anode. D1's anode is VSS |
| Stage capacitors | 10 to 40 times the capacitance of the two diodes on the node, drawn as square units of at most 8 pF |
| Storage capacitor | one square unit, 10 to 72.5 um on a side |
| Output capacitor | 1 to 4 square units, 30 to 72.5 um on a side |
| Limiter form | `shunt_vout`, `shunt_n1` or `stack` |
| Limiter device finger width, length, fingers | 0.5 to 20 um, 0.13 to 0.5 um, 1 to 4 |
| Divider resistors (shunt forms) | 0.5 um wide, 2 to 60 um a segment, 0 to 6 bends each |
| Stack count (stack form) | 1 to 4 |

Each stage capacitor must be at least ten times the capacitance of the diodes that it drives, because PCE alone does not penalise a small one. The space draws the stage capacitor as a multiple of that capacitance, so every sampled candidate holds the bound. The diode capacitance is taken from the characterisation table at tt and zero bias, 0.161 pF for the two 100 um diodes of `dickson2` against the 0.12 pF that doc/hand_calculation.md measured under the swing. A candidate that breaks the bound anyway, such as a starting design, is pruned before any run with the figure that screened it.

The model does not screen candidates yet. It covers neither the shunt at n1 nor isolated wells, and its own error against ngspice is only measured at tt (doc/model.md), so every candidate is simulated.

## Reading the result

After its trials the command writes the best feasible trial to `build/size/NAME/NAME.toml` and prints the worst value of every row with its point. The file's header names the study, the trial, the seed and the count of trials, and lists the rows that the search did not judge. Compare it with the committed design and copy it over when you take it:

    diff designs/dickson2.toml build/size/dickson2/dickson2.toml

When no trial meets every row, the command writes the trial with the least summed excess to `NAME.infeasible.toml` instead and ends with exit code 1. The last line of the printout says where the worst PCE lands against the stretch row of 30 % and against the bounds that the architecture gives a clamp, about 27 % with bulk diodes and 36 % with isolated wells.

The written sizes are judged at the binding corners on the schematic only. Run the candidate at all five corners and sign it off before you commit it.

The command also writes `build/size/NAME/trials.csv`, one row per trial of the study with its state, its parameters, and the worst value and point of every row. You can read the whole study with optuna, for example:

    python3 -c "import optuna; s = optuna.load_study(study_name='dickson2', storage='sqlite:///build/size/dickson2/study.db'); print(s.trials_dataframe())"

## A first study

The first study of `dickson2` ran `python3 -m allstagesizer size designs/dickson2.toml --trials 12 --seed 1 --workers 6` at commit 7e52692, on 6 cores beside a CI run. Its 12 trials took 86 minutes. Four completed and eight failed, every failed one with a diode in an isolated p-well, and none met every row. The trials that completed:

| Trial | Form, bodies | Worst PCE | Rows missed (worst value) | Time |
|---|---|---|---|---|
| 0, the committed sizes | `shunt_vout`, all on VSS | 17.56 % (ff) | `vds_peak` 2.067 V, `vgs_peak` 1.872 V (ss, +3 dBm, 100 kOhm) | 57 s |
| 5 | `shunt_n1`, all on VSS | 33.86 % (ss) | `vds_peak` and `vgs_peak` 3.218 V, `on_target_low_power` 5.5 %, `settled_low_power` 8.4 % | 63 s |
| 7 | `shunt_vout`, all on VSS | 34.06 % (ss) | `vds_peak` 6.484 V, `vgs_peak` 6.383 V, `area` 47142 um2, three bench-validity rows | 91 s |
| 11 | `stack`, all on VSS | 2.00 % (ff) | `pce`, `vout_low_power` 0.367 V, `area` 43725 um2 | 89 s |

No trial met every row, so the command wrote the least violating trial, trial 0, to `dickson2.infeasible.toml` and ended with exit code 1. The committed sizes miss only the two stress rows at the schematic, as they do after extraction. The two random candidates that reach 34 % PCE do so with a weak limiter, and their stress at +3 dBm is two to four times the 1.5 V limit. The stretch row of 30 % and the bounds of a clamp (about 27 % with bulk diodes, 36 % with isolated wells) are therefore not yet met by any candidate that also holds the stress rows.

Every trial with a diode in an isolated p-well failed. Some of their transients abort after a few thousand time points and others crawl until the point cap, on the schematic with the kit's `isolbox` model, and the committed sizes with D2 to D4 isolated abort the same way at tt (`miss:isolated_bench` in `signoff/pending`). Two such trials held the study for 37 and 25 minutes before their last runs reached the cap. Until the isolated wells simulate, the search can only find sizes with every body on VSS. The bench of this study printed one message for both endings. It now says whether a transient aborted or stopped at the cap, which changes no figure.
