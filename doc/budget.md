# Run times

The cost of signing off `dickson2` is set by the bench runs on the extracted netlist. The specification has four conditions at five corners and 40 mismatch samples at tt, which is 60 runs of the rect bench (`benches/dickson2/rect.sp`). signoff runs them on every core that it is given. It then plants the six faults at once, each in a copy of its own with an equal share of the cores (`-j 8` gives each fault one core), so the three faults of the PCE row each run their five corners one after another. Every figure below was measured on this machine, with ngspice on one thread per run.

## Sign-off of dickson2 on 8 cores

| Run | Whole `.ci/run` | Tests | Specification | Faults | Sign-off |
|---|---|---|---|---|---|
| Last green CI runs before the start table per corner (commits 814db75 and f1ea47f, and the closing notes) | 2440 to 2839 s | 339 to 417 s | 594 to 684 s | 1499 to 1767 s | 2295 to 2341 s |
| `signoff run -j 6` on a clone of bd64fcf, with 2 to 3 own runs on the other cores | not run | not run | 770 s | 1718 s | 2488 s |
| `.ci/run` on a clean clone of 2c22ed2, empty HOME, 8 cores | 1598 s | 477 s | 275 s | 833 s | 1109 s |
| `.ci/run` on a clean clone of 2c22ed2, empty HOME, 2 cores (`taskset -c 0,1`) | 3147 s | 520 s | 1142 s | 1470 s | 2614 s |

The sign-off of `dickson2` now takes 18.5 minutes on 8 cores, within the 20 minutes that the plan gives it, and `.ci/run` 52.5 minutes on 2 cores. Both CI runs gave the same value for every item of the specification. At that commit the tests ran on one core whatever the machine had, and at 477 s they were over the 6 minutes that the plan gives them. They now run with one worker a core (Tests in parallel). DRC, LVS, extraction, the LEF and the lock take about 12 s of it. The faults take three quarters, and their time is the time of the slowest fault:

| Fault | Transients, bd64fcf | bd64fcf, 6 cores | Transients, 2c22ed2 | 2c22ed2, 8 cores | 2c22ed2, 2 cores |
|---|---|---|---|---|---|
| `d4_gate_on_source_pce` | 47, of them 2 extensions of 1000 periods | 1717 s | 29, 5 or 6 a corner, one extension of 1000 periods (tt) | 833 s | 974 s |
| `coupling_tenth` | 21 | 845 s | 20, 4 a corner | 759 s | 829 s |
| `d2_gate_on_source_pce` | 18 | 498 s | 20, 4 a corner | 514 s | 635 s |
| `spacing_cut` | | 19 s | | 17 s | 22 s |
| `d4_gate_on_source_lvs`, `d2_gate_on_source_lvs` | | 5 s each | | 4 s each | 5 s each |

The fault times were read from the first and last file that signoff wrote in each fault's folder. The faults hold the sign-off up, not the specification. The D4 and `coupling_tenth` faults need 1.5 to 2.2 V of amplitude at 0 dBm where the sound block needs 0.88 to 1.0 V, so each corner takes four transients or more from the sound block's start, and `coupling_tenth` runs 314 periods a transient against 189, because its smaller stage capacitors raise the output resistance that its generated bench lines estimate (5934 Ohm against 2870 Ohm). During the 14 minutes of the faults at most three of the eight cores are busy.

## Two blocks at once

`.ci/run` on a clean clone of 9fdbe47 with an empty HOME, on 8 cores, signed off `dickson2` and `dickson3` at once, each with 4 cores, and exited 0 in 1348 s: 5 s to install, 6 s to build, 2 s for `make check`, 363 s of tests (979 passed, 2 xfailed) and 972 s of sign-off.

| Block | Specification | Faults | Sign-off | Verdict |
|---|---|---|---|---|
| `dickson2` | 365 s | 606 s | 972 s | SIGNOFF OPEN |
| `dickson3` | 656 s | none | 657 s | SIGNOFF PASS |

The faults of `dickson2` took as many transients as at 2c22ed2 (29 for `d4_gate_on_source_pce`, 20 each for `coupling_tenth` and `d2_gate_on_source_pce`), in 606 s, 551 s and 388 s, read from the first and last file of each fault's folder. Why they ran faster on 4 cores than on 8 at 2c22ed2 was not traced. The sign-off of `dickson3` took 11 minutes against the 10 minutes that the plan gives it. No 2-core run of the two blocks was made. The three blocks are measured below.

## Three blocks at once

`.ci/run` signs off `dickson1`, `dickson2` and `dickson3` at once, with a third of the cores each (the first configurations in name order take the remainder). On a clean clone of 9d729eb with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), it exited 0 in 4918 s, over the 60 minutes that the plan allows `.ci/run` on 8 cores: 7 s to install, 12 s to build, 3 s for `make check`, 483 s of tests (979 passed, 2 xfailed) and 4413 s of sign-off. Each block ran with `-j 1`, so three runs shared two cores. Own runs used the other six cores meanwhile.

| Block | Specification | Faults | Sign-off | Verdict |
|---|---|---|---|---|
| `dickson1` | 870 s | none | 872 s | SIGNOFF OPEN |
| `dickson2` | 2264 s | 2148 s | 4413 s | SIGNOFF OPEN |
| `dickson3` | 3767 s | none | 3768 s | SIGNOFF PASS |

The PCE faults of `dickson2` took 1608 s (`d4_gate_on_source_pce`), 801 s (`coupling_tenth`) and 505 s (`d2_gate_on_source_pce`), read from the first and last file of each fault's folder. The folders of the other three faults held files from across most of the fault stage, so their times were not read.

On a clean clone of cf08224 with an empty HOME, on all 8 cores, `.ci/run` exited 0 in 2538 s (42 min 18 s): 5 s to install, 8 s to build, 3 s for `make check`, 484 s of tests (1103 passed, 2 xfailed) and 2038 s of sign-off. No own run used the cores meanwhile.

| Block | Cores | Specification | Faults | Sign-off | Budget of the plan | Verdict |
|---|---|---|---|---|---|---|
| `dickson1` | 3 | 186 s | none | 187 s | 10 minutes | SIGNOFF OPEN |
| `dickson2` | 3 | 734 s | 1037 s | 1772 s | 20 minutes | SIGNOFF OPEN |
| `dickson3` | 2 | 2037 s | none | 2038 s | 10 minutes | SIGNOFF PASS |

The faults of `dickson2` took 1036 s (`d4_gate_on_source_pce`), 949 s (`coupling_tenth`), 683 s (`d2_gate_on_source_pce`), 29 s (`spacing_cut`) and 11 s and 14 s (the two LVS faults), read from the first and last file of each fault's folder. CI is within its 60 minutes, but `dickson2` is 9.5 minutes over its 20, `dickson3` 24 minutes over its 10, and the tests 2 minutes over their 6. The equal split holds the sign-off up: `dickson1` ends after 3 minutes and leaves its 3 cores idle, while `dickson3`, whose 60 runs of three stages are the longest, runs on 2 cores. On 4 cores in the two-block run it took 657 s. The next section splits the cores by each configuration's measured time.

## Two lanes

`.ci/run` now signs off in two lanes that run at once, each lane's configurations one after another on its share of the cores. Each configuration weighs the core-seconds that its sign-off took in the 8-core run of cf08224 above (`dickson1` 561, `dickson2` 5316, `dickson3` 4076), the heaviest goes first into the lane that weighs less so far, and each lane gets cores in proportion to its weight. On 8 cores that gives `dickson2` 4 cores, and `dickson3` and then `dickson1` the other 4; on 2 cores one core each.

On a clean clone of 75f2845 with an empty HOME, on all 8 cores, `.ci/run` exited 0 in 2291 s (38 min 11 s): 7 s to install, 10 s to build, 3 s for `make check`, 577 s of tests (1125 passed, 2 xfailed) and 1694 s of sign-off. Two own test runs on one core (68 s and a few seconds) overlapped its tests; none ran during its sign-off. The clone's folder had no `../shared/lock` beside it, so its lock item read N/A and the lock was not compared in this run.

| Block | Lane, cores | Specification | Faults | Sign-off | Budget of the plan | Verdict |
|---|---|---|---|---|---|---|
| `dickson2` | 1, 4 | 688 s | 1004 s | 1694 s | 20 minutes | SIGNOFF OPEN |
| `dickson3` | 2, 4 | 1223 s in all | none | 1223 s | 10 minutes | SIGNOFF PASS |
| `dickson1` | 2, 4, after `dickson3` | 164 s in all | none | 164 s | 10 minutes | SIGNOFF OPEN |

The faults of `dickson2` took 1004 s (`d4_gate_on_source_pce`), 942 s (`coupling_tenth`), 701 s (`d2_gate_on_source_pce`), 31 s (`spacing_cut`) and 13 s each (the two LVS faults), read from the first and last file of each fault's folder after the run. The sign-off stage took 1694 s against 1870 s (d8e4b27) and 2038 s (cf08224) with the equal split, and lane 2 ended after 1387 s. `dickson2` is the long pole: its 60 runs of the specification took 2639 core-seconds (81 transients, read from the run folders), which 4 cores finish in 688 s, and its D4 fault then runs its five corners one after another on one core. That fault took 833 s in the 8-core sign-off of `dickson2` alone at 2c22ed2 and 1004 s here, while the other lane kept 4 more cores busy. So in CI `dickson2` is 8 minutes over its 20 and `dickson3` 10 minutes over its 10.

On a clean clone of 50ef003 with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), `.ci/run` exited 0 in 5618 s: 8 s to install, 10 s to build, 4 s for `make check`, 573 s of tests (1125 passed, 2 xfailed) and 5023 s of sign-off, with one core a lane. `dickson2` took 5023 s (specification 2378 s and faults 2644 s, its six faults sharing one core; by the first and last file of each fault's folder `d4_gate_on_source_pce` spanned 1850 s, `coupling_tenth` 962 s and `d2_gate_on_source_pce` 745 s), and lane 2 took 4913 s (`dickson3` 4239 s, then `dickson1` 674 s). That is 700 s more than the equal split at 9d729eb (4918 s), but the two are not a fair comparison: during this run the other six cores ran two 6-core CI runs of later commits, a heavier load than the own runs beside the run of 9d729eb.

Each block alone on the 8 cores that the plan's budgets name: `signoff run signoff/dickson3.toml -j 8` on the same clone, with nothing else running, took 563 s and gave SIGNOFF PASS, within its 10 minutes; `dickson2` alone took 1109 s at 2c22ed2 (above), within its 20. `dickson1` was not run alone; on 4 cores it took 164 s.

## Tests in parallel

`make test` runs the tests under pytest-xdist with one worker a core. The tests of a module that share a fixture of that module (a kit run, a layout build, a PostgreSQL server) are one group and stay on one worker, so that no worker runs such a fixture again. Every test writes into a folder of its own, each worker that needs PostgreSQL starts a server of its own, and only `test_committed_tables_are_current` writes into the project's `build/extracted`.

| Run | Cores | Tests | Time |
|---|---|---|---|
| `.ci/run` on a clean clone of 3879337, one worker | 8 | 1129 passed, 2 xfailed | 600 s |
| `.ci/run` on a clean clone of f4ef639, empty HOME | 8 | 1131 passed, 2 xfailed | 118 s |
| `make test` in a clean clone of f148cee, empty HOME, `taskset -c 0,1` | 2 | 1153 passed, 2 xfailed | 456 s |
| `.ci/run` on a clean clone of 9c887da, empty HOME | 8 | 1170 passed, 4 xfailed | 184 s |

During the 8-core run a trace of the extraction ran on two further cores, one extraction at a time, and during the 2-core run four ngspice runs of the limiter step bench used cores 2 to 7. The longest group is the kit's blocks of `tests/test_bench.py` (`kit_runs`, three kit-model runs of the rect bench in one fixture, 117 s in the 8-core run), and it sets the floor of the 8-core time. Every test file also passed alone, one pytest process a file without xdist, four files at once on cores 2 to 5 (work tree of eb30e88).

## The driven dickson2

The fifth step moved `dickson2` to the driven limiter (trial 12 of `dickson2_driven_limiter`). Its runs restart from every node, and its sign-off was run three times on this machine's 8 cores:

| Run | Bench lines of the driven block | Specification | Its transients (core-seconds) | Faults |
|---|---|---|---|---|
| `signoff run signoff/dickson2.toml -j 8`, work tree of 9c62c33 | lead of one, first slope 4.5 | 1344 s, 17 of 18 items (the stale pending row of the Vds row failed) | 40 samples 183 (7186 s), 20 corners 28 (2027 s) | ended after about 13 minutes; the D2 fault escaped its PCE row at four corners |
| the same, work tree of 41c6e9c | lead of three at +3 dBm into 10 kOhm, first slope 20 | 671 s, 17 of 17 | 40 samples 114 (4137 s), 20 corners 20 (903 s) | ended after about 19 minutes; the D2 fault escaped its PCE row at all five corners |
| `.ci/run` on a clean clone of 9c887da, empty HOME, lane of 4 cores | lead of three at +3 dBm into 10 kOhm, slope 20 within twice the target power | 1346 s, 17 of 17 | 40 samples 114 and 20 corners 20 transients (5253 s) | 3212 s, every fault caught; the D2 fault on the Vds row took 3198 s |

The core-seconds are the spans from each run's deck to the last line of its log. During the specification of the first run nothing else ran (the limiter step bench was stopped by signal), and during its faults copies of its decks with other leads and first slopes ran on up to 5 cores. During the faults of the second run, `make crossings` ran on 3 cores and a probe of the D2 fault on 2. The lead and the first slope halved the specification's transients and its time; why they moved as they did is in the Sizer guide, "Fifth step: the driven limiter's restart". The second and third runs' rows agree: 16.96 % worst PCE (ff), 1.441 V peak Vds. No run of `dickson2` alone on 8 cores was completed with every fault: the first two were ended once their faults showed the escape of the D2 fault, and the third is the CI run below.

### The 8-core CI run

On a clean clone of 9c887da with an empty HOME, on all 8 cores, `.ci/run` exited 0 in 4771 s (79.5 minutes), over the 60 minutes that it may take on 8 cores: 10 s to install, 12 s to build, 5 s for `make check`, 184 s of tests (1170 passed, 4 xfailed, the two listed misses of the trends among them) and 4559 s of sign-off.

| Block | Lane, cores | Specification | Faults | Sign-off | Lane's core-seconds | Budget of the plan | Verdict |
|---|---|---|---|---|---|---|---|
| `dickson2` | 1, 4 | 1346 s | 3212 s | 4559 s | 18236 | 20 minutes | SIGNOFF PASS |
| `dickson3` | 2, 4 | 1255 s in all | none | 1255 s | 5764 with `dickson1` | 10 minutes | SIGNOFF PASS |
| `dickson1` | 2, 4, after `dickson3` | 186 s in all | none | 186 s | | 10 minutes | SIGNOFF OPEN |

A lane's core-seconds are its time times its cores, what it holds of the machine whether its cores are busy or not. The faults of `dickson2` took, read from the first and last file of each fault's folder, 3198 s (`d2_gate_on_source_stress`, 48 transients over its ten runs at +3 dBm, most of them climbing to 2.4 V or to the 3 V cap), 2742 s (`coupling_tenth`, 37 transients), 2438 s (`d4_gate_on_source_pce`, 35 transients, two extensions of 1000 periods at three corners), 31 s (`spacing_cut`) and 13 s each (the two LVS faults). Each runs its corners one after another on one core, so the fault stage used three cores of the lane's four. From about 09:15 on, while the faults ran, `make crossings` ran on 3 further cores, a Monte Carlo run on 2 and, from 09:33, the limiter step bench on 5, so the machine held up to 13 ngspice runs for 8 cores and the last 25 minutes of the faults ran slower than alone by an amount that was not measured. The specification stage ran with nothing else.

The D2 fault holds the run up. Its PCE row was met by the faulted block (34.9 % to 36.9 %), so it moved to the Vds row (Sizer guide, "Fifth step: the driven limiter's restart"), whose ten runs at +3 dBm search a starved block up to the amplitude cap. Without it the sign-off of `dickson2` would have ended with `coupling_tenth`, about 2742 s after its specification, and `.ci/run` near 71 minutes, still over its 60. Neither cut was made in this session.

### Two cores

No 2-core `.ci/run` was made with the driven `dickson2`. By the 8-core run above, one core would run `dickson2`'s specification (5253 core-seconds of transients) and then its six faults one after another (about 8435 seconds of fault runs, taken from their spans on a shared machine), about 13700 s or 3.8 hours, against the 100 minutes that a 2-core run may take, and the other lane `dickson3` and `dickson1` in at most 5764 s. A 2-core run therefore goes past 120 minutes and would not land. The runs that hold it up are, in order of weight, the six faults of `dickson2` (the D2 fault on the Vds row, the stage-capacitor fault whose searches at tt and cold take 5 to 10 runs, the D4 fault with its extensions), then its 40 mismatch samples (114 transients). The lead of three at one condition and the near slope cut the specification's transients from 211 to 134 and its core-seconds from 9213 to 5253 and kept the worst PCE at 16.956 % in all three runs and the peak Vds at 1.441 V in the last two; the faults were not cut.


## Where the transients went

Counted from the run logs of the two sign-offs above:

| Runs | Transients, bd64fcf | Transients, 2c22ed2 |
|---|---|---|
| The 20 runs at the corners of the specification | 1 at tt, 3 to 8 elsewhere, three of them extended | 1 each |
| The 40 mismatch samples | 1 (17 samples) or 2 (23) | 1 (19 samples) or 2 (21) |
| D4 on its source, PCE, a corner | 8 to 10 | 5 or 6 |

Two causes made the long searches.

- The runs at -10 dBm, 100 kOhm run 235 periods, set from Cout times RLoad parallel 2.87 kOhm. At that power the diodes conduct little, and Vout settles with nearly Cout times 100 kOhm, about 1.4 us or 3300 periods. Away from tt each run started from the pre-charge of tt, carried Vout a few percent of the way, and read its power off by as much. The start table now holds an entry for every corner and condition, measured on the extracted netlist at that corner, and each run starts at its own answer.
- The D4 fault is not starved. At the 3 V cap it absorbed 9.3 mW at ff and 8.1 mW at tt in the sign-off of bd64fcf. With D4 off, Vout decays from the sound block's pre-charge through the load with a time constant of about 334 periods, so every run of 189 periods read as unsettled, none could bound the search, and the landing went to the extension of 1000 periods. Each run now restarts from its nodes moved by the drift that their last three window means still predict, which takes the decay in one run, and an unsettled landing is run once more for the usual length before the long extension.

The stop of a starved search was already in the bench: a transient at the amplitude cap that absorbs less than the target ends the search, which prints its figures and fails the on_target row. No fault of `dickson2` reaches it, and `test_starved_block_stops_after_its_run_at_the_cap` holds it to stopping after that one run.

## Run-to-run spread

Two runs of the same block differ by where the search lands in its band (0.5 % either side of the target power, and 0 to +0.5 % at +3 dBm) and by the remaining settling error. Between the sign-off of bd64fcf and that of 2c22ed2, with the same extracted netlist, the figures of the specification moved by at most:

| Figure | Largest change | Change against the change of the landing |
|---|---|---|
| PCE at the five corners | 0.083 % of its value | -0.27 to -0.41 times |
| PCE of the mismatch samples | 0.181 % of its value | -0.29 to -0.39 times |
| Vout at -10 dBm, 100 kOhm | 0.194 % | +0.27 to +0.32 times, and +1.66 at ff, where bd64fcf left 0.13 % of settling |
| Ripple | 0.023 % | -0.15 to +0.14 times |
| Absorbed power over the power of the harmonics | 0.003 % | |
| Peak Vds and Vgs at +3 dBm | 0.214 % | the landing moved up by 0.1 to 0.45 % |

A landing anywhere in the band therefore moves PCE by up to about 0.4 % of its value and Vout by up to 0.3 %, plus at most the 0.2 % of unsettled output that the settled rows allow. Every change above lies within that, so no figure of the sound design other than the +3 dBm peaks changed beyond the spread of its landing. The on_target and settled figures are themselves the landing and the settling error. Both stayed within their rows (power error -0.50 % to +0.46 %, settling error at most 0.017 %). Two runs of one deck under different load also differ, by up to 1e-3 % of absorbed power (the trial sign-off before 2c22ed2 against the CI run).

The stress peaks now land at or above the target, from +0.11 % (cold, 100 kOhm) to +0.46 % (tt, 10 kOhm). D3's peak at ss, +3 dBm, 100 kOhm rose from 1.6486 V to 1.6496 V for a landing 0.28 % above the target, about 3.8 mV for 1 % of power. The Vgs row (1.65 V) is met by 0.36 mV in this run. A landing in the top quarter of the band, above about +0.37 %, would miss it, so a new start table or new sizes can still flip this row.

The extracted netlist itself can differ between two extractions of one GDS. In the CI run of 92e9173 and in 5 of 10 later runs of the test that rebuilds the netlists (`test_committed_tables_are_current`), `make build/extracted/dickson2.spice` hung two coupling capacitors on one piece of n1 where the other runs hung them on two pieces joined by the wiring's resistance, for example one capacitor of 2.53061 fF from RFIN to n1 in place of two of 1.2653 fF, 359 lines in place of 364. Every device, every resistor and each sum of the capacitors between two nets is the same in both forms.

The form is decided inside `signoff extract`. Magic's resistance extraction numbers the pieces of n1 in an order that follows the memory layout of its process, and signoff spreads the coupling of a net over the pieces in the order of their names. Whether the pieces ahead of the MIM plate's piece reach half of a share (0.505 against 0.481) depends on which two pieces come first, so the numbering picks the form. Under `setarch -R` (no address randomisation) every condition gave one netlist byte for byte, and the form then followed the bytes of the environment and the lengths of the paths. Under normal address randomisation each environment gives a draw with odds of its own. 588 extractions were run in a clone of f4ef639, one or two at a time, and Magic alone on one flat GDS with signoff's own script showed the same steps:

| Condition of `make build/extracted/dickson2.spice` | Runs | 359 lines |
|---|---|---|
| From the shell, output to a file, a pipe or a terminal | 26 | 1 |
| From the shell, with another extraction running at once | 8 | 0 |
| From a Python script that captures its output, with the variables that pytest and pyenv's shim add | 10 | 7 |
| Under pytest, `tests/test_sweeps.py -k committed` | 20 | 5 |
| With `env -i` (PATH, HOME and PDK_ROOT only) | 18 | 18 |
| With `env -i` and a dummy variable of 0 to 256 characters, `setarch -R`, one run a length | 257 | 178 |

Pipes against a terminal, the time stamp of the GDS and other runs at once did not change the odds. The folder and the file names change them only through their lengths. No mend lies in the project's call, because fixing the environment and the address layout in the Makefile would fix the form on one machine and one path only, and signoff extracts again in its own run. The `extraction:n1_pieces` row of `signoff/pending` holds it open. The rect bench on both forms, at the start table's amplitude (one transient each), gave:

| Figure | tt, 0 dBm, 10 kOhm, 364 lines | 359 lines | ss, +3 dBm, 100 kOhm, 364 lines | 359 lines |
|---|---|---|---|---|
| PCE | 19.8509 % | 19.8617 % | 2.26681 % | 2.26784 % |
| Vout | 1.40779 V | 1.40775 V | 2.12968 V | 2.12963 V |
| Absorbed-power error | -0.162 % | -0.222 % | +0.280 % | +0.229 % |
| Greatest change of a peak Vds or Vgs | | 0.06 mV (D2) | | 0.12 mV (D2); D3 1.64965 V in both |

The 359-line form absorbs 0.05 % to 0.06 % less at the same amplitude, which is nearly all of its higher PCE, so the two forms lie far inside the spread of a landing above. A second run of the 364-line form at both points gave every figure again exactly. The digest of an extracted netlist in the sweep tables sums the capacitors between two nets, so that both forms read as the same netlist, and `test_committed_tables_are_current` passed in all 23 pytest runs of the trace with either form.

## Two sign-offs at once

`.ci/run` starts `signoff run` on every configuration in `signoff/` at once, each with an equal share of the cores. signoff writes its reports and extracted netlists under `build/signoff/NAME`, and builds each fault in a copy of the project in a new folder under `/var/tmp` (`signoff-` and a random suffix), whose `make all` writes only inside that copy. Two runs at once were tried on a clone of 2c22ed2, with `signoff/dickson2.toml` and a copy of it named `dickson2_twin`, each with `-j 3` on cores 2 to 7 while the 2-core CI run used cores 0 and 1. Both gave the same extracted netlist, the same value for every item of the specification, and the same verdict for every fault, each fault in a folder of its own. The copy failed where `dickson2` was open, because the rows of `signoff/pending` name `dickson2`. The runs took 1783 s and 1818 s (specification 733 s, faults 1050 s and 1083 s).

## Earlier measurements

The tables below were measured before the start table held an entry per corner, with the whole runs pinned to 2 cores (`taskset -c 0,1 signoff run signoff/dickson2.toml -j 2`) while other work ran on the remaining cores, unless a row says otherwise.

### One bench run

| Netlist | Condition | Transients | Time |
|---|---|---|---|
| Extracted, diodes in 20 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 62 s |
| Extracted, diodes in 4 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 5.7 s |
| Extracted, diodes in 4 fingers, 12.3 pF output (first sizes) | tt, 0 dBm, 10 kOhm | 1 | 18 s |

Magic extracts every finger as its own device, so the 20-finger diodes gave 81 transistors and 915 resistors, and the 4-finger ones 17 transistors and about 260 resistors. The run length follows Cout times (RLoad parallel 3 kOhm), a lead of a few time constants and three windows of half a time constant, so the larger output capacitor lengthens every transient by 2.5 times.

Most runs needed one or two transients. The start table (`benches/dickson2/start.sp`) was then taken on the extracted netlist at tt alone, so the tt runs usually met the 0.5 % search tolerance at once, and the mismatch samples and the other corners needed a second or third transient.

### Whole sign-off

| Run | Design | Spec (60 runs) | Faults | Whole sign-off |
|---|---|---|---|---|
| `signoff run` on 2 cores | 4 fingers, 5 pF output | 668 s | 304 s | 16 min 13 s |
| `signoff run` on 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1155 s | not run whole | 19 min 39 s without faults |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1216 s | 627 s | 30 min 44 s |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 3 time constants (first sizes) | 860 s | 526 s | 23 min 7 s |

DRC, LVS, extraction, the LEF and the lock take about 35 s together. In the second run the faults stopped early on a malformed row of the pending list, so only its spec time counts.

With a lead of four time constants the whole of `.ci/run` took 31 min 37 s on 2 cores (11 s to install, 5 s to build, 37 s of tests and 30 min 44 s of sign-off), and the sign-off alone was 44 s over the 30 minutes that the plan gives it. The faults take a third of it, because the starved D4 fault searches up to six transients at every corner and the two escaping faults four. The settled rows of that run stayed at or below 0.0012 %, against 0.2 %, with a lead of four time constants. The lead was therefore cut to three, which leaves the remaining error about 2.7 times larger and shortens every transient by about 18 %. The next CI run then took 23 min 39 s in all (7 s to install, 4 s to build, 21 s of tests and 23 min 7 s of sign-off), and its largest settling figure was 0.0062 % (cold, -10 dBm, 100 kOhm). The plan allows 60 minutes for the whole of `.ci/run` and 30 minutes for the sign-off of `dickson2`.

### Under the kit's RF model

Every MOS now runs with `rfmode=1`, which makes each extracted transient about five times slower (7.5 s against 42 s at tt, 0 dBm, 10 kOhm, one thread, doc/hand_calculation.md, "Diodes"). The RF model also collapses ngspice's time step at 64 points a period where a MOS conducts hard in reverse, which the D4 fault does, so the largest step is now 1/128 period. That step costs nothing measurable, because the RF model's own truncation error already holds the step near it (26.1 s against 26.3 s for one transient of 175 periods at tt, run side by side). The bench wins back part of the cost in three ways:

| Change | Effect, measured on the extracted `dickson2` |
|---|---|
| A lead of one time constant instead of three | A run of 2.5 time constants instead of 4.5 (175 periods at 0 dBm, 10 kOhm). The worst settled figure of the sign-off rose from 0.006 % to 0.085 % (cold, -10 dBm, 100 kOhm), against 0.2 % |
| KLU as the linear solver (`.option klu`) | 16.2 s against 22.7 s for one transient at tt alone, with the same PCE to 1e-4 %. Under a full sign-off on 7 cores the bench runs took 12 % less in sum |
| The next run of the search starts from the last settled nodes scaled to its amplitude | 6 transients against 7 at ss, -10 dBm, 100 kOhm |

| Run | Spec | Faults | Whole sign-off |
|---|---|---|---|
| `.ci/run` on a clean clone, empty HOME, 2 cores (`taskset -c 0,1`), lead of one time constant, before KLU and the scaled start | 2100 s | 1506 s, with the build of one fault broken (see below) | 3606 s, and 3743 s for the whole of `.ci/run` |
| `signoff run signoff/dickson2.toml -j 7`, with KLU and the scaled start | 466 s | 1087 s | 25 min 54 s, 83 min of processor time |
| `.ci/run` on a clean clone of commit 32ac81a, empty HOME, 2 cores (`taskset -c 0,1`), with KLU and the scaled start | 1379 s | 1066 s | 2446 s, and 2595 s for the whole of `.ci/run` |
| `.ci/run` on a clean clone of commit 8d446b9 (one ngspice runner, tests at every limit edge), empty HOME, 2 cores (`taskset -c 0,1`) | 1260 s | 1090 s | 2350 s, and 2575 s for the whole of `.ci/run`, 217 s of it tests |

The first of these was over the 60 minutes of `.ci/run`. The third took 43 min 15 s in all (5 s to install, 4 s to build, 140 s of tests and 40 min 46 s of sign-off), within the 60 minutes of `.ci/run` but still over the 30 minutes that the plan gives the sign-off of `dickson2`. In it the build of the fault `d4_gate_on_source_lvs` failed, because the kit's PCell library writes and deletes a module of a fixed name in the temporary folder when KLayout loads it, and two builds at once broke each other. Every KLayout build now runs with a temporary folder of its own. The D4 PCE fault costs the most, 10 transients at every corner, because its output decays from the pre-charge and never settles.

### The sizes of the sizer

The sizes of the study `dickson2_n1` (Sizer, "Re-sizing dickson2") take longer to sign off than the first sizes. `signoff run signoff/dickson2.toml -j 8` on 8 cores took 41 minutes: 662 s for the 60 runs of the specification and 1668 s for the faults. Two own bench runs shared the cores for its last 3 minutes. The extracted netlist holds ML1 as four devices and the output capacitor as three units, and the tt run at -10 dBm, 100 kOhm needed 9 transients to settle when the start table was taken. The time of each fault was not kept.

`.ci/run` on a clean clone of commit 814db75 with an empty HOME, on all 8 cores, exited 0 in 2710 s (45 min 10 s): 5 s to install, 3 s to build, 361 s of tests and 2341 s of sign-off, of which 652 s were the specification and 1688 s the faults. That is within the 60 minutes of `.ci/run`, but the sign-off is 9 minutes over the 30 minutes that the plan gives the sign-off of `dickson2`.

`.ci/run` on a clean clone of commit f1ea47f (the own layout checks) with an empty HOME, on all 8 cores, exited 0 in 2721 s: 3 s to build, 1 s for `make check`, 417 s of tests and 2295 s of sign-off, of which 684 s were the specification and 1609 s the faults.

## Runs outside CI

| Run | Cores | Time |
|---|---|---|
| `make montecarlo SAMPLES=300 SEED=1 WORKERS=8`, 300 extracted runs at tt, 0 dBm, 10 kOhm | 8 | 1423 s, about 38 s a run |
| `make crossings WORKERS=8`, 16 extracted runs at four crossings | 8 | 402 s |
| `make search_vs_random TRIALS=25`, ten studies of 5 schematic runs a trial, one ngspice thread each, all at once | 8 | 54 to 88 min for nine studies; `random_1` was stopped after 91 min at 18 trials |
