# Re-sizing dickson2

The three sizer studies behind the committed sizes of `dickson2`. The Sizer guide gives the result and the analysis ("Re-sizing dickson2"). Every study ran at commit bba8180 on 8 cores, with every diode body on VSS held fixed.

| Study | Start | Command | Trials | File |
|---|---|---|---|---|
| `dickson2_n1`, shunt at n1 | `start_n1.toml` | `python3 -m allstagesizer size studies/size_dickson2/start_n1.toml --trials 60 --seed 1 --workers 10 --study dickson2_n1 --folder build/size/dickson2_n1 --fix limiter_form=shunt_n1 d2_body=VSS d3_body=VSS d4_body=VSS` | 60, every point of the specification | `n1_trials.csv` |
| `dickson2_stack`, stack at VOUT | `start_stack.toml` | `python3 -m allstagesizer size studies/size_dickson2/start_stack.toml --trials 20 --seed 2 --workers 3 --study dickson2_stack --folder build/size/dickson2_stack --points ff:0:10e3 hot:0:10e3 ss:3:10e3 ss:3:100e3 cold:3:100e3 --fix limiter_form=stack d2_body=VSS d3_body=VSS d4_body=VSS` | 20, five points | `stack_trials.csv` |
| `dickson2_vout`, shunt at VOUT | `designs/dickson2.toml` at commit bba8180 | the same as the stack study with `designs/dickson2.toml`, `--seed 3`, `--study dickson2_vout`, `--folder build/size/dickson2_vout` and `--fix limiter_form=shunt_vout d2_body=VSS d3_body=VSS d4_body=VSS` | 20, five points | `shunt_vout_trials.csv` |

The CSV files were written by `allstagesizer size` as `trials.csv` in each run folder and are copied here unchanged. Each holds one row per trial with its parameters and the worst value and point of every row. The first study ran in one process, so its sampler saw every earlier trial when it drew the next. It was not run a second time to show that it repeats. The two shorter studies ran beside it on the same cores.

`corners_schematic.csv` and `corners_extracted.csv` hold trial 16, the committed sizes, at every corner and condition. `benches/corners.py` wrote them, on the schematic and on the extracted netlist, and they are copied here unchanged.

`start_n1.toml` is the first sizes with the shunt moved to n1 at the nearest point of the limiter study (Limiter at n1, step 2: 16 um, divider ratio 0.41), drawn as 4 fingers of 4 um. `start_stack.toml` is the first sizes with a stack of two diode-connected 4 um devices at VOUT, the form of the hand calculation's second attempt.
