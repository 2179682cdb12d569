# Sizing dickson1

The three sizer studies behind the sizes of `dickson1`, the one-stage block of the same generator. The Sizer guide gives the result and its reason ("Sizing dickson1"). Each study holds one limiter form and D2's body on VSS fixed and runs every point of the sizer's trial table. Each started from a copy of a start file here in a run folder outside the project.

| Study | Start | Command | Trials | File |
|---|---|---|---|---|
| `dickson1_n1`, shunt at n1 | `start.toml` | `python3 -m allstagesizer size /work/runs/d1/start.toml --trials 30 --seed 1 --workers 8 --folder /work/runs/d1/att1 --study dickson1_n1 --fix limiter_form=shunt_n1 d2_body=VSS` | 30, all completed | `trials_n1.csv` |
| `dickson1_vout`, shunt at VOUT | `start.toml`, with the form fixed to `shunt_vout` | `python3 -m allstagesizer size /work/runs/d1/start.toml --trials 20 --seed 1 --workers 4 --folder /work/runs/d1/att2 --study dickson1_vout --fix limiter_form=shunt_vout d2_body=VSS` | 20, all completed | `trials_vout.csv` |
| `dickson1_driven`, driven shunt at n1 | `start_driven.toml`, then `start_driven_b.toml` from a second process | `python3 -m allstagesizer size /work/runs/d1/start_driven.toml --trials 20 --seed 1 --workers 4 --folder /work/runs/d1/att3 --study dickson1_driven --fix limiter_form=driven_n1 d2_body=VSS`, and the same from `start_driven_b.toml` with `--trials 10 --seed 2` | 14 (12 completed, trials 12 and 13 stopped) | `trials_driven.csv` |

All three ran on the work tree of commit 2f9461c with the rough start table that assumes a PCE of 3 %, which the commit that added `dickson1` holds. The first two ran at once on 8 cores beside other runs, and the third beside the start-table and corner runs of `dickson1`. The second process of `dickson1_driven` used seed 2, so that its sampler did not repeat the first one's draws, and its start, the first start with the divider's tap 10 % higher, became trial 2. Both of its processes were stopped after trial 11 to free the cores, and trials 12 and 13 show as FAIL with that reason. Its table was written by the sizer's own trials table from the study's storage after the stop.

`corners_schematic.csv` holds the committed sizes (trial 9 of `dickson1_n1`) at every corner and condition of the specification on the schematic, from `benches/corners.py` with the committed start table.
