# Command line

import argparse
import sys
from pathlib import Path

from .devices import SizeError
from .rectifier import load


def build(arguments):
    rectifier = load(arguments.design)
    path = Path(arguments.cells) / f"{rectifier.name}.spice"
    rectifier.write_schematic(path)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstagesizer", description="Dickson rectifier sizing and generation")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the schematic netlist of a design")
    making.add_argument("design", help="the sizes, such as designs/dickson2.toml")
    making.add_argument("--cells", default="cells", help="folder of the netlist (default: cells)")
    making.set_defaults(run=build)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except SizeError as error:
        print(f"allstagesizer: {error}", file=sys.stderr)
        return 2
    return 0
