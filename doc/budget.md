# Run times

The cost of signing off `dickson2` is set by the bench runs on the extracted netlist. The specification has four conditions at five corners and 40 mismatch samples at tt, which is 60 runs of `benches/rect.sp`, and the fault entries add five runs for each PCE fault. Every figure below was measured on this machine, with ngspice on one thread per run, and the whole runs pinned to 2 cores (`taskset -c 0,1 signoff run signoff/dickson2.toml -j 2`) while other work ran on the remaining cores.

## One bench run

| Netlist | Condition | Transients | Time |
|---|---|---|---|
| Extracted, diodes in 20 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 62 s |
| Extracted, diodes in 4 fingers, 5 pF output | tt, 0 dBm, 10 kOhm | 1 | 5.7 s |
| Extracted, diodes in 4 fingers, 12.3 pF output (committed) | tt, 0 dBm, 10 kOhm | 1 | 18 s |

Magic extracts every finger as its own device, so the 20-finger diodes gave 81 transistors and 915 resistors, and the 4-finger ones 17 transistors and about 260 resistors. The run length follows Cout times (RLoad parallel 3 kOhm), a lead of a few time constants and three windows of half a time constant, so the larger output capacitor lengthens every transient by 2.5 times.

Most runs need one or two transients. The start table (`benches/rect_start.sp`) is taken on the extracted netlist at tt, so the tt runs usually meet the 0.5 % search tolerance at once, and the mismatch samples and the other corners need a second or third transient.

## Whole sign-off

| Run | Design | Spec (60 runs) | Faults | Whole sign-off |
|---|---|---|---|---|
| `signoff run` on 2 cores | 4 fingers, 5 pF output | 668 s | 304 s | 16 min 13 s |
| `signoff run` on 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1155 s | not run whole | 19 min 39 s without faults |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 4 time constants | 1216 s | 627 s | 30 min 44 s |
| `.ci/run` on a clean clone, empty HOME, 2 cores | 4 fingers, 12.3 pF output, lead of 3 time constants (committed) | 860 s | 526 s | 23 min 7 s |

DRC, LVS, extraction, the LEF and the lock take about 35 s together. In the second run the faults stopped early on a malformed row of the pending list, so only its spec time counts.

With a lead of four time constants the whole of `.ci/run` took 31 min 37 s on 2 cores (11 s to install, 5 s to build, 37 s of tests and 30 min 44 s of sign-off), and the sign-off alone was 44 s over the 30 minutes that the plan gives it. The faults take a third of it, because the starved D4 fault searches up to six transients at every corner and the two escaping faults four. The settled rows of that run stayed at or below 0.0012 %, against 0.2 %, with a lead of four time constants. The lead was therefore cut to three, which leaves the remaining error about 2.7 times larger and shortens every transient by about 18 %. The next CI run then took 23 min 39 s in all (7 s to install, 4 s to build, 21 s of tests and 23 min 7 s of sign-off), and its largest settling figure was 0.0062 % (cold, -10 dBm, 100 kOhm). The plan allows 60 minutes for the whole of `.ci/run` and 30 minutes for the sign-off of `dickson2`.
