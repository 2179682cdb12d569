# RLoad sweeps

The reference measured one and two stages from a 50 Ohm source at a fixed available power over a range of loads ("Comparison of One and Two Stage RF Rectifiers", section IV.B, figures 5 and 6). These sweeps repeat that in simulation at 0 dBm available power and tt, at 13 loads spaced evenly in log from 1 kOhm to 10 MOhm, the open-circuit point. `make sweeps` runs both sets at once, one ngspice thread a run:

| Set | Cases | Netlist | Table | Plot |
|---|---|---|---|---|
| Extracted blocks | `dickson1`, `dickson2`, `dickson3`, each with its limiter | `build/extracted/NAME.spice` | `extracted.csv` | `extracted.png` |
| Equal chains | `chain1` to `chain3`: the diode and capacitor sizes of `dickson2` in one to three stages, without a limiter | the schematic that `benches/sweep.py` writes | `chains.csv` | `chains.png` |

PCE is over the absorbed power, as in the specification, and the absorbed power is printed beside it, because the blocks are not matched to 50 Ohm and absorb 1.5 % to 46 % of the available milliwatt. The README describes the bench ("The sweep bench"). Each table names its command, its commit and a digest of every file that it was made from.

Both tables were written by `benches/sweep.py --resume`, the command that each names, the chains' at commit 59eb8bc and the extracted blocks' at 59eb8bc and again at 9f044c8, from the same logs, when the digest of an extracted netlist came to sum the capacitors between two nets (every row the same, only the digest and commit lines new). The logs are those of earlier launches with the same bench and the same decks in other run folders, which were copied to `build/sweeps/` with the folder names in the decks changed. The chains' first launch was ended by the time-out of the command that started it, during the last load of `chain3`, and a resumed launch ran that load alone, in 10 runs of up to 3216 periods (968 s). The launches shared 6 cores with Monte Carlo runs and a 2-core CI run, so the times in their logs say little. Every load settled to 0.2 % or less.

## Result

| Figure | Extracted blocks | Equal chains |
|---|---|---|
| Vout at 1 kOhm, one and two stages | 0.2009 V and 0.1805 V | 0.1912 V and 0.1893 V |
| Open-circuit Vout, one and two stages, and their ratio | 0.5151 V and 0.8934 V, 1.735 | 0.7907 V and 1.354 V, 1.713 |
| Load of peak PCE, one, two and three stages | 2.43 kOhm, 13.1 kOhm, 19.3 kOhm | 8.45 kOhm, 17.9 kOhm, 28.2 kOhm |
| Peak PCE, one, two and three stages | 24.47 %, 21.87 %, 18.11 % | 26.25 %, 22.47 %, 19.75 % |
| Absorbed power at 10 kOhm, each block | 157.4 uW, 138.5 uW, 204.2 uW | 61.5 uW, 148.4 uW, 224.9 uW |
| Points above 1.5 V of peak Vds | none (greatest 0.869 V, D1 of `dickson1`) | none (greatest 1.037 V, D1 of `chain1` at 10 MOhm) |

The load of peak PCE and the peak PCE are those of the parabola in log load through the greatest PCE and its two neighbours, because two stage counts can share the grid point of their greatest PCE. `make trends` prints every trend of both tables. All four trends hold in both sets:

| Trend | Extracted blocks | Equal chains |
|---|---|---|
| small_load | holds | holds |
| large_load | holds | holds |
| peak_load | holds | holds |
| peak_pce | holds | holds |

Without a limiter the chains' Vout still rises by 4 % to 8 % from 4.64 MOhm to 10 MOhm, so 10 MOhm lies near the open circuit rather than at it, and the ratio of two stages to one was 1.680, 1.698 and 1.713 at the last three loads. At 1 kOhm the one-stage chain leads two stages by only 1 %, while the extracted `dickson1` leads `dickson2` by 11 %. The limiters clamp the open-circuit Vout of every block (0.52 V, 0.89 V and 1.12 V against 0.79 V, 1.35 V and 1.78 V of the equal chains), but the two-stage ratio still lies inside 1.5 to 2, because each block's clamp rises with its stage count. The clamp of `dickson1`, with its gate at 0.97 of VOUT, holds its output near 0.51 V from 20 kOhm up and takes up to 205 uW there, which is why its PCE falls fastest with the load.

![Vout and PCE of the extracted blocks against the load](extracted.png)

![Vout and PCE of the equal chains against the load](chains.png)

## Where each stage count serves best

In the equal chains one stage gives the most PCE up to about 30 kOhm and the most Vout below about 2 kOhm. Two stages give the most Vout from about 2 to 4 kOhm and the most PCE from about 30 to 100 kOhm, and three stages the most Vout from about 5 kOhm up and the most PCE above 100 kOhm. The blocks move the crossovers of PCE down, because the clamp of `dickson1` sets in near 5 kOhm: one stage leads up to about 6 kOhm, two stages up to about 50 kOhm and three stages above. At 10 kOhm, a load that draws about 0.06 mA from 0.6 V, `dickson2` gives the most PCE of the blocks (21.7 % against 12.4 % and 16.9 %), and from 100 kOhm up `dickson3` gives the most Vout and PCE.

## Check against a second simulation

`tests/test_sweeps.py` runs one sweep point and the rect bench side by side: `dickson1` on the schematic at 10 kOhm absorbed 168.6 uW from the port, with 0.4291 V and 10.92 % PCE, and the rect bench driven to that power (-7.730 dBm) gave 0.4288 V and 10.88 %, within 0.4 %. The same file checks the port's power on a resistor against the hand calculation 4 Rs R / (Rs + R)^2 of the available power: 1000.98 uW on 50 Ohm and 889.76 uW on 100 Ohm, against 1000 uW and 888.89 uW.
