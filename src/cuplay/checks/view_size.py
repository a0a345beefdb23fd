"""Every built view of every sweep cell is at most 50 KB.

    python -m cuplay.checks.view_size tests/cases/primitives_sweep.yaml --built build
"""

import sys
from pathlib import Path

from . import arguments, cell_names

MAX_BYTES = 50 * 1024
VIEWS = ("gds", "spice", "lef")


def view_paths(built, name):
    return [Path(built) / view / f"{name}.{view}" for view in VIEWS]


def faults(built, names):
    """(path, message) for every view that is missing or over the bound."""
    found = []
    for name in names:
        for path in view_paths(built, name):
            if not path.is_file():
                found.append((path, "missing"))
            elif path.stat().st_size > MAX_BYTES:
                found.append((path, f"{path.stat().st_size} bytes, over {MAX_BYTES}"))
    return found


def main(argv=None):
    args = arguments("view_size", argv)
    names = cell_names("view size", args.sweep)
    if names is None:
        return 2
    bad = faults(args.built, names)
    for path, message in bad:
        print(f"view size: FAIL {path}: {message}")
    if bad:
        return 1
    sizes = [(path.stat().st_size, path) for name in names for path in view_paths(args.built, name)]
    largest = max(sizes)
    print(f"view size: pass, {len(sizes)} views of {len(names)} cells, largest {largest[1]} "
          f"{largest[0]} bytes (bound {MAX_BYTES})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
