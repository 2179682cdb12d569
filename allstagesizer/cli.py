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


def point(text):
    """A run of the bench as corner:pin_dbm:rload."""
    parts = text.split(":")
    try:
        corner, pin_dbm, rload = parts
        return corner, float(pin_dbm), float(rload)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not corner:pin_dbm:rload") from None


def fixed(text):
    """A parameter of the search held at one value, as NAME=VALUE."""
    name, mark, value = text.partition("=")
    if not mark or not name or not value:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return name, value


def size(arguments):
    from .model import ModelError, load_table
    from .sizing import Search, SizerError, load_specification, open_study, run_study, write_best, write_trials

    try:
        if arguments.trials < 1:
            raise SizerError(f"--trials must be 1 or more, not {arguments.trials}")
        if arguments.workers < 1:
            raise SizerError(f"--workers must be 1 or more, not {arguments.workers}")
        base = load(arguments.design)
        specification = load_specification(arguments.limits or f"signoff/{base.name}.limits.toml")
        folder = Path(arguments.folder or f"build/size/{base.name}").resolve()
        storage = arguments.storage or f"sqlite:///{folder / 'study.db'}"
        fixes = dict(arguments.fix or ())
        if len(fixes) != len(arguments.fix or ()):
            raise SizerError("--fix names a parameter twice")
        search = Search(base, specification, load_table(), folder, arguments.workers, tuple(arguments.points or ()),
                        fixes)
        if arguments.storage is None:
            folder.mkdir(parents=True, exist_ok=True)
        study = open_study(arguments.study or base.name, storage, arguments.seed, arguments.sampler)
    except (SizerError, ModelError) as error:
        raise SizeError(str(error)) from None

    folder.mkdir(parents=True, exist_ok=True)
    run_study(search, study, arguments.trials, arguments.seed)
    write_trials(search, study, folder / "trials.csv")
    try:
        _, found = write_best(search, study, folder)
    except SizerError as error:
        raise SizeError(str(error)) from None
    return 0 if found else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="allstagesizer", description="Dickson rectifier sizing and generation")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("build", help="write the schematic netlist and the bench lines of a design")
    making.add_argument("design", help="the sizes, such as designs/dickson2.toml")
    making.add_argument("--cells", default="cells", help="folder of the netlist (default: cells)")
    making.add_argument("--benches", default="benches",
                        help="folder that holds a folder of bench lines for each block (default: benches)")
    making.set_defaults(run=build)

    sizing = commands.add_parser("size", help="search the sizes of a design against batch ngspice")
    sizing.add_argument("design", help="the design to start from, such as designs/dickson2.toml")
    sizing.add_argument("--trials", type=int, required=True, help="trials that this command runs")
    sizing.add_argument("--seed", type=int, default=1, help="seed of the sampler (default: 1)")
    sizing.add_argument("--sampler", choices=("tpe", "random"), default="tpe",
                        help="optuna's TPE sampler, or its random sampler for a baseline (default: tpe)")
    sizing.add_argument("--workers", type=int, default=1, help="bench runs at once, one ngspice thread each")
    sizing.add_argument("--storage", help="optuna storage URL (default: SQLite in the run folder)")
    sizing.add_argument("--study", help="study name (default: the design's name)")
    sizing.add_argument("--folder", help="run folder (default: build/size/NAME)")
    sizing.add_argument("--limits", help="specification (default: signoff/NAME.limits.toml)")
    sizing.add_argument("--points", type=point, nargs="+",
                        help="run only these corner:pin_dbm:rload points, for a quick look; rows at no point "
                             "are then not judged")
    sizing.add_argument("--fix", type=fixed, nargs="+", metavar="NAME=VALUE",
                        help="hold parameters of the space at one value, such as limiter_form=shunt_n1")
    sizing.set_defaults(run=size)
    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except (SizeError, PlaceError) as error:
        print(f"allstagesizer: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"allstagesizer: cannot write {error.filename}: {error.strerror or error}", file=sys.stderr)
        return 2
