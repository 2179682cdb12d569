# allstagesizer

allstagesizer sizes and generates integrated Dickson RF-DC rectifiers on IHP SG13G2 (the kit `ihp-sg13g2` under `$PDK_ROOT`). A rectifier is described by its sizes in `designs/NAME.toml`. From that one description the tool writes the schematic netlist, the layout and the LEF, and the project signs the block off over corners and mismatch after extraction.

The first block is `dickson2`, a two-stage rectifier with a limiter at its output, for a harvesting tag that shares its antenna between the radio and the rectifier.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF from the antenna switch, 2.45 GHz |
| VOUT | output | Rectified output into the load |
| VSS | ground | Ground and substrate |

## Setting up

You need the tools that this machine has on its PATH: ngspice, KLayout, Magic, Netgen, GNU make and Python 3.11, and the IHP SG13G2 kit in `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which judges DRC, LVS, extraction and the specification. The project never changes it.

Build `dickson2` and sign it off:

    make setup signoff

Run the tests:

    make setup test

`make setup` installs the package and its Python dependencies (jinja2, pytest) with pip. `.ci/run` does all of the above from a clean tree, prints the open items of `signoff/pending` and the time of each stage, and fails when sign-off fails.

## The verdict

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in `signoff/pending`, which is the project's one list of open items. Read that list before you use a block: a row there is a figure of the specification that the block does not meet yet, with the figure that it reached.

## Making a block

| Command | What it writes |
|---|---|
| `python3 -m allstagesizer build designs/dickson2.toml` | `cells/dickson2.spice`, the schematic netlist (`make netlist`) |
| `make gds` | `build/gds/dickson2.gds` and `build/lef/dickson2.lef`, drawn by KLayout from the kit's SG13_dev PCells |
| `make lef` | copies the built LEF to `lef/dickson2.lef`, which is committed |
| `signoff run signoff/dickson2.toml` | the sign-off report in `build/signoff/dickson2/` |
| `signoff sim signoff/dickson2.toml rect --schematic --corner tt` | the bench on the schematic, while you design |
| `signoff extract signoff/dickson2.toml` then `python3 benches/refresh_start.py --cell build/extracted/dickson2.spice` | `benches/rect_start.sp`, the bench's start amplitude and pre-charge for each condition, from runs at tt |

The design file is checked before anything is written. A size that is zero or negative, a finger width under 0.3 um or off the 10 nm grid, a length under 0.13 um, a MIM unit above 8 pF or an unknown kit is refused with a message, and no file is written.

Commit the design file, the generated netlist, the LEF and the start table together. The start table only sets where the bench's amplitude search begins, but a stale one costs extra transients at every corner and sample. When the output capacitor changes, set `cout` in `benches/rect.sp` to match, because the bench's run length follows it (a test compares the two). GDS, waveforms and extraction output stay in `build/` and are never committed.

## Documents

| Document | Contents |
|---|---|
| `doc/hand_calculation.md` | The first sizes of `dickson2` and the figures behind them |
| `doc/budget.md` | Measured run times of the bench and of sign-off |
| `doc/model.md` | The analytic model, the diode characterisation that it reads and its agreement with ngspice |
| `doc/design_review.rst` | The findings of both design reviews, each with its fix and the test or run that covers it |
| `studies/limiter_n1/results.md` | Schematic study of a limiter at n1 in place of VOUT |
