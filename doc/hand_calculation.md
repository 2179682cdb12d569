# dickson2 first sizes

`dickson2` is a two-stage Dickson rectifier: four diode-connected `sg13_lv_nmos` devices in a chain VSS, n1, n2, n3, VOUT, stage capacitors from RFIN to n1 and n3, a storage capacitor on n2 and an output capacitor on VOUT. A shunt `sg13_lv_nmos` at VOUT, with its gate on the tap lg of an `rppd` divider from VOUT, limits the output. The sizes below come from the hand calculation in this document and were then checked by simulation. Every simulated figure names its run. They are kept as the test case `tests/cases/dickson2_first.toml`. The committed sizes in `designs/dickson2.toml` now come from the sizer, with the shunt at n1 (Sizer, "Re-sizing dickson2").

| Element | Size | Value |
|---|---|---|
| D1 to D4 | 4 fingers of 25 um, L = 0.13 um | 100 um each |
| C1, C3 (stage) | 36 um by 36 um | 1.95 pF |
| C2 (storage) | 40 um by 40 um | 2.41 pF |
| COUT (output) | two units of 64 um by 64 um | 12.3 pF |
| ML1 (shunt) | 1 finger of 1 um, L = 0.13 um | 1 um |
| RU (upper) | w = 0.5 um, l = 50 um, 2 bends | 78.9 kOhm |
| RL (lower) | w = 0.5 um, l = 45 um, 4 bends | 118.7 kOhm |

The MIM capacitance is 1.5 fF/um2 plus 0.04 fF/um of perimeter, and the `rppd` resistance follows the kit model's effective length (260 Ohm per square and 35 Ohm um per head). Both are the figures that `allstagesizer/devices.py` uses and the tests check.

## Output and load

The PCE row asks for 15 % at 1 mW absorbed into 10 kOhm. The output must therefore reach

    Vout >= sqrt(0.15 * 1 mW * 10 kOhm) = 1.225 V,  Iload = 0.1225 mA

at every corner. The lossless floor of the input resistance of an n-stage Dickson is RL/(8 n^2) = 312 Ohm for n = 2. The block settles well above it. At tt the bench finds 1 mW at an amplitude of 1.05 V, an input resistance of 1.05^2/(2 * 1 mW) = 550 Ohm (bench `rect`, extracted, tt, 0 dBm, 10 kOhm).

## Diodes

The chain carries the load current and the limiter's current, together about 0.25 mA at 0 dBm. Each diode conducts for roughly a quarter of the period, so its peak current is near 1 mA. The shortest length (0.13 um) gives the lowest threshold. At 100 um the forward drop at 1 mA is 0.43 V at ff and 0.54 V at ss, and the drop at 0.1 mA is 0.29 V (hot) to 0.42 V (ss). These figures come from `benches/limiter_dc.sp`, run with ngspice on the schematic at each corner:

| Corner | Drop at 0.1 mA (V) | Drop at 1 mA (V) | Drop at 3 mA (V) |
|---|---|---|---|
| tt | 0.365 | 0.485 | 0.577 |
| ff | 0.314 | 0.434 | 0.524 |
| ss | 0.421 | 0.536 | 0.628 |
| hot | 0.291 | 0.429 | 0.533 |
| cold | 0.410 | 0.521 | 0.608 |

A wider diode lowers the drop only slowly (about 60 mV a decade of current) and adds capacitance at the odd nodes. The upper three diodes sit on a body at VSS, so their threshold rises with the node voltage. This body effect is why the block needs about 1.05 V of amplitude for 1.39 V out, where an ideal two-stage chain would need about 0.35 V.

Magic extracts every finger as a device of its own. The first layout used 20 fingers of 5 um, and one extracted transient then took 62 s. With 4 fingers of 25 um it takes 5.7 s (ngspice, one thread, tt, 0 dBm, 10 kOhm, 158 periods, 5 pF output).

Long fingers carry more gate resistance, which only the kit's RF model (`rfmode=1`) holds. The comparison was therefore run with and without it, each with the 12.3 pF output, by `signoff sim signoff/dickson2.toml rect --corner tt --samples 0 --at pin_dbm=0 --at rload=10e3` on clones of the first landing (commit bff4a05, its bench and start table), with `rfmode=1` added to every MOS for the RF rows:

| Diodes | Model | PCE, extracted | PCE, schematic | Extracted time per transient |
|---|---|---|---|---|
| 4 fingers of 25 um | `rfmode=0` | 19.20 % | 19.57 % | 7.5 s |
| 4 fingers of 25 um | `rfmode=1` | 19.15 % | 18.80 % | 42 s |
| 20 fingers of 5 um | `rfmode=0` | 18.78 % | 19.08 % | 61 s |
| 20 fingers of 5 um | `rfmode=1` | 18.78 % | 17.50 % | 293 s |

The search tolerance of 0.5 % of power is worth about 0.035 points of PCE here, so 4 fingers beat 20 by 0.4 points after extraction with either model, and the long fingers stay. The 20-finger run under the RF model printed a settle error of 0.36 %, because its window means wandered by a few microvolts and the bench of that commit read that as a stuck output; the bench now reports such wander at its noise band. On the schematic the RF model costs 0.8 points (4 fingers) and 1.6 points (20 fingers), but after extraction almost nothing, because Magic gives one device per finger with `ng=1` and `pre_layout=0`, whose RF model card differs from that of one device with `ng=4`. The RF model makes every extracted transient about five times slower, which sets the run length of the bench (doc/budget.md).

## Capacitors

The two diodes on n1 (and on n3) present about 0.12 pF at 2.45 GHz (ngspice AC, tt, 100 um devices in 20 fingers). The stage capacitors are held at ten times that or more, so that the RF swing reaches the diodes and the RFIN amplitude stays low. At 1.95 pF they are 16 times the diode capacitance, and their reactance of 33 Ohm is small against the 550 Ohm input resistance. The storage capacitor (2.41 pF) only holds n2, and its size is not critical.

The output ripple has two parts. The load draws 0.14 mA, which is a charge of 57 fC per period and 11 mV on 5 pF. The swing of n3, about 2.1 V peak to peak, also couples into VOUT through the capacitance of D4, roughly 60 fF, which adds a similar amount. With one 5 pF unit the extracted block showed 27 to 32 mV (`signoff run`, worst at ff), above the 20 mV row. Both parts fall as 1/Cout, so the output capacitor was raised to 12.3 pF in two units. The extracted ripple was then 11.1 to 13.2 mV over the corners, worst at ff (`signoff run` in the CI run of the first landing), and with `rfmode=1` on every MOS it is 8.4 to 10.4 mV, worst at ff (`signoff run signoff/dickson2.toml -j 7`, extracted, with the bench of this version).

## Limiter

Every rectifier of the project has a limiter, because the stress rows cannot be met without one (Design review of the first plan, finding 1). The form of the first sizes is a 1 um shunt at VOUT (`shunt_vout`) with its gate at 0.60 of VOUT. The divider draws 1.35 V / 197.6 kOhm = 6.8 uA at 0 dBm, 5 % of the load current. The table gives the block's DC load at VOUT with RFIN grounded (limiter, divider and leakage), from `benches/limiter_dc.sp` on the schematic:

| Corner | At 1.225 V (mA) | At 1.35 V (mA) | At 1.5 V (mA) |
|---|---|---|---|
| tt | 0.076 | 0.117 | 0.179 |
| ff | 0.109 | 0.161 | 0.235 |
| ss | 0.052 | 0.084 | 0.134 |
| hot | 0.090 | 0.129 | 0.184 |
| cold | 0.063 | 0.103 | 0.166 |

At 0 dBm the limiter already takes about as much current as the load, and PCE stays above 15 % only because the output then sits near 1.33 V (ff) to 1.43 V (ss). At +3 dBm it would have to sink about 0.5 mA at 1.5 V at ss and cold to hold the output, while staying below about 0.2 mA at 1.225 V at ff and hot. That is a current ratio of about 2.6 across corners over a window of 0.28 V. A gate that follows VOUT through a fixed ratio changes the shunt current by roughly a decade per 0.15 V of output, but the threshold moves by about 0.1 V between corners and 0.1 V between -40 C and 125 C. The window therefore closes before the stress rows are met.

### Attempts

| Attempt | Form | Worst PCE at 0 dBm, 10 kOhm | Worst stress at +3 dBm | Run |
|---|---|---|---|---|
| 1 | Shunt at VOUT, 1 um, gate at 0.60 of VOUT (first sizes) | 17.9 % (ff) | 2.10 V on ML1 (ss, 100 kOhm) | `signoff run`, extracted |
| 2 | Stack of two diode-connected devices at VOUT, 4 um, with 60 um diodes | 15.5 % | 1.83 V | schematic sweep by a scratch script that was not kept |
| 3 | Shunt at n1, 16 um, gate at 0.41 of VOUT | 14.8 % (ff) | 1.500 V on D3 (ss, 100 kOhm) | schematic, studies/limiter_n1/results.md |

Attempt 3 comes within 0.2 % of PCE and a few millivolts of stress at the same point, so the stress rows are not shown out of reach. The clamp at n1 takes the excess power before it reaches the chain, so the diodes no longer carry the limiter's current, and D1 no longer follows Vout + 0.1 V as it does with the clamp at VOUT. What still binds is the spread of the clamp level between corners (Vout at 0 dBm is 1.217 V at ff and 1.327 V at ss for that point). Sizing the diodes, the stage capacitors and the shunt at n1 together was left to the sizer, whose three studies are in the Sizer guide ("Re-sizing dickson2").

### The window and a driven shunt

The three attempts share one weakness: the gate of the shunt follows VOUT through a fixed ratio, so the shunt current grows by about a decade per 0.15 V of gate voltage and the clamp is soft. The window that a limiter must fit follows from the extracted runs of the committed sizes (allstagesizer architecture, "Where dickson2 stands"). At +3 dBm every diode blocks about Vout/2 plus the forward drop of its conducting neighbour, so the Vds row holds while

    Vout(+3 dBm) <= 2 (1.5 V - Vf)

At +3 dBm Vds is also about twice the RFIN amplitude less Vf, so the extracted table of the Sizer guide ("Re-sizing dickson2") gives Vf = 2 A - Vds at each corner: 0.62 V at tt, 0.58 V at ff, 0.66 V at ss, 0.55 V at hot and 0.66 V at cold (100 kOhm). At 0 dBm the PCE row needs Vout >= 1.225 V into 10 kOhm. A clamp that holds Vout near a threshold T from 0 dBm to +3 dBm therefore fits when 1.225 V <= T <= 2 (1.5 V - Vf) at every corner, and a threshold that moves with Vth must do so by less than the ratio of the two ends at ss, 1.37.

The driven form (`driven_n1`) keeps the shunt ML1 at n1 and drives its gate lg through two gain stages fed from n2, which sits near Vout/2, so that no device of the limiter sees more than about 1 V:

| Element | Between | Role |
|---|---|---|
| RU, RL | VOUT to ls to VSS | divider, ls = k Vout |
| ML2, RA | la to VSS, gate on ls; n2 to la | sense stage |
| ML3, RB | lg to VSS, gate on la; n2 to lg | inverter |
| ML1 | n1 to VSS, gate on lg | shunt |

Below the threshold ML2 is off, la sits at n2, ML3 holds lg low and the shunt is off. The sense stage flips where ML2 carries the current that pulls la to half of n2:

    I_A = (Vout/2 - Vout/4) / R_A = Vout / (4 R_A),   Vgs_ML2(I_A) = k Vout

The threshold is set by one gate-source voltage at about 12 uA per square, near the zero-temperature-coefficient point of the lv NMOS (about 0.5 V), so hot and cold hardly move it. The process corners still move it by the ratio of Vgs at ss and ff, 1.22 here, which is inside the 1.37 of the window. The table works it for the hand sizes kept as `tests/cases/dickson2_driven.toml` (ML2 1 um by 1 um, k = 0.3585, RA of 60 um of `rppd`), with Vgs read off the kit's model of a 1 um by 1 um device at Vds = 0.37 V and RA from the kit's `rppd` at each corner (ngspice DC, scratch runs of issue 19). The last two columns are the current of the shunt into n1 held at 0.5 V, with n2 held at Vout/2, from `benches/limiter_dc.sp` on the schematic of the same sizes.

| Corner | RA (kOhm) | Threshold by hand (V) | Vgs of ML2 (V) | Shunt at 0.1 mA, DC bench (V) | Shunt at 1 mA, DC bench (V) | Highest T, 2 (1.5 V - Vf) (V) |
|---|---|---|---|---|---|---|
| tt | 30.6 | 1.485 | 0.532 | 1.523 | 1.598 | 1.77 |
| ff | 27.6 | 1.339 | 0.480 | 1.410 | 1.497 | 1.84 |
| ss | 33.7 | 1.639 | 0.588 | 1.650 | 1.715 | 1.68 |
| hot | 31.2 | 1.506 | 0.540 | 1.726 | 1.924 | 1.90 |
| cold | 30.3 | 1.482 | 0.531 | 1.464 | 1.514 | 1.67 |

The DC bench follows the hand threshold within 0.07 V at tt, ff, ss and cold, and the shunt goes from 0.1 mA to 1 mA within 0.05 to 0.09 V of Vout. The committed shunt at n1 needs 0.73 V of Vout for the same step (1.216 V to 1.951 V at tt, the same bench). Hot is the exception: the sense stage flips at 1.51 V, but the inverter holds lg low until 1.73 V, because ML3's threshold falls at 125 C and the shunt's mobility falls too. The inverter's size and RB set that gap, so they are part of the search. The hand sizes leave ss with 30 mV to spare at the 0.1 mA point and miss at 1 mA, and the divider ratio moves every threshold in proportion.

The candidate of the sizer (Sizer, "Fourth attempt: a driven shunt at n1") differs only in the lower divider resistor (22 um, k = 0.380), which lowers every threshold in proportion. The same calculation and the same bench give:

| Corner | Threshold by hand (V) | Shunt at 0.1 mA, DC bench (V) | Shunt at 1 mA, DC bench (V) | Highest T (V) |
|---|---|---|---|---|
| tt | 1.369 | 1.373 | 1.457 | 1.77 |
| ff | 1.231 | 1.266 | 1.362 | 1.84 |
| ss | 1.515 | 1.491 | 1.566 | 1.68 |
| hot | 1.374 | 1.533 | 1.739 | 1.90 |
| cold | 1.373 | 1.329 | 1.388 | 1.67 |

Every threshold lies inside its window. At ff the hand threshold sits only 6 mV above 1.225 V and the DC bench puts the shunt's onset 0.04 V above it, and at ss the 1 mA point lies 0.11 V under the highest T. The rect bench shows the same order: Vout at +3 dBm, 10 kOhm on the schematic is 1.288 V at ff and 1.503 V at ss (Sizer, "Fourth attempt: a driven shunt at n1").

### The window of one stage

In one stage (`dickson1`) n1 swings from about minus the forward drop of D1 to Vout plus the forward drop of D2, so each diode blocks Vout plus the drop of the other. The extracted runs of the committed `dickson1` at +3 dBm give those drops as the peak Vds less Vout (`signoff run signoff/dickson1.toml -j 4` on the work tree that added the block):

| Corner, load | Vout (V) | Peak Vds of D2, D1's drop (V) | Peak Vds of D1, D2's drop (V) |
|---|---|---|---|
| tt, 10 kOhm | 0.791 | 1.305, 0.514 | 1.309, 0.518 |
| ss, 10 kOhm | 0.828 | 1.373, 0.545 | 1.402, 0.574 |
| ss, 100 kOhm | 0.866 | 1.405, 0.539 | 1.340, 0.474 |
| ff, 100 kOhm | 0.791 | 1.278, 0.488 | 1.164, 0.373 |
| cold, 100 kOhm | 0.817 | 1.320, 0.503 | 1.276, 0.459 |

D2's drop at 100 kOhm is the smaller one because the shunt at n1 clamps the top of n1. The Vds row therefore holds only while

    Vout(+3 dBm) <= 1.5 V - Vf,

which is about 0.93 V at ss and 0.98 V at tt. The PCE row needs Vout >= 1.225 V at 0 dBm into 10 kOhm, and `pce_mc` needs 1.095 V at tt. At one corner and one load, a limiter whose current rises with the voltages on its nodes cannot make Vout fall when the absorbed power rises. The absorbed power rises with the amplitude, so a higher power needs a higher amplitude, and the top of n1, which sets Vout, does not fall when the amplitude rises. Vout at +3 dBm is therefore at least Vout at 0 dBm, and the window of one stage, 0.93 V over 1.225 V at ss, is 0.76 times wide where two stages have 1.37 and three about 2. No limiter of the generator's forms can place a threshold in it. Even a clamp that held every corner exactly at 0.93 V would give at most 0.93 V squared over 10 kOhm, 8.6 % of 1 mW. The three studies of the Sizer guide ("Sizing dickson1") stay under that.

## Area

The capacitors take 12400 um2 of MIM. With the diode column, the guard rings, the divider and the routing channels, the block is 139.9 um by 188.7 um, 26400 um2 (`make gds`), within the 40000 um2 row.
