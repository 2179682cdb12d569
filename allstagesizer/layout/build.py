# Rectifier layout and LEF from a design file
#
# Run by make gds: klayout -zz -r allstagesizer/layout/build.py -rd design=... -rd gds=... -rd lef=...

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import pya  # noqa: E402

from allstagesizer import SizeError, load  # noqa: E402
from allstagesizer.layout.canvas import LayoutError  # noqa: E402
from allstagesizer.layout.lef import write_lef  # noqa: E402
from allstagesizer.layout.top import draw  # noqa: E402


def argument(name):
    value = globals().get(name)
    if not value:
        print(f"build.py: give -rd {name}=PATH", file=sys.stderr)
        sys.exit(2)
    return value


def main():
    design, gds, lef = argument("design"), argument("gds"), argument("lef")
    started = time.monotonic()
    try:
        rectifier = load(design)
        layout = pya.Layout()
        cell, _ = draw(layout, rectifier)
    except (SizeError, LayoutError) as error:
        print(f"build.py: {error}", file=sys.stderr)
        sys.exit(2)

    # Write the GDS without KLayout's PCell context, which other readers take for a cell
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(gds, options)
    write_lef(layout, cell, lef, design)

    outline = cell.dbbox()
    print(f"{cell.name}: {outline.width():.2f} um by {outline.height():.2f} um, "
          f"{outline.width() * outline.height():.0f} um2")
    print(f"wrote {gds} and {lef} in {time.monotonic() - started:.1f} s")


main()
