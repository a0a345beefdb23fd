"""Runs a bench deck in ngspice the way sign-off assembles it: kit models, corner
temperature, the cells' netlists, then the deck without its title and .end."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cuplay.sizing import ngspice

ROOT = Path(__file__).resolve().parents[1]

# same settings as sign-off's init file
SPICEINIT = ngspice.SPICEINIT

# a guard against a hung run, far above the few seconds a run takes
TIMEOUT_SECONDS = 300


class BenchError(Exception):
    pass


def kit_library(folder="combined"):
    """The kit's sky130.lib.spice under libs.tech/`folder`; sign-off uses the combined one."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the simulation cannot run")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the simulation needs the sky130A models")
    library = Path(pdk_root) / "sky130A/libs.tech" / folder / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no sky130 model library at {library}")
    return library


def run_deck(folder, deck, figures):
    """Write `deck` (lines) to folder/run.sp, run it, and return the named figures as a dict;
    BenchError on an Error line, a failed run or a figure missing or printed twice."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice ran past {TIMEOUT_SECONDS} s in {folder}")
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice exit {result.returncode}: " + "; ".join(errors))
    return _figures(output, figures)


def _figures(output, figures):
    found = {}
    for name in figures:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"expected one {name} line, found {len(values)}")
        found[name] = float(values[0])
    return found


def run(bench, folder, cells, figures, params=(), after=(), process="tt", temp=27):
    """The named figures a bench prints, as run_deck gives them. The kit's library, whose
    parsing takes about 5 s, is left out where neither the deck nor a cell uses a kit device."""
    body = Path(bench).read_text().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    try:
        body = [ngspice.included(bench, line) for line in body]
    except ngspice.SimError as error:
        raise BenchError(str(error)) from None
    texts = [Path(cell).read_text() for cell in cells if Path(cell).is_file()] + ["\n".join(body), *after]
    deck = [f"* {Path(bench).stem} at {process}, {temp} C", f".temp {temp}"]
    if any("sky130_fd_pr__" in text for text in texts):
        deck.insert(1, f".lib {kit_library()} {process}")
    deck += [f".include {cell}" for cell in cells]
    deck += [f".param {name}={value}" for name, value in params]
    deck += body + list(after) + [".end"]
    return run_deck(folder, deck, figures)


def with_includes(folder):
    """Copy the benches' include files into `folder`, beside a bench copied there."""
    for path in (ROOT / "benches").glob("*.inc"):
        shutil.copy(path, folder / path.name)
    return folder


def refusal(*args, **options):
    """The error of a run that must print no figure."""
    try:
        figures = run(*args, **options)
    except BenchError as error:
        return str(error)
    pytest.fail(f"the bench printed {figures} where it should print no figure")


def post(script, folder, figures):
    """Run a bench's post script on the run folder as sign-off does; the named figures it prints,
    or BenchError on a non-zero exit or a figure missing or printed twice."""
    result = subprocess.run(["python3", str(ROOT / script)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=TIMEOUT_SECONDS)
    if result.returncode != 0:
        raise BenchError(f"{script} exit {result.returncode}: {result.stderr.strip()}")
    return _figures(result.stdout, figures)
