# Own layout checks of a built block

import argparse
import sys

from .. import SizeError, load
from . import guard, latchup, metal

CHECKS = (
    ("guard rings", lambda design, gds, name: guard.check(gds, design)),
    ("LU.b", lambda design, gds, name: latchup.check(gds, name)),
    ("wide-metal spacing", lambda design, gds, name: metal.check(gds, name)),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m allstagesizer.rules.check",
                                     description="Run the guard-ring, LU.b and wide-metal spacing checks "
                                                 "on a built block.")
    parser.add_argument("design", help="design file (designs/NAME.toml)")
    parser.add_argument("gds", help="GDS built from it")
    arguments = parser.parse_args(argv)

    try:
        name = load(arguments.design).name
    except SizeError as error:
        print(f"FAIL {error}")
        print("checks: the design cannot be read")
        return 1

    # Run every check, so that one failure does not hide another
    failed = []
    for title, run in CHECKS:
        result = run(arguments.design, arguments.gds, name)
        print(f"{name} {title}")
        for line in result.lines:
            print(f"  {line}")
        for failure in result.failures:
            print(f"  FAIL {failure}")
        print(f"  {'passed' if result.passed else f'{len(result.failures)} failures'}")
        if not result.passed:
            failed.append(title)

    if failed:
        print(f"{name}: {', '.join(failed)} failed")
        return 1
    print(f"{name}: every own layout check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
