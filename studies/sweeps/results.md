# RLoad sweeps

The reference measured one and two stages from a 50 Ohm source at a fixed available power over a range of loads ("Comparison of One and Two Stage RF Rectifiers", section IV.B, figures 5 and 6). These sweeps repeat that in simulation at 0 dBm available power and tt, at 13 loads spaced evenly in log from 1 kOhm to 10 MOhm, the open-circuit point. `make sweeps` runs both sets at once, one ngspice thread a run:

| Set | Cases | Netlist | Table | Plot |
|---|---|---|---|---|
| Extracted blocks | `dickson1`, `dickson2`, `dickson3`, each with its limiter | `build/extracted/NAME.spice` | `extracted.csv` | `extracted.png` |
| Equal chains | `chain1` to `chain3`: the diode and capacitor sizes of `dickson2` in one to three stages, without a limiter | the schematic that `benches/sweep.py` writes | `chains.csv` | `chains.png` |

PCE is over the absorbed power, as in the specification, and the absorbed power is printed beside it, because the blocks are not matched to 50 Ohm and absorb 1.5 % to 46 % of the available milliwatt. The README describes the bench ("The sweep bench"). Each table names its command, its commit and a digest of every file that it was made from.

Both tables were written by `make sweeps` from commit 6c7f4e1, which moved `dickson2` to the driven limiter (Sizer guide, "Fifth step: the driven limiter's restart"), every load run again, because the digests of `designs/dickson2.toml` and its extracted netlist had changed and the logs of the earlier launches were not on this machine. The launch took 67 minutes on 6 cores that it shared with the start-table runs and the limiter step bench of `dickson2`, so the times in its logs say little. The chains' rows came out the same as those of the earlier tables, which were written by `benches/sweep.py --resume` at 59eb8bc, and so did the rows of `dickson1` and `dickson3` within the last digit of a few figures. Every load settled to 0.2 % or less (0.191 % at most).

## Result

| Figure | Extracted blocks | Equal chains |
|---|---|---|
| Vout at 1 kOhm, one and two stages | 0.2009 V and 0.1785 V | 0.1912 V and 0.1893 V |
| Open-circuit Vout, one and two stages, and their ratio | 0.5151 V and 0.7102 V, 1.379 | 0.7907 V and 1.354 V, 1.713 |
| Load of peak PCE, one, two and three stages | 2.43 kOhm, 7.46 kOhm, 19.3 kOhm | 8.45 kOhm, 17.9 kOhm, 28.2 kOhm |
| Peak PCE, one, two and three stages | 24.47 %, 16.06 %, 18.11 % | 26.25 %, 22.47 %, 19.75 % |
| Absorbed power at 10 kOhm, each block | 157.4 uW, 164.2 uW, 204.2 uW | 61.5 uW, 148.4 uW, 224.9 uW |
| Points above 1.5 V of peak Vds | none (greatest 0.869 V, D1 of `dickson1`) | none (greatest 1.037 V, D1 of `chain1` at 10 MOhm) |

The load of peak PCE and the peak PCE are those of the parabola in log load through the greatest PCE and its two neighbours, because two stage counts can share the grid point of their greatest PCE. `make trends` prints every trend of both tables. The equal chains hold all four trends; the extracted blocks hold two:

| Trend | Extracted blocks | Equal chains |
|---|---|---|
| small_load | holds | holds |
| large_load | fails: ratio 1.379 against 1.5 to 2 | holds |
| peak_load | holds | holds |
| peak_pce | fails: two stages 16.06 % under three stages 18.11 % | holds |

Both misses come from the driven limiter of `dickson2`. Its divider from VOUT and the loads of its sense stage and inverter from n2 draw current at every power, also below the clamp, so at 0 dBm available the block peaks lower and earlier and its open-circuit Vout stops at 0.71 V, where the shunt of trial 16 reached 0.89 V and 21.87 %. The two failing checks are listed misses in `signoff/pending` (`miss:trend_large_load`, `miss:trend_peak_pce`). The rows of the specification judge the block at its absorbed power, where the driven limiter meets them (Sizer guide, "Fifth step: the driven limiter's restart").

Without a limiter the chains' Vout still rises by 4 % to 8 % from 4.64 MOhm to 10 MOhm, so 10 MOhm lies near the open circuit rather than at it, and the ratio of two stages to one was 1.680, 1.698 and 1.713 at the last three loads. At 1 kOhm the one-stage chain leads two stages by only 1 %, while the extracted `dickson1` leads `dickson2` by 12.5 %. The limiters hold the open-circuit Vout of every block (0.52 V, 0.71 V and 1.12 V against 0.79 V, 1.35 V and 1.78 V of the equal chains). The clamp of `dickson1`, with its gate at 0.97 of VOUT, holds its output near 0.51 V from 20 kOhm up and takes up to 205 uW there, which is why its PCE falls fastest with the load.

![Vout and PCE of the extracted blocks against the load](extracted.png)

![Vout and PCE of the equal chains against the load](chains.png)

## Where each stage count serves best

In the equal chains one stage gives the most PCE up to about 30 kOhm and the most Vout below about 2 kOhm. Two stages give the most Vout from about 2 to 4 kOhm and the most PCE from about 30 to 100 kOhm, and three stages the most Vout from about 5 kOhm up and the most PCE above 100 kOhm. Among the blocks `dickson1` leads in PCE up to between 4.6 and 10 kOhm and `dickson3` above, and `dickson2` leads at no load: the static load of its driven limiter costs it 5 to 6 points at 10 kOhm (15.9 % against 12.4 % and 16.9 %; 21.7 % with the shunt of trial 16). From 4.6 kOhm up `dickson3` gives the most Vout.

## Check against a second simulation

`tests/test_sweeps.py` runs one sweep point and the rect bench side by side: `dickson1` on the schematic at 10 kOhm absorbed 168.6 uW from the port, with 0.4291 V and 10.92 % PCE, and the rect bench driven to that power (-7.730 dBm) gave 0.4288 V and 10.88 %, within 0.4 %. The same file checks the port's power on a resistor against the hand calculation 4 Rs R / (Rs + R)^2 of the available power: 1000.98 uW on 50 Ohm and 889.76 uW on 100 Ohm, against 1000 uW and 888.89 uW.
