# allstagesizer

allstagesizer sizes and generates integrated Dickson RF-DC rectifiers on IHP SG13G2 (the kit `ihp-sg13g2` under `$PDK_ROOT`). A rectifier is described by its sizes in `designs/NAME.toml`. From that one description the tool writes the schematic netlist, the layout and the LEF, and the project signs the block off over corners and mismatch after extraction.

The first block is `dickson2`, a two-stage rectifier with a driven shunt limiter on its first stage node, for a harvesting tag that shares its antenna between the radio and the rectifier. The same generator gives `dickson1` and `dickson3`, the one-stage and three-stage blocks for a second chip.

| Block | Stages | Area | Worst PCE, 0 dBm, 10 kOhm | Worst Vout, -10 dBm, 100 kOhm | Worst peak Vds and Vgs, +3 dBm | Worst of 40 mismatch samples at tt | Verdict | Run |
|---|---|---|---|---|---|---|---|---|
| `dickson1` | 1 | 30721 um2 | 4.00 % (ff), against 15 % | 0.411 V | 1.405 V (D2, ss, 100 kOhm) | 4.37 %, against 12 % | SIGNOFF OPEN | `.ci/run` on a clean clone of cf08224, 8 cores |
| `dickson2` | 2 | 32868 um2 | 16.96 % (ff) | 0.736 V (cold) | 1.441 V (D1, ss, 10 kOhm) | 17.80 % | SIGNOFF PASS | `.ci/run` on a clean clone of 9c887da, 8 cores |
| `dickson3` | 3 | 38029 um2 | 21.71 % (ff) | 0.998 V | 1.475 V (D3, ss, 100 kOhm) | 22.37 % | SIGNOFF PASS | `.ci/run` on a clean clone of cf08224, 8 cores |

Every figure is after extraction, at the worst of the five corners. The rows that are still open are in `signoff/pending`. One stage cannot meet the PCE rows beside the Vds row, because each of its diodes blocks Vout plus a forward drop (dickson2 first sizes, "The window of one stage"), so `dickson1` is sized for the most PCE that holds every other row. Over 300 mismatch samples at tt (`make montecarlo SAMPLES=300`) the worst PCE is 4.335 % for `dickson1` and 22.371 % for `dickson3`, and over 100 samples of the driven `dickson2` is 17.805 % (Monte Carlo).

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF from the antenna switch, 2.45 GHz |
| VOUT | output | Rectified output into the load |
| VSS | ground | Ground and substrate |

## Setting up

You need the tools that this machine has on its PATH: ngspice, KLayout, Magic, Netgen, GNU make and Python 3.11, and the IHP SG13G2 kit in `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which judges DRC, LVS, extraction and the specification. The project never changes it.

Build the blocks and sign them off:

    make setup signoff

Run the tests:

    make setup test

`make setup` installs the package and its Python dependencies (jinja2, spicelib, optuna, pytest, pytest-xdist) with pip. `make test` runs the tests with one worker a core (`TEST_WORKERS`, by default what `nproc` gives), names each test as it ends and prints what every test printed at the end. The tests of a module that share a fixture of that module (a kit run, a layout build, a PostgreSQL server) stay on one worker, and every test writes into a folder of its own, but for the test of the sweep tables, which extracts the three blocks into `build/extracted` as `make` does. `.ci/run` does all of the above from a clean tree and runs `make check` on the built layouts. It then signs off every configuration in `signoff/` in two lanes that run at once, each lane's runs one after another on its share of the cores, with each `signoff run`'s log in `build/ci/NAME.log`. The lanes and their shares follow each configuration's measured time (Run times, "Three blocks at once"): on 8 cores `dickson2` runs on 4 cores, and `dickson3` and then `dickson1` on the other 4. It prints the open items of `signoff/pending`, the time of each stage and each block's verdict and time, and it fails when a layout check or any sign-off fails.

## The verdict

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, which is the project's one list of open items. Read that list before you use a block: a row there is a figure of the specification that the block does not meet yet, with the figure that it reached.

## Making a block

| Command | What it writes |
|---|---|
| `python3 -m allstagesizer build designs/dickson2.toml` | `cells/dickson2.spice`, the schematic netlist, and `benches/dickson2/rect.sp`, the block's bench lines (`make netlist`) |
| `make gds` | `build/gds/dickson2.gds` and `build/lef/dickson2.lef`, drawn by KLayout from the kit's SG13_dev PCells |
| `make lef` | copies the built LEF to `lef/dickson2.lef`, which is committed |
| `signoff run signoff/dickson2.toml` | the sign-off report in `build/signoff/dickson2/` |
| `signoff sim signoff/dickson2.toml rect --schematic --corner tt` | the bench on the schematic, while you design |
| `make check` | the own layout checks on every built block: a guard ring around every MOS, LU.b and the spacing beside wide metal, with a short report per block (Own layout checks) |
| `python3 -m allstagesizer.rules.wells designs/dickson2.toml build/gds/dickson2.gds` | one line for each diode in an isolated p-well, naming the nets of its n-well tie, its p-taps and the substrate; it fails when one is not on the diode's cathode, anode or VSS |
| `python3 -m allstagesizer size designs/dickson2.toml --trials 100 --seed 1 --workers 8` | an optuna study of the sizes against batch ngspice in `build/size/dickson2/`, and the best feasible sizes in `build/size/dickson2/dickson2.toml` (Sizer guide) |
| `python3 benches/corners.py designs/dickson2.toml --workers 8` | the rect bench on the schematic at every corner and condition of the specification, a table of the RFIN amplitude and the peaks of Vds, Vgs and the body-referenced voltages, and the worst value of each row; `--cell build/extracted/dickson2.spice` runs the extracted netlist |
| `python3 benches/limiter_step.py designs/dickson2.toml --cell build/extracted/dickson2.spice --workers 8` | the limiter step bench at every corner of the specification and at 10 and 100 kOhm, with the settling times of Vout, lg and the amplitude of n1 and the clamp level, in `build/limiter_step/dickson2/step.csv` (The limiter step bench) |
| `make montecarlo SAMPLES=300 SEED=1` | the rect bench over the kit's mismatch at tt, 0 dBm and 10 kOhm on the extracted netlist, one seed a sample from SEED up, its table in `studies/montecarlo/dickson2.csv`, and the worst sample, the mean, the standard deviation and the count below the row's 12 % (Monte Carlo) |
| `make crossings` | every condition of the specification on the extracted netlist at the corner crossings of `studies/crossings/corners.toml`, with the worst value of each row (Corner crossings) |
| `make sweeps` | the RLoad sweep at 0 dBm available from a 50 Ohm port at tt, from 1 kOhm to 10 MOhm at 13 loads, of the extracted blocks and of the chains of `dickson2`'s sizes without a limiter, as `studies/sweeps/extracted.csv` and `chains.csv` with a plot of each (RLoad sweeps) |
| `make trends` | the four trends of the reference measurements on the committed sweep tables, and a line for every file that changed since a table was made |
| `make search_vs_random TRIALS=25 SEEDS="1 2 3 4 5"` | sizer studies with optuna's TPE and random samplers, one a seed, all at once, and their comparison (Search against random sampling) |
| `signoff extract signoff/dickson2.toml` then `python3 benches/refresh_start.py designs/dickson2.toml --cell build/extracted/dickson2.spice --workers 8` | `benches/dickson2/start.sp`, the bench's start amplitude and pre-charge for each corner and condition of the specification, from runs at every corner; `--lead-tau 8` gives every run a lead of eight output time constants, which the driven limiter needs when the table's limiter nodes are far from their answer |

One `Rectifier` object, read from the design file, writes every view: the netlist, the bench lines and, through the KLayout run of `make gds`, the layout and the LEF. CI builds them all from the design files and fails when one differs from its committed copy.

### The design file

| Key | Unit | Meaning |
|---|---|---|
| `name` | | Cell name of the block |
| `kit` | | `ihp-sg13g2` |
| `stages` | | Stage count n, 1 to 6. The chain holds 2n diodes from VSS through n1 to n(2n-1) to VOUT |
| `[diode]` `finger_width_um`, `length_um`, `fingers` | um, um, count | Size of every diode (`sg13_lv_nmos`, gate on drain). Total width is the finger width times the count |
| `[diode]` `bodies` | | Body of each diode from D1 up: `"VSS"` (the substrate) or `"anode"` (an isolated p-well on its anode, drawn with the kit's `isolbox`). All `"VSS"` when left out |
| `[stage_capacitor]`, `[storage_capacitor]`, `[output_capacitor]` `width_um`, `length_um`, `units` | um, um, count | `cap_cmim` units from RFIN to each odd node, from each even node to VSS, and from VOUT to VSS. `units` repeats the unit in parallel and defaults to 1 |
| `[limiter]` `form` | | `"shunt_vout"` (a shunt NMOS from VOUT to VSS), `"shunt_n1"` (a shunt NMOS from n1 to VSS), `"driven_n1"` (a shunt NMOS from n1 to VSS whose gate is driven through a sense stage and an inverter) or `"stack"` (diode-connected NMOS in series from VOUT to VSS) |
| `[limiter.device]` `finger_width_um`, `length_um`, `fingers` | um, um, count | Size of the shunt ML1, or of each device of the stack |
| `[limiter.upper]`, `[limiter.lower]` `width_um`, `length_um`, `bends` | um, um, count | The `rppd` divider from VOUT. Its tap is the shunt's gate (node lg) in the shunt forms and the sense gate (node ls) in the driven form. Length is per segment, as the PCell's `l`. Not in the stack form |
| `[limiter.sense]`, `[limiter.inverter]` `finger_width_um`, `length_um`, `fingers` | um, um, count | The sense NMOS ML2 (gate ls, drain la) and the inverter ML3 (gate la, drain lg). Driven form only |
| `[limiter.sense_load]`, `[limiter.inverter_load]` `width_um`, `length_um`, `bends` | um, um, count | The `rppd` loads RA (n2 to la) and RB (n2 to lg), fed from n2, or from VOUT in one stage. Driven form only |
| `[limiter]` `count` | count | Devices in the stack, 1 to 4 (nodes ls1 and up). Stack form only |

The design file is checked before anything is written. Every size must be a finite number at or above the kit's minimum and on its grid. A MOS takes a finger width of 0.3 um or more on the 10 nm grid, a length of 0.13 um or more on the 5 nm grid, and 1 to 100 fingers. A MIM unit takes sides of 1.14 um or more on the 5 nm grid and at most 8 pF, and a capacitor takes 1 to 100 units (a bound of the generator, not of the kit). An rppd takes a width and a segment length of 0.5 um or more on the 5 nm grid, and 0 to 100 bends. The name must be a plain cell name of ASCII letters, digits and `_` that does not begin with a digit. A design file that breaks one of these rules, names an unknown kit or key or a limiter key of another form, is not UTF-8 TOML, or is a folder is refused, and so is a `--cells` or `--benches` place that a file already takes. `allstagesizer build` then prints one line on stderr that names the file and the key, exits with code 2 and writes no file.

Each diode in an isolated p-well gets an `isolbox` whose n-well sits on the diode's cathode. Its junction to the p-well then lies across the diode in the diode's own direction, and its junction to the substrate is reversed wherever the cathode lies above VSS. The generator writes that reason into the netlist. signoff cannot judge such a block yet: its LVS refuses the `isolbox`, the kit's KLayout deck leaves its n-well terminal open, and Magic extracts none. The two rows `isolbox:lvs` and `isolbox:pex` of `signoff/pending` hold that open, and the well check above stands in for the ties of each well.

### The bench

`benches/rect.sp` is the bench that every block shares: the source (an ideal voltage source at RFIN), the load, the amplitude search, the settling estimate and the figures. `benches/NAME/rect.sp` holds the lines that depend on the block, typed out from its element table: the cell, the `.ic` of VOUT and every inner node, the output capacitor and output resistance that set the run length, and the peaks of every MOS. It includes `benches/rect.sp`, and it is the deck that signoff runs. The bench searches the source amplitude until the absorbed power is within 0.5 % of the target. At +3 dBm (`stress_dbm`), where the stress rows are judged, it takes only a landing from the target to 0.5 % above it, so that no peak is taken below its stated power. Each transient starts from the end of the last one, with every restart node moved by the drift that its last three window means still predict (a node that charges or decays as an exponential). The restart nodes of a block with a driven limiter include the limiter's own nodes, because its gate, left to the initial solution, took several output time constants to come back after each restart (Sizer guide, "Fifth step: the driven limiter's restart"). Its generated lines give a lead of three output time constants at +3 dBm into 10 kOhm alone, where its loop still rings after a restart, and a step from a run within twice its target power (`near_ratio`) a slope of 20 (`slope_near`) in place of the 4.5 of `slope_start`, because at the clamp its absorbed power rises about as the 22nd power of the amplitude. A run that has not settled still bounds the search when its log power lies further from the target than 50 times its settle error (`bound_ratio`). Below the threshold of a sharp limiter a run at 100 kOhm settles slowly, and without such a low end the search overshoots. A search that reaches the amplitude cap of 3 V and still absorbs less than the target is starved. It stops there and prints its figures, which fail the on_target row, because absorbed power rises with amplitude. A run that lands on target but has not settled is run once more at the same amplitude for the usual length, and once more with a lead of 1000 periods only if it is still unsettled. The search takes at most ten transients in all. The bench prints each figure once, after the search:

| Figure | Meaning |
|---|---|
| `pce_pct`, `vout_v`, `ripple_mv` | PCE, mean Vout and peak-to-peak Vout over the settled window |
| `pabs_uw`, `pabs_error_pct`, `pabs_ratio` | Absorbed power, its error against the target, and its ratio to the power from the harmonics of v and i |
| `settle_error_pct` | Remaining Vout error extrapolated from the last three windows |
| `dN.vds_peak_v`, `dN.vgs_peak_v` | Peak abs(Vds), and the larger of peak abs(Vgs) and abs(Vgd), of every MOS (`d1`, `ml1` and so on) |
| `dN.vsb_peak_v`, `dN.vdb_peak_v`, `dN.vgb_peak_v` | Body-referenced peaks of every MOS, which the lv model card limits to 1.6 V. The specification has no row for them, so signoff judges none |

`benches/NAME/start.sp` sets where the amplitude search starts. `allstagesizer build` writes a rough one for a new block, and `benches/refresh_start.py` replaces it with values measured on the extracted netlist at every corner and condition of the specification. With the bench's lead of one output time constant, the driven `dickson2` missed its power: from the rough table its search ended 7.3 % under at ss, 0 dBm, 10 kOhm, and from the table of trial 12 at ceea493 with rough limiter nodes its ten transients at cold, +3 dBm, 10 kOhm ended at twice the target. Its table was measured from the second with `--lead-tau 8`, which landed every point in one transient. The lead sets only how a run reaches its answer. The bench takes the entry of its own corner, which it knows by the kit's `sg13g2_lv_nmos_ctl` of the MOS section and by the temperature. A mismatch sample at tt takes the tt entry, and a corner without an entry (a crossing, say) takes the tt values of its condition. A run at a corner of the specification then starts at its own answer, and a mismatch sample near it.

### The limiter step bench

`benches/limiter_step.sp` times how a block with a limiter settles after a change of its input amplitude, because the rect bench's search changes the amplitude from run to run and can only land where each run settles. `benches/limiter_step.py` first lands the rect bench at the low power (0 dBm) and the high power (+3 dBm) of each corner and load, then runs the block from its landing at the low amplitude, steps it to the high amplitude and back, each for 12 output time constants, and restarts it at the high amplitude four ways:

| Run | Starts from | At |
|---|---|---|
| `continuous` | the landing at the low power, stepped up and back at whole periods | low, high, low |
| `step`, `step_held` | the end of the low segment, the chain's nodes alone or the limiter's nodes too | high |
| `again`, `again_held` | the end of the high segment, the chain's nodes alone or the limiter's nodes too | high |

For each run it prints how long Vout, lg (each as a mean over a period) and the amplitude of n1 (half of its peak-to-peak in a period) take to stay within 0.2 % of their final values, in output time constants of the rect bench (Cout times RLoad parallel Rout), and the final values. The final value is the mean of the last half time constant, and a run whose last half time constant spans more than the band reads as not settled. The Vout of the `continuous` run's high segment is the clamp level at the +3 dBm amplitude.

### The sweep bench

`benches/sweep.sp` runs a block at one load from a 50 Ohm port at a fixed available power (`pav_dbm`, 0 dBm by default), as the reference measured, because at a fixed absorbed power Vout grows without bound as the load rises. `benches/sweep.py` renders the block's own lines around it, as for the rect bench, and steps the load upward from 1 kOhm to 10 MOhm, each load starting from the settled nodes and the window length of the load below it. Each run restarts from its nodes moved by their drift, RFIN included, because the port's 50 Ohm carries the stage capacitors' current. Near the open-circuit point Vout creeps over thousands of periods, so a run whose window differences shrink by less than 0.95 a window takes windows four times as long next time, up to 1024 periods. The settling estimate ends each load at 0.2 %, within ten runs. The script writes one table for a set of cases, and a case per stage count.

| Column | Meaning |
|---|---|
| `vout_v`, `pce_pct` | Mean Vout over the last window, and PCE over the absorbed power |
| `pabs_uw`, `pav_uw` | Absorbed power at RFIN and the port's available power |
| `settle_error_pct`, `runs` | Remaining Vout error and the transients that the load took |
| `rfin_peak_v` | Peak abs(v(RFIN)) over the last windows |
| `vds_peak_v`, `vds_peak_device`, `over_limit` | Greatest peak abs(Vds) of every MOS, its device, and 1 where it lies above 1.5 V, because the kit's models do not break down |

The table begins with the command, the commit and a digest of every design file and netlist that it was made from. `make trends` and the tests compare those digests with the files as they are now. `make trends` (`allstagesizer/trends.py`) refuses a table whose `over_limit` disagrees with its `vds_peak_v`, prints the points flagged above 1.5 V, and judges the four trends. A greatest PCE at the first or last load, or shared with it, is no peak, because PCE has not fallen at that end.

### Running ngspice

The tests, `benches/refresh_start.py` and `characterisation/characterise.py` run ngspice through one runner, `allstagesizer/spice.py`. It runs each deck in batch mode in a folder of its own, on one thread, with spicelib's `SimRunner`, and it reads the vectors that a deck writes with `write` through spicelib's raw reader. A run that exits with an error, crashes or outlasts the one-hour guard raises an error that names the deck, and a log with an error line fails its check. The runner types out the ngspice command itself. spicelib's command adds `-r`, and with it batch ngspice repeats every dot analysis after the control script to fill the raw file (13.9 s against 8.7 s for one RC transient run both ways).

Commit the design file, the generated netlist, the bench lines, the LEF and the start table together. The start table only sets where the search begins, but a stale one costs extra transients at every corner and sample. GDS, waveforms and extraction output stay in `build/` and are never committed.

## Documents

| Document | Contents |
|---|---|
| `doc/hand_calculation.md` | The first sizes of `dickson2` and the figures behind them |
| `doc/budget.md` | Measured run times of the bench and of sign-off |
| `doc/model.md` | The analytic model, the diode characterisation that it reads and its agreement with ngspice |
| `doc/sizer.md` | How you run the search on one machine or several, its space and constraints, and how you read its result |
| `doc/layout_checks.md` | The own layout checks of a built block (guard rings, LU.b, wide-metal spacing) and how you read their report |
| `doc/montecarlo.md` | The long Monte Carlo of `dickson2` and its agreement with signoff's samples |
| `doc/design_review.rst` | The findings of both design reviews, each with its fix and the test or run that covers it |
| `studies/limiter_n1/results.md` | Schematic study of a limiter at n1 in place of VOUT |
| `studies/crossings/results.md` | `dickson2` on its extracted netlist at the corner crossings |
| `studies/search_vs_random/results.md` | The sizer with TPE against random sampling over five seeds |
