"""The project's own checks, for what sign-off does not judge. Each runs over the cells of a
sweep file as python -m cuplay.checks.NAME SWEEP --built FOLDER."""

import argparse
import sys

from ..build import SweepError, load_sweep


def arguments(name, argv):
    parser = argparse.ArgumentParser(prog=f"python -m cuplay.checks.{name}")
    parser.add_argument("sweep")
    parser.add_argument("--built", default="build")
    return parser.parse_args(argv)


def cell_names(label, sweep):
    """Names of the sweep's cells, or None once the reason they cannot be read is printed."""
    try:
        return [point.name for _, point in load_sweep(sweep)]
    except SweepError as error:
        print(f"{label}: error: {error}", file=sys.stderr)
        return None


def um(nm):
    return f"{nm / 1000:.3f}"
