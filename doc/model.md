# Analytic model

The analytic model estimates a Dickson rectifier from its sizes in about half a second, so that the sizer can start its search near a good design and give every candidate an estimate and a pre-charge for the bench. It lives in `allstagesizer/model.py`. Every device figure that it uses comes from the characterisation of `sg13_lv_nmos` in ngspice, stored in `characterisation/diode_table.toml`, and nothing in it was fitted to the bench.

## How the model works

Every odd node of the chain swings with an amplitude Vp,eff, which is the RFIN amplitude divided by the stage capacitor against the capacitance of the two diodes on that node. Each diode then sees a voltage O + Vp,eff cos(wt), and its offset O is set so that the diode's current averaged over the period equals the chain current (load, limiter and divider). With the peak forward voltage Vd = Vp,eff + O of each diode, the output is

    Vout = sum over the 2n diodes of (Vp,eff - Vd)

which is Vout = 2n(VRF,max - Vth) with a drop of its own for every diode. The period average runs over the characterised I-V curve itself, so the drop contains the diode's series resistance, its conduction angle and the reverse leakage that flows while it blocks. D1 uses the curve with its body on its anode (gate, drain and body on VSS). D2 and above use the curve with the body on VSS, shifted by the threshold shift at the diode's source level, which is the DC level of its cathode (n2, VOUT) or the trough of an odd cathode (n3).

| Figure | How it is found |
|---|---|
| RFIN amplitude | Searched until the absorbed power meets the target |
| Absorbed power | Vout times the chain current, plus the period average of v times i of every diode |
| Vout | The output at which the chain delivers what the load, limiter and divider draw |
| PCE | Vout squared over RLoad, over the absorbed power |
| Ripple | Load charge per period over Cout, plus the swing of the last odd node coupled through the output diode, added as waveforms |
| Input resistance | Vp squared over twice the absorbed power |
| Peak reverse voltage | Vp,eff - O = 2 Vp,eff - Vd for every diode, and the highest of them (D1 on `dickson2`) |
| Limiter current | The shunt's forward curve at its gate voltage (divider ratio times Vout), with the threshold lowered by the drain shift at Vout, or the stack solved for Vout |
| Divider current | Vout over RU + RL, from the rppd estimate of `allstagesizer/devices.py` |

The MIM capacitors and the rppd resistors enter at their typical values at every corner.

## Using the model

    from allstagesizer import load
    from allstagesizer.model import estimate, estimate_corners, load_table, worst, write_start

    rectifier = load("tests/cases/dickson2_first.toml")
    table = load_table()
    result = estimate(rectifier, table, "tt", 0, 10e3)
    print(result.vout_v, result.pce_pct, result.most_stressed)

    corners = estimate_corners(rectifier, table, 3, 100e3)
    print(worst(corners, "reverse_peak_v"))

The example loads the first sizes of `dickson2`, because the model covers only the shunt at VOUT with every body on VSS. The committed `dickson2` has its shunt at n1, and `estimate` refuses it with a `ModelError`.

| Field of `Estimate` | Unit | Meaning |
|---|---|---|
| `vp_v` | V | RFIN amplitude that absorbs the target power |
| `vout_v` | V | Mean output |
| `pce_pct` | % | Vout squared over RLoad, over absorbed power |
| `ripple_mv` | mV | Peak-to-peak output |
| `rin_ohm` | Ohm | Input resistance at the fundamental |
| `pabs_w` | W | Absorbed power, equal to the target |
| `limiter_a` | A | Current of the limiter's shunt or stack |
| `divider_a` | A | Current of the limiter's divider |
| `reverse_peak_v` | V | Peak reverse voltage of every diode, as (name, volts) pairs |
| `nodes_v` | V | DC levels of the inner nodes of the chain |
| `most_stressed` | V | The diode with the highest peak reverse voltage |

`worst(estimates, figure)` returns the corner with the lowest `vout_v` or `pce_pct`, or the highest `ripple_mv`, `vp_v` or `reverse_peak_v`. `write_start(path, rectifier, table, corner)` writes a start table in the form that a block's rect bench includes, for the four conditions of the specification, with a start for every inner node (the divider tap lg at the divider's ratio of Vout). Write it to a file of your own and point the bench's include at it. The committed `benches/dickson2/start.sp` stays the table that `benches/refresh_start.py` takes from runs on the extracted netlist.

The model refuses with a `ModelError` any input outside the range below, and any operating point that leaves the characterisation.

| Input | Range |
|---|---|
| `pin_dbm` | -40 to +20 dBm, the range of the rect bench |
| `rload` | Positive and finite |
| Corner | A corner of the table (tt, ff, ss, hot, cold) |
| Finger width of the diodes and of the limiter device | 0.5 to 100 um |
| Length | 0.13 to 0.5 um |
| Forward voltage of a diode, above its shift | Up to 1.3 V |
| Reverse voltage of a diode, and source level | Up to 3 V |
| Drain of the divider limiter (Vout) | Up to 2.5 V |
| Limiter form | The shunt at VOUT and the stack. The shunt at n1 is refused |
| Diode bodies | On VSS. A diode in an isolated p-well is refused |

On `dickson2` the limiter's drain range is the first to end, between +5 and +6 dBm into 100 kOhm at ss.

## Diode characterisation

`make characterise` installs matplotlib (the `plot` extra) and runs `characterisation/characterise.py`. The script runs the deck `characterisation/diode.sp` once per corner with ngspice, each in a run folder of its own under a temporary folder, reads the sweeps back, and writes the table and the plot `doc/diode_iv.png`. The five runs take about 40 s on 2 cores. Rerun it after a change of the kit or of the deck, and commit the table and the plot together.

The deck holds three devices of two fingers, and steps them through 7 finger widths (0.5 to 100 um) and 4 lengths (0.13 to 0.5 um). The model interpolates between these sizes in log finger width and log length, because the threshold falls by 90 mV from 0.5 um to 100 um fingers and by 160 mV from 0.13 um to 0.5 um long (tt).

| Device | Connection | Sweeps |
|---|---|---|
| XF | Gate and drain on the anode, body on VSS, source raised | Forward to 1.3 V at source levels of 0 to 3 V |
| XK | Gate, drain and body on VSS, cathode driven (D1) | Cathode from -1.3 V to +3 V, and AC at ten cathode levels |
| XS | Gate driven apart from the drain (limiter shunt) | Gate at drains of 0.5 to 2.5 V, and the linear region at 50 mV |

| Table entry | Unit | Taken as |
|---|---|---|
| `vth_v` | V | Anode voltage at 100 nA times W/L, source and body at 0 V |
| `d1_vth_v` | V | The same for D1, with its body on the anode |
| `slope_mv_per_decade` | mV/decade | Least dVgs/dlog10(I) below the threshold current, at a drain of 0.5 V |
| `series_ohm_um` | Ohm um | Intercept of R times W against 1/(Vgs - Vth) in the linear region, from Vth + 0.3 V to 1.5 V |
| `forward_log10_a_per_um` | log10(A/um) | Forward curve with source and body at 0 V, every 25 mV |
| `d1_forward_log10_a_per_um` | log10(A/um) | Forward curve of D1 |
| `leakage_log10_a_per_um` | log10(A/um) | Reverse current of D1 at 0.1 to 3 V |
| `source_shift_v` | V | Threshold shift against source level, 0.25 to 3 V |
| `drain_shift_v` | V | Threshold lowering of the shunt at drains of 0.5 to 2.5 V, against the diode connection |
| `cathode_f_per_um` | F/um | Capacitance at D1's cathode, 2.45 GHz, at cathode levels of -0.4 to 3 V |
| `anode_f_per_um` | F/um | Capacitance at the anode with the cathode at 1.5 V, 2.45 GHz, at -1.5 to +0.5 V anode to cathode |
| `across_f_per_um` | F/um | Anode-to-cathode capacitance at the same points |

The table below gives the figures at the size of the diodes of the first sizes of `dickson2` (25 um fingers, L = 0.13 um), from the committed table.

| Corner | Vth (V) | D1 Vth (V) | Slope (mV/decade) | Series (Ohm um) | Leakage at 1 V (A/um) | Shift at 1 V source (mV) | Shift at 2 V source (mV) | Cathode C at 1 V (fF/um) | Anode C at -1 V (fF/um) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.355 | 0.319 | 82 | 73 | 8.6e-11 | 76 | 130 | 0.74 | 0.69 |
| ff | 0.303 | 0.272 | 84 | 116 | 4.9e-10 | 77 | 131 | 0.72 | 0.68 |
| ss | 0.411 | 0.371 | 74 | 55 | 5.5e-12 | 73 | 125 | 0.75 | 0.69 |
| hot | 0.278 | 0.246 | 106 | 76 | 4.2e-9 | 83 | 138 | 0.74 | 0.69 |
| cold | 0.401 | 0.363 | 66 | 55 | 2.1e-12 | 74 | 128 | 0.73 | 0.68 |

D1 has a threshold 30 to 40 mV lower than the others, because its source falls below its body while it conducts. The upper diodes lose that and gain 60 mV (D2, source at n2, 0.76 V) to 100 mV (D4, source at VOUT, 1.4 V) of body effect at tt and 0 dBm, which is why the block needs about 1 V of amplitude for 1.4 V out. The series resistance is about 1 Ohm for a 100 um diode, so it adds about 1 mV at the 1 mA peak. It is part of the forward curve, and the model adds no separate term for it. The intercept also counts the channel's mobility degradation, so the figure is an upper bound of the series part. Leakage rises steeply above 2 V of reverse voltage and by about fifty times from tt to hot. It matters only at low power and light load.

![Diode I-V](diode_iv.png)

The plot shows the DC sweeps of `characterisation/diode.sp` with ngspice-45 for 2 fingers of 25 um, L = 0.13 um. On the left is D1's connection at the five corners, forward and reverse, in the form of the diode I-V figure of Comparison of One and Two Stage RF Rectifiers, section IV.A. On the right is the forward curve at tt with the source raised above the body.

## Agreement with ngspice

`tests/test_model.py` runs the rect bench of `dickson2` on the schematic `cells/dickson2.spice` at tt, at 0 dBm into 10 kOhm and at +3 dBm into 100 kOhm, starting from the model's own start table, and `benches/limiter_dc.sp` at tt. The test fails when a figure differs from ngspice by more than 10 % (25 % for ripple), which catches a factor of 2 or a swapped sense. The figures below are from that test (ngspice-45, schematic, tt), run on the netlist with `rfmode=1` on every MOS.

| Figure | Point | Model | ngspice | Difference |
|---|---|---|---|---|
| Vout | 0 dBm, 10 kOhm | 1.407 V | 1.370 V | +2.7 % |
| PCE | 0 dBm, 10 kOhm | 19.80 % | 18.78 % | +5.5 % |
| Input resistance | 0 dBm, 10 kOhm | 511 Ohm | 506 Ohm | +0.9 % |
| RFIN amplitude | 0 dBm, 10 kOhm | 1.011 V | 1.006 V | +0.5 % |
| Ripple | 0 dBm, 10 kOhm | 11.95 mV | 9.48 mV | +26 % |
| D1 peak reverse voltage | +3 dBm, 100 kOhm | 1.762 V | 1.767 V | -0.3 % |
| Limiter and divider current | DC, 1.225 V | 74.4 uA | 76.0 uA | -2.2 % |
| Limiter and divider current | DC, 1.35 V | 114.0 uA | 117.2 uA | -2.8 % |
| Limiter and divider current | DC, 1.5 V | 172.8 uA | 178.7 uA | -3.3 % |

The ripple misses its 25 % band under `rfmode=1`. It was 16 % off on the netlist without the RF model (10.3 mV from ngspice), and the model's capacitances come from a DC and AC characterisation without the RF model. The test stays in and is listed as a miss in `signoff/pending`.

The bench's D1 figure is its peak |Vds|, and the model's is its peak reverse voltage. No offset beyond 2 Vp,eff - Vd was needed. The input resistance comes from the bench's amplitude and absorbed power. The bench's limiter figure also holds the leakage of the chain with RFIN grounded, which the model leaves out.

The same bench was also run once outside the tests at the other corners, before the netlist took `rfmode=1` (schematic, the corner libraries and temperatures of the specification, the model's start table for each corner). The model stayed within 6 % on every figure except ripple.

| Corner | Vout at 0 dBm, 10 kOhm (model / ngspice) | PCE | Input resistance | Ripple | D1 peak reverse at +3 dBm, 100 kOhm |
|---|---|---|---|---|---|
| ff | 1.360 / 1.350 V | 18.5 / 18.2 % | 447 / 471 Ohm | 12.0 / 11.5 mV | 1.660 / 1.685 V |
| ss | 1.452 / 1.446 V | 21.1 / 20.9 % | 577 / 583 Ohm | 11.9 / 9.3 mV | 1.872 / 1.898 V |
| hot | 1.419 / 1.408 V | 20.1 / 19.9 % | 467 / 480 Ohm | 11.8 / 10.0 mV | 1.777 / 1.790 V |
| cold | 1.415 / 1.406 V | 20.0 / 19.8 % | 547 / 565 Ohm | 12.0 / 10.4 mV | 1.771 / 1.804 V |

The model reads the amplitude up to 3 % low and the D1 stress up to 2 % low, and it overestimates the ripple by up to 28 % (ss), so treat its ripple as an upper estimate. Against the bench's start table, which comes from the extracted netlist at tt with `rfmode=1` (1.025 V and 1.380 V at 0 dBm into 10 kOhm), the model's amplitude is 1.3 % low and its Vout 1.9 % high.

Not compared are the -10 dBm condition, the stack form of the limiter, the limiter current under RF (the bench does not print it), mismatch, and sizes other than those of `dickson2`. The model has no mismatch, and it takes the MIM and rppd values at their typical figures at every corner.
