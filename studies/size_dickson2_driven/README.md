# Sizing the driven limiter of dickson2

The two sizer studies of the fourth attempt at the Vds row, with the driven shunt at n1 (`driven_n1`) and every diode body on VSS held fixed. The Sizer guide gives the result and the analysis ("Fourth attempt: a driven shunt at n1"), and the hand calculation works the limiter's threshold (dickson2 first sizes, "The window and a driven shunt"). Both studies start from a copy of `start.toml` in their run folder outside the project, the hand sizes of the limiter on the chain of the committed sizes, which is also the test case `tests/cases/dickson2_driven.toml`.

| Study | Command | Trials | File |
|---|---|---|---|
| `dickson2_driven`, every size but the form and the bodies | `python3 -m allstagesizer size /work/runs/size_driven/start.toml --trials 30 --seed 1 --workers 7 --study dickson2_driven --folder /work/runs/size_driven --fix limiter_form=driven_n1 d2_body=VSS d3_body=VSS d4_body=VSS --points ff:0:10000 hot:0:10000 ss:3:100000 ss:3:10000 cold:3:100000 hot:3:100000 tt:3:100000` at commit e14ff7a | 21 (20 completed, 1 stopped), none feasible | `whole_space_trials.csv` |
| `dickson2_driven_limiter`, the limiter alone on the chain of the committed sizes | `python3 -m allstagesizer size /work/runs/size_driven2/start.toml --trials 40 --seed 1 --workers 6 --study dickson2_driven_limiter --folder /work/runs/size_driven2 --fix limiter_form=driven_n1 d2_body=VSS d3_body=VSS d4_body=VSS diode_finger_width_um=25.5 diode_length_um=0.175 diode_fingers=4 stage_ratio=14.230612082785939 storage_side_um=41 output_side_um=55 output_units=3 --points ff:0:10000 hot:0:10000 ss:3:10000 ss:3:100000 cold:3:100000 hot:3:100000` at commit 1167d85 | 15 (11 completed, 3 failed, 1 stopped), 2 feasible | `limiter_trials.csv` |

The first study ran with the bench's lead of one output time constant, which is too short for the limiter's loop. No run at 100 kOhm near the clamp point settled, and trial 0 missed only on_target_stress (6.8 % above the target at cold) and settled_stress. It was stopped after 20 trials, and the generator now gives a driven limiter's runs a lead of four. The second study ran with that lead. Trials 12, 13 and 14 were enqueued by hand into the running study: the start with the lower divider resistor at 22, 23 and 24.5 um in place of 20 um, because extraction had raised the start's peak Vds at ss, +3 dBm, 10 kOhm from 1.496 V to 1.543 V. The study was stopped after trial 13, because a change of the bench lines would have broken its running process, and trial 14 never ran. Trials 9, 10 and 13 failed when ngspice's first time step collapsed at the limiter's nodes, with the kit's RF model on the sense stage and the inverter. Those two devices now run without it (commit 926e8ca).

The CSV files were written by `allstagesizer size`'s own trials table from each study's storage after it was stopped. A trial that was stopped shows as FAIL with that reason.

`corners_schematic.csv` and `corners_extracted.csv` hold trial 12 at every corner and condition of the specification, with the sense stage and the inverter off the RF model. `benches/corners.py` wrote them on the schematic and on the extracted netlist from a rough start table, and they are copied here unchanged.

Trial 12 is the committed `dickson2` since commit 6c7f4e1, signed off with the bench lines of the fifth step (Sizer guide, "Fifth step: the driven limiter's restart").
