# Listed misses

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
NODE = re.compile(r"\b(tests/test_\w+\.py)::(\w+)(\[[^\]\s]*\])?")


def misses(text, root=ROOT):
    """{test id: row} for every miss: row of the pending list, each of which must name one test that exists."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("miss:") or line.startswith("miss:*"):
            continue
        key = line.split(None, 1)[0]
        named = NODE.findall(line)
        if len(named) != 1:
            raise ValueError(f"the row {key} must name exactly one test as tests/test_NAME.py::test_name")
        path, name, case = named[0]
        if not (root / path).is_file() or not re.search(rf"^def {name}\(", (root / path).read_text(), re.MULTILINE):
            raise ValueError(f"the row {key} names {path}::{name}, which does not exist")
        found[f"{path}::{name}{case}"] = line
    return found


def pytest_collection_modifyitems(config, items):
    listed = misses(PENDING.read_text())
    for item in items:
        # A listed miss still runs. It may fail without failing the suite, and a pass fails it, so that its row goes.
        node = item.nodeid
        row = listed.get(node) or listed.get(node.split("[")[0])
        if row:
            item.add_marker(pytest.mark.xfail(reason=row, strict=True))

        # Keep the users of a module's fixture on one worker
        # Such a fixture runs ngspice, KLayout or a server once for its module, and each worker that ran one of
        # its tests would run it again (make test runs with --dist loadgroup).
        if any(definition.scope == "module" for definitions in item._fixtureinfo.name2fixturedefs.values()
               for definition in definitions):
            item.add_marker(pytest.mark.xdist_group(item.nodeid.split("::")[0]))
