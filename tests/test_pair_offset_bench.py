import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/pair_offset.sp"
STANDIN = ROOT / "tests/cases/pair_offset_standin.spice"
LIMIT_MV = 0.5
FIGURE = re.compile(r"^offset_abs_mv\s*=\s*(\S+)\s*$", re.MULTILINE)

# same settings as sign-off's init file
SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# a guard against a hung run, far above the few seconds a run takes
TIMEOUT_SECONDS = 300


class BenchError(Exception):
    pass


def kit_library():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the pair offset bench cannot run")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; the pair offset bench needs the sky130A models")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no sky130 model library at {library}")
    return library


def run_bench(folder, planted_mv=0.0, standin=STANDIN, after=()):
    """The bench's one offset figure, from a deck assembled as sign-off assembles it."""
    library = kit_library()
    body = BENCH.read_text().splitlines()[1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    deck = [f"* pair_offset at tt, 27 C, planted {planted_mv} mV", f".lib {library} tt", ".temp 27"]
    if standin is not None:
        deck.append(f".include {standin}")
    deck.append(f".param planted={planted_mv}m")
    deck += body
    deck += list(after)
    deck.append(".end")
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
    figures = FIGURE.findall(output)
    if len(figures) != 1:
        raise BenchError(f"expected one offset_abs_mv line, found {len(figures)}")
    return float(figures[0])


def refusal(folder, **options):
    try:
        figure = run_bench(folder, **options)
    except BenchError as error:
        return str(error)
    pytest.fail(f"the bench printed offset_abs_mv = {figure} where it should print no figure")


def test_standin_is_the_cell_shape():
    lines = STANDIN.read_text().splitlines()
    assert "stand-in" in lines[0] and "planted offset" in lines[0] and "not a layout view" in lines[0]
    assert ".subckt dp_lvt_cc_f10 DA DB GA GB S B" in lines
    devices = [line.split() for line in lines if line.upper().startswith("X")]
    assert all(d[5:] == ["sky130_fd_pr__pfet_01v8_lvt", "W=5", "L=0.5"] for d in devices)
    assert sorted(d[0][:2] for d in devices) == ["XA"] * 10 + ["XB"] * 10
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines)


@pytest.mark.parametrize("planted_mv, past_limit", [
    (0.505, True),
    (-0.505, True),
    (0.495, False),
    (-0.495, False),
])
def test_reads_planted_offset(tmp_path, planted_mv, past_limit):
    figure = run_bench(tmp_path, planted_mv)
    assert (figure > LIMIT_MV) == past_limit, figure
    assert figure == pytest.approx(abs(planted_mv), rel=0.01)


def test_reads_matched_pair_as_zero(tmp_path):
    assert run_bench(tmp_path) < 0.001


def test_missing_cell_gives_no_figure(tmp_path):
    assert "unknown subckt" in refusal(tmp_path, standin=None)


def test_dead_tail_gives_no_figure(tmp_path):
    # the last .param of a name wins, so this overrides the deck's tail
    assert "no transconductance" in refusal(tmp_path, after=[".param tail=0"])


def test_open_sources_give_no_figure(tmp_path):
    # source net cut from the S port, as a missing via would leave it
    text = STANDIN.read_text()
    opened = text.replace(" S B sky130_fd_pr__", " floating B sky130_fd_pr__")
    assert opened.count(" floating B ") == 20
    standin = tmp_path / "open_sources.spice"
    standin.write_text(opened)
    assert "tail node" in refusal(tmp_path, standin=standin)
