# Command line

import argparse
import sys
from pathlib import Path

from .devices import SizeError
from .rectifier import load
from .starts import start_text


def build(arguments):
    rectifier = load(arguments.design)
    netlist = Path(arguments.cells) / f"{rectifier.name}.spice"
    folder = Path(arguments.benches) / rectifier.name
    rectifier.write_schematic(netlist)
    print(f"wrote {netlist}")
    rectifier.write_bench(folder / "rect.sp")
    print(f"wrote {folder / 'rect.sp'}")

    # Give a new block a rough start table; benches/refresh_start.py measures a better one
    start = folder / "start.sp"
    if not start.exists():
        header = [f"Rough start written by allstagesizer build for {rectifier.design_file}.",
                  "Replace it with benches/refresh_start.py once the block is extracted."]
        start.write_text(start_text(rectifier.start_names(), rectifier.start_rows(), header))
        print(f"wrote {start}, a rough start table")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstagesizer", description="Dickson rectifier sizing and generation")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the schematic netlist and the bench lines of a design")
    making.add_argument("design", help="the sizes, such as designs/dickson2.toml")
    making.add_argument("--cells", default="cells", help="folder of the netlist (default: cells)")
    making.add_argument("--benches", default="benches",
                        help="folder that holds a folder of bench lines for each block (default: benches)")
    making.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except SizeError as error:
        print(f"allstagesizer: {error}", file=sys.stderr)
        return 2
    return 0
