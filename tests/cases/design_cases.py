#!/usr/bin/env python3
# Refused design files
"""Write the design files that allstagesizer build must refuse, each the first sizes of dickson2 with one change."""

import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
SOURCE = FOLDER / "dickson2_first.toml"
NOTE = "written by tests/cases/design_cases.py"

# Size keys that get inf and nan, one table each
FINITE = {
    "diode": ("finger_width_um", "length_um"),
    "stage_capacitor": ("width_um", "length_um"),
    "storage_capacitor": ("length_um", "width_um"),
    "output_capacitor": ("width_um", "length_um"),
    "limiter.device": ("length_um", "finger_width_um"),
    "limiter.upper": ("length_um", "width_um"),
    "limiter.lower": ("width_um", "length_um"),
}

# Case name, what it holds, and its edits as (table or None for the top, key, value or None to drop)
CASES = {
    **{f"design_inf_{table.replace('.', '_')}": (f"{keys[0]} = inf in [{table}]", [(table, keys[0], "inf")])
       for table, keys in FINITE.items()},
    **{f"design_nan_{table.replace('.', '_')}": (f"{keys[1]} = nan in [{table}]", [(table, keys[1], "nan")])
       for table, keys in FINITE.items()},
    "design_huge_width": ("finger_width_um = 1e308 in [diode]", [("diode", "finger_width_um", "1e308")]),
    "design_long_integer": ("length_um in [diode] an integer of 401 digits",
                            [("diode", "length_um", "1" + "0" * 400)]),
    "design_many_digits": ("fingers in [diode] an integer of 5001 digits", [("diode", "fingers", "1" + "0" * 5000)]),
    "design_table_for_size": ("finger_width_um = { um = 25.0 } in [diode]",
                              [("diode", "finger_width_um", "{ um = 25.0 }")]),
    "design_many_units": ("units = 100000000 in [output_capacitor]", [("output_capacitor", "units", "100000000")]),
    "design_deep_list": ("bodies in [diode] a list nested 1000 deep", [("diode", "bodies", "[" * 1000 + "]" * 1000)]),
    "design_name_number": ("name = 5 at the top", [(None, "name", "5")]),
    "design_name_path": ('name = "../dickson2" at the top', [(None, "name", '"../dickson2"')]),
    "design_name_accent": ('name = "dicksön" at the top', [(None, "name", '"dicksön"')]),
    "design_kit_number": ("kit = 5 at the top", [(None, "kit", "5")]),
    "design_stages_true": ("stages = true at the top", [(None, "stages", "true")]),
    "design_many_stages": ("stages = 1000000000000 and no bodies in [diode]",
                           [(None, "stages", "1000000000000"), ("diode", "bodies", None)]),
    "design_limiter_foreign": ("count = 2 in [limiter] of the shunt_vout form", [("limiter", "count", "2")]),
}


def edited(lines, table, key, value):
    """Set, add or drop one key of one table."""
    start = 0 if table is None else lines.index(f"[{table}]") + 1
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("[")), len(lines))
    found = [index for index in range(start, end) if lines[index].startswith(f"{key} = ")]
    if len(found) > 1:
        raise ValueError(f"[{table}] holds {key} {len(found)} times")
    if found:
        if value is None:
            return lines[:found[0]] + lines[found[0] + 1:]
        return lines[:found[0]] + [f"{key} = {value}"] + lines[found[0] + 1:]
    if value is None:
        raise ValueError(f"[{table}] holds no {key} to drop")

    # Add a new key after the table's last key
    last = max(index for index in range(start, end) if " = " in lines[index])
    return lines[:last + 1] + [f"{key} = {value}"] + lines[last + 1:]


def case_files():
    """Every case file by name, as bytes."""
    source = SOURCE.read_text().splitlines()
    title = next((index for index, line in enumerate(source) if line.startswith("# dickson2")), None)
    if title is None:
        raise ValueError(f"{SOURCE} holds no title line")
    source = source[title:]
    files = {}
    for name, (holds, edits) in CASES.items():
        lines = source[1:]
        for table, key, value in edits:
            lines = edited(lines, table, key, value)
        header = f"# dickson2 with {holds}, which build refuses ({NOTE})"
        files[f"{name}.toml"] = "\n".join([header, *lines, ""]).encode()

    # Put one Latin-1 byte on the first line
    header = f"# dickson2 with one byte 0xE9 (caf\xe9 in Latin-1) in this comment, a file that is not UTF-8 ({NOTE})"
    files["design_latin1.toml"] = header.encode("latin-1") + "\n".join(["", *source[1:], ""]).encode()
    return files


def main():
    for name, data in case_files().items():
        (FOLDER / name).write_bytes(data)
        print(f"wrote tests/cases/{name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
