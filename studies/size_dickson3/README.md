# Sizing dickson3

The sizer study behind the sizes of `dickson3`, the three-stage block of the same generator. The Sizer guide gives the result ("Sizing dickson3"). The study starts from `start.toml`, the sizes of `dickson2`'s second landing (trial 16 of `dickson2_n1`) in three stages, with the upper divider resistor raised from 47 um to 60 um so that the shunt at n1 clamps near the higher Vout of three stages.

| Study | Command | Trials | File |
|---|---|---|---|
| `dickson3_n1`, shunt at n1 | `python3 -m allstagesizer size /work/runs/d3/start.toml --trials 30 --seed 1 --workers 2 --folder /work/runs/d3 --study dickson3_n1 --fix limiter_form=shunt_n1 d2_body=VSS d3_body=VSS d4_body=VSS d5_body=VSS d6_body=VSS --points ff:0:10000 hot:0:10000 ss:3:10000 ss:3:100000 cold:3:100000 hot:3:100000` at commit 1167d85, then the same with `--trials 24 --seed 2 --workers 6` at commit c635d50 | 19 (trials 0 to 6, then 8 to 18), 1 feasible | `trials.csv` |

The study ran in two processes, one after the other, on the same storage. The first was stopped after trial 6 and the second after trial 17, both by hand, to free the cores and because a change of the bench lines would have broken their running processes. Trials 7 and 18 were stopped with them and show as FAIL, and trials 3 and 8 failed when a transient aborted. The second process took seed 2, so that its sampler did not repeat the first one's random draws.

Only trial 0, the start, met every row at the six points. `corners_extracted.csv` holds it on its extracted netlist at those six points and at tt, -10 dBm, 100 kOhm, from `benches/corners.py` with a rough start table, copied here unchanged.
