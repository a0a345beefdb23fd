"""One ngspice run in a folder of its own, with the settings sign-off uses."""

import os
import re
import subprocess
from pathlib import Path

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(Exception):
    pass


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set; the simulation needs the sky130A models")
    library = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimError(f"no sky130 model library at {library}")
    return library


def included(bench, line):
    """`line` with a bench's own relative .include given by its path from the bench's folder, as
    sign-off reads it; SimError where the file is not there."""
    words = line.split()
    if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
        path = Path(bench).parent / words[1]
        if not path.is_file():
            raise SimError(f"{bench} includes {words[1]}, which is not beside it")
        return f".include {path.resolve()}"
    return line


def run(folder, lines, name, timeout, stale=()):
    """Write `lines` to folder/run.sp, run ngspice there and return its output. An exit code,
    an error line or a time-out raises SimError naming the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in (*stale, "run.log"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise SimError(f"{name}: ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"{name}: ngspice ran past {timeout} s in {folder}") from error
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if re.search(r"\berror\b|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        detail = f": {errors[0]}" if errors else ""
        raise SimError(f"{name}: ngspice exit {result.returncode}, {len(errors)} error lines{detail} "
                       f"(see {folder / 'run.log'})")
    return output
