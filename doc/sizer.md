# Sizer

`allstagesizer size` searches the sizes of a block against batch ngspice. It starts from a design file, draws and simulates every candidate with the same generator and the same bench that sign-off uses, and writes the best candidate that meets every row it judges to a new design file that you can diff and commit. The search is an optuna study with the TPE sampler, a fixed seed and a fixed count of trials.

## Running a study

On one machine, from the project's root:

    python3 -m allstagesizer size designs/dickson2.toml --trials 100 --seed 1 --workers 8

| Option | Meaning |
|---|---|
| `--trials N` | Trials that this command runs, 1 or more |
| `--seed S` | Seed of the sampler (default 1). The same seed, design and trial count give the same trials |
| `--sampler tpe` or `--sampler random` | optuna's TPE sampler (the default), or its random sampler as a baseline. TPE draws its first ten trials at random, with the same draws as the random sampler of the same seed (Search against random sampling) |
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

Where the kit's RF model makes ngspice crawl, a transient would run for hours. The bench stops any transient at 2048 time points a period (`points_cap`) and prints an error, so such a candidate fails in about a minute. The first sizes of `dickson2` take about 180 points a period (ss, +3 dBm, 100 kOhm on the schematic).

## The space

| Parameter | Range |
|---|---|
| Diode finger width, length, fingers | 2 to 50 um in steps of 0.5 um, 0.13 to 0.30 um in steps of 5 nm, 1 to 8 |
| Body of D2 and up | VSS or an isolated p-well on the anode. D1's anode is VSS |
| Stage capacitors | 10 to 40 times the capacitance of the two diodes on the node, drawn as square units of at most 8 pF |
| Storage capacitor | one square unit, 10 to 72.5 um on a side |
| Output capacitor | 1 to 4 square units, 30 to 72.5 um on a side |
| Limiter form | `shunt_vout`, `shunt_n1`, `stack` or `driven_n1` |
| Limiter device finger width, length, fingers | 0.5 to 20 um, 0.13 to 0.5 um, 1 to 4 |
| Divider resistors (shunt and driven forms) | 0.5 um wide, 2 to 60 um a segment, 0 to 6 bends each |
| Stack count (stack form) | 1 to 4 |
| Sense and inverter devices (driven form) | one finger each, 0.5 to 10 um wide, 0.13 to 2 um long |
| Sense and inverter loads (driven form) | 0.5 um wide, 2 to 60 um a segment, 0 to 6 bends each |

The sizer refuses to write sizes with an isolated p-well for a block that has a sign-off configuration (`signoff/NAME.toml`), because signoff can judge no `isolbox` (`isolbox:lvs`, `isolbox:pex`). Hold every body on VSS with `--fix d2_body=VSS` and so on for such a block.

Each stage capacitor must be at least ten times the capacitance of the diodes that it drives, because PCE alone does not penalise a small one. The space draws the stage capacitor as a multiple of that capacitance, so every sampled candidate holds the bound. The diode capacitance is taken from the characterisation table at tt and zero bias, 0.161 pF for the two 100 um diodes of `dickson2` against the 0.12 pF that doc/hand_calculation.md measured under the swing. A candidate that breaks the bound anyway, such as a starting design, is pruned before any run with the figure that screened it.

The model does not screen candidates yet. It covers neither the shunt at n1 nor isolated wells, and its own error against ngspice is only measured at tt (doc/model.md), so every candidate is simulated.

## Reading the result

After its trials the command writes the best feasible trial to `build/size/NAME/NAME.toml` and prints the worst value of every row with its point. The file's header names the study, the trial, the seed and the count of trials, and lists the rows that the search did not judge. Compare it with the committed design and copy it over when you take it:

    diff designs/dickson2.toml build/size/dickson2/dickson2.toml

When no trial meets every row, the command writes the trial that misses the fewest rows, and of those the least summed excess, to `NAME.infeasible.toml` instead and ends with exit code 1. A row that no trial meets, such as the PCE row of one stage, then never leads the pick to a trial that also misses another row. The last line of the printout says where the worst PCE lands against the stretch row of 30 % and against the bounds that the architecture gives a clamp, about 27 % with bulk diodes and 36 % with isolated wells.

The written sizes are judged at the binding corners on the schematic only. Run the candidate at all five corners and sign it off before you commit it.

The command also writes `build/size/NAME/trials.csv`, one row per trial of the study with its state, its parameters, and the worst value and point of every row. You can read the whole study with optuna, for example:

    python3 -c "import optuna; s = optuna.load_study(study_name='dickson2', storage='sqlite:///build/size/dickson2/study.db'); print(s.trials_dataframe())"

## A first study

The first study of `dickson2` ran `python3 -m allstagesizer size designs/dickson2.toml --trials 12 --seed 1 --workers 6` at commit 7e52692, on 6 cores beside a CI run. Its 12 trials took 86 minutes. Four completed and eight failed, every failed one with a diode in an isolated p-well, and none met every row. The trials that completed:

| Trial | Form, bodies | Worst PCE | Rows missed (worst value) | Time |
|---|---|---|---|---|
| 0, the first sizes | `shunt_vout`, all on VSS | 17.56 % (ff) | `vds_peak` 2.067 V, `vgs_peak` 1.872 V (ss, +3 dBm, 100 kOhm) | 57 s |
| 5 | `shunt_n1`, all on VSS | 33.86 % (ss) | `vds_peak` and `vgs_peak` 3.218 V, `on_target_low_power` 5.5 %, `settled_low_power` 8.4 % | 63 s |
| 7 | `shunt_vout`, all on VSS | 34.06 % (ss) | `vds_peak` 6.484 V, `vgs_peak` 6.383 V, `area` 47142 um2, three bench-validity rows | 91 s |
| 11 | `stack`, all on VSS | 2.00 % (ff) | `pce`, `vout_low_power` 0.367 V, `area` 43725 um2 | 89 s |

No trial met every row, so the command wrote the least violating trial, trial 0, to `dickson2.infeasible.toml` and ended with exit code 1. The first sizes miss only the two stress rows at the schematic, as they do after extraction. The two random candidates that reach 34 % PCE do so with a weak limiter, and their stress at +3 dBm is two to four times the 1.5 V limit. The stretch row of 30 % and the bounds of a clamp (about 27 % with bulk diodes, 36 % with isolated wells) are therefore not yet met by any candidate that also holds the stress rows.

Every trial with a diode in an isolated p-well failed. Some of their transients abort after a few thousand time points and others crawl until the point cap, on the schematic with the kit's `isolbox` model, and the first sizes with D2 to D4 isolated abort the same way at tt (`miss:isolated_bench` in `signoff/pending`). Two such trials held the study for 37 and 25 minutes before their last runs reached the cap. Until the isolated wells simulate, the search can only find sizes with every body on VSS. The bench of this study printed one message for both endings. It now says whether a transient aborted or stopped at the cap, which changes no figure.

## Re-sizing dickson2

The sizes of the second landing of `dickson2` were trial 16 of the study `dickson2_n1`, which held the shunt at n1 and every diode body on VSS and searched everything else. They were the committed sizes until the fifth step, which moved `dickson2` to trial 12 of the fourth attempt below (Fifth step: the driven limiter's restart). The study's start, command and trial table are in `studies/size_dickson2/`. It ran 60 trials with seed 1 and 10 bench runs at a time, at commit bba8180, in 98 minutes on 8 cores that it shared with two shorter studies for its first 42 minutes and with test runs for a few minutes. Every trial completed, and none met every row.

Two earlier launches of the same study are not counted. The first started from a rough start table that put Vout at the square root of 0.2 P RLoad (3.2 V at +3 dBm, 100 kOhm), and its trial 0 ended off its target power at ss after ten transients. The output charges through the chain in tens of periods but discharges only through the load, which takes thousands at 100 kOhm, so the rough start was made to err low (the square root of 0.1 P RLoad, at most 0.5 V a diode), and the same trial then settled in 7 transients. It now takes 0.03 P RLoad, because one stage lands at -10 dBm, 100 kOhm near 4 % PCE (Sizing dickson1). That launch was stopped after about ten trials. The second ran 59 trials in two processes that shared one study, and its run folder was lost when the machine was shut down. Its figures are not used here.

The rows that bind are PCE at ff and peak Vds at ss, +3 dBm, 100 kOhm. The table gives the best worst-case PCE among the trials whose peak Vds stays under a bound, after each third of the study. It stopped moving after 40 trials.

| Peak Vds at most | After 20 trials | After 40 trials | After 60 trials |
|---|---|---|---|
| 1.50 V | 13.73 % | 13.73 % | 13.73 % |
| 1.55 V | 13.73 % | 15.97 % | 15.97 % |
| 1.60 V | 16.10 % | 16.10 % | 16.10 % |
| 1.70 V | 18.15 % | 18.15 % | 18.15 % |

The 13.73 % at 1.5 V is the start (trial 0), and the 15.97 % at 1.55 V (trial 35, 1.530 V) misses the low-power rows. No trial reached 15 % at 1.5 V or less.

When no trial is feasible, the committed sizes are taken by this rule: the trial with the least peak Vds among those that meet every other row, with its worst PCE at least 0.5 points above the 15 % row. The margin is there because the layout moves PCE, by 0.3 points at ff for the first sizes. Trial 44 has less Vds (1.562 V) but only 15.11 % PCE. Trial 16 gives 16.10 % at 1.575 V. It meets `vgs_peak` (at most 1.65 V) as well, because the Vgs of a diode-connected device equals its Vds.

| Element | Size |
|---|---|
| D1 to D4 | 4 fingers of 25.5 um, L = 0.175 um |
| C1, C3 (stage) | 39.92 um square, 2.40 pF, 14.2 times the two diodes on the node |
| C2 (storage) | 41 um square, 2.53 pF |
| COUT (output) | three units of 55 um square, 13.6 pF |
| ML1 (shunt at n1) | 4 fingers of 3.7 um, L = 0.22 um |
| RU, RL (divider) | 47 um with 2 bends and 15 um with 4 bends, gate at 0.354 of VOUT |

On the schematic at all five corners (`python3 benches/corners.py designs/dickson2.toml --workers 7`, table in `studies/size_dickson2/corners_schematic.csv`):

| Corner | PCE, 0 dBm, 10 kOhm (%) | Vout, -10 dBm, 100 kOhm (V) | Ripple, worst of four conditions (mV) | Peak Vds, +3 dBm (V) | Peak body voltage, +3 dBm (V) | RFIN amplitude, +3 dBm (V) |
|---|---|---|---|---|---|---|
| tt | 17.35 | 0.834 | 7.8 | 1.483 (D3) | 2.43 (D3, Vsb) | 1.040 |
| ff | 16.10 | 0.791 | 8.4 | 1.395 (D3) | 2.29 (D3, Vsb) | 0.978 |
| ss | 18.60 | 0.869 | 7.4 | 1.575 (D3) | 2.58 (D3, Vsb) | 1.107 |
| hot | 17.91 | 0.815 | 7.7 | 1.503 (D3) | 2.49 (D3, Vsb) | 1.018 |
| cold | 17.25 | 0.845 | 8.0 | 1.484 (D3) | 2.42 (D3, Vsb) | 1.064 |

Peak Vgs equals peak Vds on every row, because every chain device has its gate on its drain. The peak Vds at +3 dBm is D3's at 100 kOhm and D1's at 10 kOhm (1.530 V at ss). Hot is over the row as well (1.503 V) and above cold, although the sizer judges stress at ss and cold only. Here ss is still the worst, so the study's worst figure stands. The body peak is the source of D3 (n3) against VSS, which is also the drain-to-body voltage of D4.

After extraction, from `signoff run signoff/dickson2.toml -j 8` and, for the body peaks and amplitudes, `python3 benches/corners.py designs/dickson2.toml --cell build/extracted/dickson2.spice --start benches/dickson2/start.sp --workers 7` (table in `studies/size_dickson2/corners_extracted.csv`). The two runs gave the same figures for every row that both print.

| Corner | PCE, 0 dBm, 10 kOhm (%) | Vout, -10 dBm, 100 kOhm (V) | Ripple, worst of four conditions (mV) | Peak Vds, +3 dBm (V) | Peak body voltage, +3 dBm (V) | RFIN amplitude, +3 dBm (V) |
|---|---|---|---|---|---|---|
| tt | 19.84 | 0.954 | 7.9 | 1.551 (D3) | 2.56 (D3, Vsb) | 1.084 |
| ff | 18.26 | 0.892 | 8.4 | 1.464 (D3) | 2.42 (D3, Vsb) | 1.021 |
| ss | 21.44 | 1.018 | 7.5 | 1.649 (D3) | 2.72 (D3, Vsb) | 1.155 |
| hot | 20.08 | 0.904 | 7.7 | 1.569 (D3) | 2.61 (D3, Vsb) | 1.060 |
| cold | 20.03 | 0.993 | 8.1 | 1.554 (D3) | 2.56 (D3, Vsb) | 1.109 |

| Figure | First sizes, extracted | Sizes of the sizer, extracted |
|---|---|---|
| Worst PCE at 0 dBm, 10 kOhm | 17.9 % (ff) | 18.26 % (ff) |
| PCE at tt | 19.2 % | 19.84 % |
| Peak Vds, +3 dBm | 2.09 V (ML1) | 1.649 V (D3, ss, 100 kOhm) |
| Peak Vgs, +3 dBm | 1.91 V (D1) | 1.649 V (D3, ss, 100 kOhm) |
| Worst Monte Carlo sample (40 at tt) | 18.46 % | 19.58 % (sample 5) |
| Area | 26400 um2 | 28905 um2 |
| Peak body voltage, +3 dBm | not printed then | 2.72 V (Vsb of D3, ss, 100 kOhm) |
| RFIN amplitude, +3 dBm | not printed then | 1.155 V (ss, 100 kOhm) |

The block now meets every row but `vds_peak`, which misses by 0.149 V, and the stretch row. The Vgs row passes by only 1.4 mV, on the same D3 peak as the Vds row. The peak body voltage is the source of D3 against VSS and is well over the 1.6 V of the lv model card (Review of the first landing, finding 19), as it was for the first sizes. The RFIN amplitude at +3 dBm is what the off device of the antenna switch must hold, 1.155 V at ss. The worst PCE of 18.26 % is below the stretch row of 30 % and below the bound of about 27 % that the architecture gives a clamp with bulk diodes (allstagesizer architecture, "The design trade"). The 36 % bound with isolated wells cannot be approached while isolated wells neither simulate nor sign off.

Extraction raised the worst PCE by 2.2 points and the peak Vds by 74 mV, against 0.3 points for the first sizes. The amplitude at ss, +3 dBm, 100 kOhm rose from 1.107 V to 1.155 V, so the clamp is weaker in the extracted netlist. Extraction writes ML1 as four devices of one finger instead of one device of four, with drawn junction areas, and the divider as `rppd` with `postsim=1`. Which of these weakens the clamp was not traced.

### Three attempts at the stress rows

| Attempt | Form, held fixed | Study | Trials | Least peak Vds with worst PCE of 15 % or more | Best worst PCE with peak Vds of 1.5 V or less |
|---|---|---|---|---|---|
| 1 | Shunt at n1 | `dickson2_n1`, every point | 60 | 1.530 V (trial 35, which misses the low-power rows), 1.562 V meeting every other row (trial 44) | 13.73 % (trial 0) |
| 2 | Stack at VOUT | `dickson2_stack`, five points | 20, one failed at the point cap | 1.713 V (trial 0) | 6.21 % (trial 14) |
| 3 | Shunt at VOUT | `dickson2_vout`, five points | 20 | 1.938 V (trial 4) | 10.18 % (trial 14) |
| 4 | Driven shunt at n1, chain held | `dickson2_driven_limiter`, six points | 15, three failed and one stopped | 1.394 V (trial 12), 1.441 V after extraction | 18.23 % (trial 0), 1.543 V after extraction |

The five points of attempts 2 and 3 are ff and hot at 0 dBm, 10 kOhm and ss and cold at +3 dBm, with ss at 10 kOhm as well. They hold the rows that bind and leave out the low-power rows. Every attempt kept the diode bodies on VSS. The fourth change that the architecture offers, D2 to D4 in isolated p-wells on their anodes, cannot be run. Every such transient aborts in ngspice (`miss:isolated_bench`), and signoff can neither compare nor extract an `isolbox` (`isolbox:lvs`, `isolbox:pex`).

All three forms fail for one reason. The reverse peak of every chain diode is about twice the amplitude of its stage node less one forward drop (0.64 V for D3 at ss, +3 dBm, 100 kOhm), so the Vds row caps the RFIN amplitude at ss, +3 dBm near 1.07 V. At 0 dBm the block already needs 0.96 V at ss and 0.84 V at ff. With a fixed input resistance, twice the power would raise the amplitude by the square root of two, to 1.36 V at ss. Between 0 dBm and +3 dBm at ss the clamp must therefore take enough current to lower the input resistance by 38 %, while at ff and hot, 0 dBm it must still leave 15 % of the power to the load. Trial 16 lowers it by 34 % (0.961 V to 1.107 V).

The clamp's gate follows VOUT through a fixed ratio, so its drive between the two points grows only by the ratio times the rise of VOUT. For trial 16 that is 0.354 times 1.268 V to 1.723 V (10 kOhm) or 1.995 V (100 kOhm), 0.16 V to 0.26 V. The threshold of the clamp is about 0.1 V higher at ss than at ff (dickson2 first sizes, "Limiter"), which leaves 0.06 V to 0.16 V of net drive, two thirds of a decade to two decades of subthreshold current. The shunt at VOUT adds VOUT itself across ML1, so its window is the 0.28 V between 1.225 V and 1.5 V of output. A stack of diode-connected devices spreads by the count times the threshold shift. The front of each study matches this: at 15 % PCE the shunt at n1 comes within 4 % of the Vds row, the stack within 14 % and the shunt at VOUT within 29 %. Attempts 2 and 3 ran a third of the trials of attempt 1, so their fronts are less explored.

These three attempts left the Vds row open. A clamp whose gate is not a fixed fraction of VOUT was what remained to try, and the fourth attempt below meets the row in runs outside sign-off.

### Fourth attempt: a driven shunt at n1

The fourth attempt keeps the shunt ML1 at n1 and drives its gate through a sense stage and an inverter fed from n2 (`driven_n1`), so that the clamp switches within a few tens of millivolts of its threshold instead of over most of a volt. The hand calculation works its threshold at every corner against the window that the Vds and PCE rows leave (dickson2 first sizes, "The window and a driven shunt"). Two studies searched it with the form and every body on VSS held fixed. Their commands, trial tables and corner runs are in `studies/size_dickson2_driven/`.

The first study searched every size from the hand sizes of the limiter on the chain of trial 16. The bench then gave every run a lead of one output time constant, which ends before the limiter's loop has settled at 100 kOhm, so no trial landed on its power there, and the study was stopped after 20 trials. The generator then gave a driven limiter's runs a lead of four time constants, and later eight, and restarted them from the chain nodes alone; the fifth step replaced both with a restart from every node and a longer lead at +3 dBm into 10 kOhm alone. The second study held the chain at the sizes of trial 16 and searched the limiter alone. Its trial 0 met every row at the six points of the study, with the peak Vds 4 mV under the row, and extraction raised that peak by 47 mV. Three variants of the start with a larger lower divider resistor were therefore enqueued by hand, and the first of them, trial 12, is the best candidate.

| Trial | Divider, RU and RL | Worst PCE, schematic | Peak Vds at +3 dBm, schematic |
|---|---|---|---|
| 0, the hand sizes | 36 um and 20 um | 18.23 % (ff) | 1.496 V (D1, ss, 10 kOhm) |
| 12, the candidate | 36 um and 22 um | 15.29 % (ff) | 1.394 V (D1, ss, 10 kOhm) |

| Element | Size |
|---|---|
| D1 to D4, C1 to C3, COUT | as trial 16 above |
| ML1 (shunt at n1) | 4 fingers of 10 um, L = 0.22 um |
| RU, RL (divider, tap ls) | 36 um and 22 um, no bends, ls at 0.380 of VOUT |
| ML2 (sense) and RA | 1 um by 1 um, 60 um of `rppd` from n2 to la |
| ML3 (inverter) and RB | 2 um by 0.5 um, 50 um of `rppd` in three segments from n2 to lg |

Trial 12 at all five corners and four conditions (`benches/corners.py`, on the schematic and on the extracted netlist from a rough start table, tables in `studies/size_dickson2_driven/`). The sense stage and the inverter run without the kit's RF model in both, because under it their small gates collapsed ngspice's first time step after a restart in trials 9, 10 and 13.

| Figure | Trial 16, extracted | Trial 12, schematic | Trial 12, extracted |
|---|---|---|---|
| Worst PCE at 0 dBm, 10 kOhm | 18.26 % (ff) | 15.40 % (ff) | 16.96 % (ff) |
| Peak Vds at +3 dBm, every device | 1.649 V (D3, ss, 100 kOhm) | 1.396 V (D1, ss, 10 kOhm) | 1.441 V (D1, ss, 10 kOhm) |
| Peak Vgs at +3 dBm, every device | 1.649 V (D3) | 1.396 V (D1) | 1.441 V (D1) |
| Vout at +3 dBm, 10 kOhm, ss | 1.83 V | 1.503 V | 1.546 V |
| Vout at 0 dBm, 10 kOhm, ff | 1.35 V | 1.238 V | 1.300 V |
| Worst Vout at -10 dBm, 100 kOhm | 0.892 V (ff) | 0.465 V (cold) | 0.736 V (cold) |
| Area | 28905 um2 | 32868 um2 | 32868 um2 |

On the schematic every row is met but on_target_low_power at tt, whose search from the rough start ended 2 % off its power. After extraction every row is met but the landing at ss, +3 dBm, 100 kOhm, whose runs still ended in the loop's ringing with a lead of four. A lead of eight lands it in three runs at 1.343 V, and a start table measured on the extracted netlist with that lead lands 19 of the 20 points in one run.

The price of the clamp is efficiency. The clamp holds Vout near its threshold at every corner from 0 dBm up, so the worst PCE falls from 18.26 % to 16.96 %, still 2 points over the row. At -10 dBm the limiter is off, but the divider and the two loads draw from VOUT and n2, and the worst Vout there falls to 0.736 V against the row's 0.4 V. Extraction raised the peak Vds by 45 mV and PCE by 1.6 points, which is why trial 12 rather than trial 0 is the candidate.

At the end of this attempt trial 12 was not committed, and `dickson2` kept the sizes of trial 16 and its open Vds row. Its loop rings for about 200 ns after a change of amplitude, so the bench needs a lead of eight output time constants (887 periods at 100 kOhm, against 235) to land at ss, +3 dBm, 100 kOhm. With a lead of one and the measured start table that point still took ten runs and missed its power. One extracted transient of 887 periods took about two minutes on shared cores in the start-table runs, and the sign-off runs some 60 points of the specification and 30 runs of planted faults, many of which search, so by that estimate the sign-off would take well over its 20 minutes on 8 cores. It was not run. The fifth step below found where the slow landings came from and committed trial 12.

### Fifth step: the driven limiter's restart

The fifth step moved `dickson2` to trial 12 (commit 6c7f4e1) and signed it off. It first had to find why the bench's runs of the driven limiter needed a lead of eight output time constants. The limiter step bench (README, "The limiter step bench") lands the rect bench at 0 dBm and +3 dBm at each corner and at 10 and 100 kOhm, steps the block between the two amplitudes and back without a restart, and restarts it at +3 dBm from the chain's nodes alone, as the bench then did, or from the limiter's nodes too.

The time that Vout and lg (each a mean over a period) take to stay within 0.2 % of their final values, in output time constants (30.4 ns at 10 kOhm, 38.1 ns at 100 kOhm), as the range over the five corners and both loads. The runs were `python3 benches/limiter_step.py designs/dickson2.toml --workers 3` on the schematic and `--cell build/extracted/dickson2.spice --workers 5` on the extracted netlist, on the work tree of 9c887da; their tables are in the run folders and not committed.

| Run | Vout, schematic | lg, schematic | Vout, extracted | lg, extracted |
|---|---|---|---|---|
| continuous, up to +3 dBm | 1.18 to 1.72 | 1.95 to 4.14 | 0.94 to 3.11 | 2.55 to 6.00 |
| continuous, back to 0 dBm | 0.63 to 2.07 | 1.15 to 4.82 | 1.22 to 4.14 | 2.25 to 10.97 |
| `step`, restarted from the chain's nodes (before) | 1.16 to 1.71 | 1.93 to 4.14 | 0.89 to 3.16 | 2.56 to 6.02 |
| `step_held`, from the limiter's nodes too (after) | 1.18 to 1.72 | 1.95 to 4.14 | 0.94 to 3.10 | 2.55 to 5.99 |
| `again`, from the chain's nodes (before) | 0.00 to 0.97 | 1.46 to 3.20 | 0.00 to 1.28 | 1.69 to 4.60 |
| `again_held`, from the limiter's nodes too (after) | 0.00 to 0.00 | 0.01 to 0.34 | 0.00 to 0.00 | 0.21 to 0.45 |

The clamp level, Vout at the +3 dBm amplitude, is 1.503 V (10 kOhm) and 1.490 V (100 kOhm) at ss on the schematic and 1.546 V and 1.531 V after extraction, and 1.288 V to 1.678 V over every corner and load. The extracted landing at cold, 0 dBm, 100 kOhm that the step bench starts from missed its power by 3 % and did not settle, so the slowest figures of the `continuous, back` row (4.14 and 10.97) are of a case that did not start from its settled state.

The restart was the first cause. A run that left lg, ls and la to the initial solution kicked the loop at every restart, even at the amplitude where the block had just settled (`again`): lg took 1.5 to 4.6 output time constants to come back, and Vout up to 1.3. Restarted from its own nodes too (`again_held`), lg came back within 0.45 and Vout did not leave its 0.2 %. After a step of the amplitude the two restarts hardly differ, because the step itself moves the loop. The generator now makes every inner node a restart node, the limiter's included (commit 6c7f4e1), and the lead of eight is gone.

The loop is the second cause, and it remains. After extraction it is underdamped: after a step of the amplitude Vout takes up to 3.1 output time constants to settle, against 1.7 on the schematic, and lg up to 6, and a run that starts from the settled state of a measured start table still carries a ringing of some tens of microvolts in its window means. These times are for the rect bench's ideal voltage source at RFIN. Behind a 50 Ohm source, as from the antenna switch, the loop at +3 dBm into 100 kOhm is far less damped. At cold it rings on for microseconds, and at ss_cold and ss_bcs it fails to settle and keeps oscillating. The bench reads window differences that change sign as a run still moving, so at +3 dBm into 10 kOhm a run with the bench's lead of one read as unsettled at tt, ff, ss and cold and took two extensions, 1492 periods in all, where a lead of three landed each in one run of 338 periods. Leads of two and four were tried on copies of the sign-off's decks at those four corners, and a lead of three at cold: two landed tt, ff and ss in one run but not cold, four landed all four, and three landed cold. The generated bench lines of a driven limiter therefore give that condition alone a lead of three (`benches/dickson2/rect.sp`), and every other run keeps the lead of one.

Lowering the loop's gain, as the plan proposed for a loop cause, was tried on the schematic and on extracted candidates in runs of the session before this one, whose logs were not kept. RB of 25, 18, 12 and 6 um with ML3 at 2 um made the step monotonic on the schematic, but they lowered the clamp and let the limiter draw current at low power. After extraction, RB at 18 um with RL at 20 um gave 15.26 % of worst PCE (ff) and about 0.56 V at -10 dBm, and RB at 12 um with RL at 18.5 um 15.03 %, against 16.96 % for trial 12 and the row's 15 %. Scaling ML3's width with RB to keep the DC transfer (RB 18 um and ML3 5.5 um kept the 0.1 mA to 1 mA span of the DC bench) was not stepped before the session ended. No pole was added to the sense stage or the inverter. Trial 12 keeps its gain, and its ringing costs the longer lead at one condition.

The search was the third cost. At the clamp the absorbed power rises as the 22nd to 23rd power of the amplitude (mismatch samples at tt, 0 dBm, 10 kOhm), against the 4.5 from which the bench's search takes its first step, so a mismatch sample that started up to 91 % over its power at the tt entry stepped far past it and took five to seven runs. The generated lines of a driven limiter start the search from a slope of 20. On copies of the sign-off's decks of samples 2, 3, 10 and 12 that cut the runs from 6, 7, 6 and 6 to 3, 3, 4 and 3, and each landed at the same amplitude within 0.03 %.

The D2 fault needed a new row to catch it. With D2's gate on its source, D2 conducts from n2 to n1, n2 no longer feeds the sense stage and the inverter, and the block absorbs 1 mW at 34.9 % to 36.9 % PCE at the five corners, with no clamp (sign-off run of 41c6e9c). The PCE row cannot catch that, so the fault `d2_gate_on_source_stress` is judged by the Vds row: at +3 dBm its search climbs to 2.46 V at 10 kOhm and to the 3 V cap at 100 kOhm, and its peak Vds reaches 4 to 5 V. The stage-capacitor fault no longer escapes: with the stage capacitors at a tenth the worst PCE is 12.80 % (ff) in that run and 12.83 % in the CI run below, against 16.96 % without, because the driven clamp eats the extra amplitude that the smaller capacitors need.

Sign-off of `dickson2` as trial 12, every figure after extraction:

| Figure | Trial 16, 8-core CI run of cf08224 | Trial 12, 8-core CI run of 9c887da |
|---|---|---|
| Worst PCE at 0 dBm, 10 kOhm | 18.27 % (ff) | 16.96 % (ff) |
| PCE at 0 dBm, 10 kOhm, tt | 19.84 % | 19.69 % |
| Worst Vout at -10 dBm, 100 kOhm | 0.890 V | 0.736 V (cold) |
| Peak Vds at +3 dBm | 1.650 V (D3, ss, 100 kOhm) | 1.441 V (ML1 and D1, ss, 10 kOhm) |
| Peak Vgs at +3 dBm | 1.650 V (D3) | 1.441 V (D1, ss, 10 kOhm) |
| Worst of 40 mismatch samples at tt | 19.59 % | 17.80 % (sample 3) |
| Mean and standard deviation of the 40 samples | 19.81 % and 0.12 % | 19.63 % and 0.60 % |
| Ripple at 0 dBm, 10 kOhm, worst corner | 7.09 mV (ff) | 7.56 mV |
| Area | 28905 um2 | 32868 um2 |

Every row of the specification passes, the Vds row by 59 mV. The peak Vds sits on D1 and ML1 at 10 kOhm, where the clamp holds n1, and on D3 at 100 kOhm (1.343 V at ss). Mismatch moves PCE five times as much as it moved trial 16's, because the clamp conducts already at 0 dBm and its threshold moves with the mismatch of its devices; the worst sample is still 5.8 points above the 12 % row. The sign-off in the 8-core CI run of 9c887da, with the near slope of the final bench lines, gave SIGNOFF PASS with the same worst figures (16.956 % and 1.441 V) and caught every fault: D4 on its source at 2.7e-8 % of PCE (cold), the stage capacitors at a tenth at 12.83 % (ff) and D2 on its source at 5.83 V of peak Vds (cold, +3 dBm, 100 kOhm).

## Sizing dickson3

`dickson3` has the same specification as `dickson2` with three stages in place of two. Each diode blocks about Vout/3 plus a forward drop, so Vout may reach about 2.5 V at +3 dBm before the Vds row binds, against the 1.225 V that the PCE row needs at 0 dBm (allstagesizer architecture, "Variants"). That window of about 2 times in Vout is wider than the 1.41 times that 3 dB asks of a clamp, so the shunt at n1 of `dickson2`'s second landing suffices and the driven form is not needed. A shunt from VOUT to VSS would block all of Vout, so the shunt sits at n1.

The study `dickson3_n1` held the shunt at n1 and every body on VSS and searched everything else, at the six binding points of the fourth attempt of `dickson2`. Its command and trial table are in `studies/size_dickson3/`. It ran 19 trials, and only its start met every row: `dickson2`'s second-landing sizes in three stages with the upper divider resistor at 60 um (ratio 0.30). The committed `designs/dickson3.toml` is that trial.

| Figure | Schematic, study points | Extracted, study points and tt at -10 dBm |
|---|---|---|
| Worst PCE at 0 dBm, 10 kOhm | 19.45 % (ff) | 21.71 % (ff) |
| Peak Vds and Vgs at +3 dBm | 1.414 V (D3, ss, 100 kOhm) | 1.475 V (D3, ss, 100 kOhm) |
| Vout at -10 dBm, 100 kOhm, tt | not run | 1.046 V |
| Area | 38029 um2 | 38029 um2 |

The peak Vds leaves 25 mV after extraction, and the area 1971 um2 under the 40000 um2 row, because three stages add two capacitors to the column. The sign-off run of every row at every corner is in Run times.

On the schematic at all five corners and four conditions (`corners_schematic.csv` in `studies/size_dickson3/`, from `benches/corners.py` with the committed start table, which was measured on the extracted netlist) the worst PCE is 19.45 % (ff), the worst Vout at -10 dBm 0.872 V (cold) and the peak Vds 1.414 V (D3, ss, 100 kOhm). Every row is met but the landing at cold, -10 dBm, which ended 1.9 % under its power because the schematic starts away from the extracted block's entry.

## Sizing dickson1

`dickson1` has the same specification as `dickson2` with one stage. Each of its two diodes blocks Vout plus the forward drop of the other, so the Vds row caps Vout at +3 dBm near 0.93 V at ss, while the PCE row needs 1.225 V at 0 dBm. No limiter whose current rises with its node voltages fits that, because Vout at +3 dBm is at least Vout at 0 dBm (dickson2 first sizes, "The window of one stage"). The studies of `dickson1` therefore look for the highest worst PCE that meets every other row. The sizer's objective is that PCE, and a trial that misses only the PCE row shows as infeasible.

Three studies ran from the same chain, `dickson2`'s second-landing sizes in one stage, each with a limiter form and D2's body on VSS held fixed, at every point of the trial table above. Their commands, starts and trial tables are in `studies/size_dickson1/`.

| Attempt | Form | Study | Trials | Least peak Vds | Best worst PCE with every other row met on the schematic |
|---|---|---|---|---|---|
| 1 | Shunt at n1 | `dickson1_n1` | 30 | 1.232 V (trial 28, 2.58 %) | 3.70 % (trial 9, 1.374 V) |
| 2 | Shunt at VOUT | `dickson1_vout` | 20 | 1.513 V (trial 14, 3.50 %) | none, no trial under 1.5 V |
| 3 | Driven shunt at n1, fed from VOUT | `dickson1_driven` | 14, two of them stopped | 1.155 V (trial 9, 1.92 %) | 5.88 % (trial 2, 1.499 V) |

Every trial of the first study with a peak Vds of 1.5 V or less stayed under 5 %, and its best, 4.80 % at 1.469 V (trial 13), missed only the landing and the settling at cold, -10 dBm, where the bench's search from the rough start ended 2.9 % off its power. The shunt at VOUT carries the clamp current through the diodes, so D1 blocks Vout plus a drop that grows with that current, and no trial of the second study came under 1.5 V. The driven shunt holds Vout nearest its threshold and reaches the most PCE. Its best trial meets the Vds row by 1 mV on the schematic, less than the 31 mV that extraction added to the committed sizes. It was neither extracted nor run through the limiter step bench. Each attempt stays under the 8.6 % that an ideal clamp at 0.93 V would give.

The committed `designs/dickson1.toml` is trial 9 of the first study: the highest worst PCE among the trials that meet every other row with at least 0.1 V of peak Vds to spare for extraction. It was picked by that rule from `trials_n1.csv`. The command's pick when no trial was feasible was then the least summed excess, trial 11 (6.60 % with 1.692 V of peak Vds): it counted the PCE row among the excesses, so for a block whose PCE row is out of reach it picked a trial that misses the Vds row too. The command now takes the fewest missed rows first; on `trials_n1.csv` that rule gives trial 9, which misses the PCE row alone (worked from the table by the limits of `dickson1`, not by a new run of the study). Extraction raised its peak Vds by 31 mV and its worst PCE by 0.3 points.

| Figure | Schematic, five corners | Extracted, sign-off |
|---|---|---|
| Worst PCE at 0 dBm, 10 kOhm | 3.70 % (ff) | 4.00 % (ff) |
| Peak Vds and Vgs at +3 dBm | 1.374 V (D2, ss, 100 kOhm) | 1.405 V (D2, ss, 100 kOhm) |
| Worst Vout at -10 dBm, 100 kOhm | 0.396 V (ff) | 0.411 V (ff) |
| Area | 30721 um2 | 30721 um2 |

On the schematic the block misses the low-power row at ff by 4 mV, a point that the study did not run (it ran ss and cold at -10 dBm). After extraction it meets it by 11 mV. The divider, 63 kOhm from VOUT with its tap at 0.97 of VOUT, loads the output at -10 dBm as much as half of the 100 kOhm load. The schematic runs are `corners_schematic.csv`, made by `benches/corners.py` with the committed start table, and the extracted figures are those of `signoff run signoff/dickson1.toml -j 4` on the work tree that added the block.

The search draws a storage capacitor for one stage too, although one stage has no even node to put it on. Its side changes nothing but the sampler's draws. The first launch of `dickson1_n1` started every trial from the rough start table of the generator at that time, which put Vout at -10 dBm, 100 kOhm at 1.0 V against 0.63 V, and its trial 0 ended its search 30 % under the power there. The rough start now assumes a PCE of 3 % in place of 10 %, and the launch in the table was made after that change.
