# Layout builds for the tests

import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def build(folder, design, root=ROOT):
    """Run the layout build of a project as make gds does, into the folder. Returns the result, the GDS and the LEF."""
    gds, lef = folder / "block.gds", folder / "block.lef"
    # The kit's PCell library writes a module of a fixed name in the temporary folder
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"),
               TMPDIR=str(folder))
    result = subprocess.run(["klayout", "-zz", "-r", str(root / "allstagesizer/layout/build.py"),
                             "-rd", f"design={design}", "-rd", f"gds={gds}", "-rd", f"lef={lef}"],
                            env=env, capture_output=True, text=True, check=False)
    print(result.stdout + result.stderr)
    return result, gds, lef


def toml_text(table, header=()):
    """A design table written back as TOML."""
    lines = [f"[{'.'.join(header)}]"] if header else []
    lines += [f"{key} = {json.dumps(value)}" for key, value in table.items() if not isinstance(value, dict)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", *toml_text(value, (*header, key)).splitlines()]
    return "\n".join(lines) + "\n"
