# Run times

The cost of signing off `dickson2` is set by the bench runs on the extracted netlist. The specification has four conditions at five corners and 40 mismatch samples at tt, which is 60 runs of the rect bench (`benches/dickson2/rect.sp`), and the fault entries add five runs for each PCE fault. Every figure below was measured on this machine, with ngspice on one thread per run, and the whole runs pinned to 2 cores (`taskset -c 0,1 signoff run signoff/dickson2.toml -j 2`) while other work ran on the remaining cores.

## One bench run

| Netlist | Condition | Transients | Time |
|---|---|---|---|
| Extracted, diodes in 20 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 62 s |
| Extracted, diodes in 4 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 5.7 s |
| Extracted, diodes in 4 fingers, 12.3 pF output (first sizes) | tt, 0 dBm, 10 kOhm | 1 | 18 s |

Magic extracts every finger as its own device, so the 20-finger diodes gave 81 transistors and 915 resistors, and the 4-finger ones 17 transistors and about 260 resistors. The run length follows Cout times (RLoad parallel 3 kOhm), a lead of a few time constants and three windows of half a time constant, so the larger output capacitor lengthens every transient by 2.5 times.

Most runs need one or two transients. The start table (`benches/dickson2/start.sp`) is taken on the extracted netlist at tt, so the tt runs usually meet the 0.5 % search tolerance at once, and the mismatch samples and the other corners need a second or third transient.

## Whole sign-off

| Run | Design | Spec (60 runs) | Faults | Whole sign-off |
|---|---|---|---|---|
| `signoff run` on 2 cores | 4 fingers, 5 pF output | 668 s | 304 s | 16 min 13 s |
| `signoff run` on 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1155 s | not run whole | 19 min 39 s without faults |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1216 s | 627 s | 30 min 44 s |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 3 time constants (first sizes) | 860 s | 526 s | 23 min 7 s |

DRC, LVS, extraction, the LEF and the lock take about 35 s together. In the second run the faults stopped early on a malformed row of the pending list, so only its spec time counts.

With a lead of four time constants the whole of `.ci/run` took 31 min 37 s on 2 cores (11 s to install, 5 s to build, 37 s of tests and 30 min 44 s of sign-off), and the sign-off alone was 44 s over the 30 minutes that the plan gives it. The faults take a third of it, because the starved D4 fault searches up to six transients at every corner and the two escaping faults four. The settled rows of that run stayed at or below 0.0012 %, against 0.2 %, with a lead of four time constants. The lead was therefore cut to three, which leaves the remaining error about 2.7 times larger and shortens every transient by about 18 %. The next CI run then took 23 min 39 s in all (7 s to install, 4 s to build, 21 s of tests and 23 min 7 s of sign-off), and its largest settling figure was 0.0062 % (cold, -10 dBm, 100 kOhm). The plan allows 60 minutes for the whole of `.ci/run` and 30 minutes for the sign-off of `dickson2`.

## Under the kit's RF model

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

## The sizes of the sizer

The sizes of the study `dickson2_n1` (Sizer, "Re-sizing dickson2") take longer to sign off than the first sizes. `signoff run signoff/dickson2.toml -j 8` on 8 cores took 41 minutes: 662 s for the 60 runs of the specification and 1668 s for the faults. Two own bench runs shared the cores for its last 3 minutes. The extracted netlist holds ML1 as four devices and the output capacitor as three units, and the tt run at -10 dBm, 100 kOhm needed 9 transients to settle when the start table was taken. The time of each fault was not kept.

`.ci/run` on a clean clone of commit 814db75 with an empty HOME, on all 8 cores, exited 0 in 2710 s (45 min 10 s): 5 s to install, 3 s to build, 361 s of tests and 2341 s of sign-off, of which 652 s were the specification and 1688 s the faults. That is within the 60 minutes of `.ci/run`, but the sign-off is 9 minutes over the 30 minutes that the plan gives the sign-off of `dickson2`.

`.ci/run` on a clean clone of commit f1ea47f (the own layout checks) with an empty HOME, on all 8 cores, exited 0 in 2721 s: 3 s to build, 1 s for `make check`, 417 s of tests and 2295 s of sign-off, of which 684 s were the specification and 1609 s the faults.

## Runs outside CI

| Run | Cores | Time |
|---|---|---|
| `make montecarlo SAMPLES=300 SEED=1 WORKERS=8`, 300 extracted runs at tt, 0 dBm, 10 kOhm | 8 | 1423 s, about 38 s a run |
| `make crossings WORKERS=8`, 16 extracted runs at four crossings | 8 | 402 s |
| `make search_vs_random TRIALS=25`, ten studies of 5 schematic runs a trial, one ngspice thread each, all at once | 8 | 54 to 88 min for nine studies; `random_1` was stopped after 91 min at 18 trials |
