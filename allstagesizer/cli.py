# Command line

import argparse
import sys
from pathlib import Path

from .devices import SizeError
from .rectifier import load
from .starts import start_text


class PlaceError(Exception):
    """A place to write that is taken by a file or a folder."""


def _check_places(paths):
    for path in paths:
        if path.is_dir():
            raise PlaceError(f"{path} is a folder")
        place = path.parent
        while not place.exists() and place != place.parent:
            place = place.parent
        if not place.is_dir():
            raise PlaceError(f"{place} is not a folder")


def build(arguments):
    rectifier = load(arguments.design)
    netlist = Path(arguments.cells) / f"{rectifier.name}.spice"
    folder = Path(arguments.benches) / rectifier.name
    start = folder / "start.sp"

    # Write every view once all of them are made and every place is free
    views = {netlist: rectifier.schematic_text(), folder / "rect.sp": rectifier.bench_text()}
    if not start.exists():
        # Give a new block a rough start table, which benches/refresh_start.py replaces with a measured one
        header = [f"Rough start written by allstagesizer build for {rectifier.design_file}.",
                  "Replace it with benches/refresh_start.py once the block is extracted."]
        views[start] = start_text(rectifier.start_names(), rectifier.start_rows(), header)
    _check_places(views)
    for path, text in views.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}, a rough start table" if path == start else f"wrote {path}")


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
    except (SizeError, PlaceError) as error:
        print(f"allstagesizer: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"allstagesizer: cannot write {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 2
    return 0
