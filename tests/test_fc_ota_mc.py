import csv
import json
import math
import shutil
import statistics

import pytest

from benchrun import ROOT
from cuplay.blocks.fc_ota import mc_report
from cuplay.blocks.fc_ota.mc_report import ReportError

LIMITS = ROOT / "signoff/fc_ota.limits.toml"
CASES = ROOT / "tests/cases"
ROWS = mc_report.load_rows(LIMITS)
FIGURES = mc_report.pick_figures(ROWS)
BENCHES = list(dict.fromkeys(figure["bench"] for figure in FIGURES))
PNG = b"\x89PNG\r\n\x1a\n"
SAMPLES = 5
CI_SAMPLES = 3


def row_of(name):
    return next(row for row in ROWS if row["name"] == name)


def figure_of(name):
    return next(figure for figure in FIGURES if figure["name"] == name)


def printed(value):
    """The value as the bench's log prints it, to ten digits."""
    return float(f"{value:.10e}")


def inside_value(row, sample):
    """A value inside the row's limit, a little apart in each sample."""
    step = 1 + 0.01 * sample
    return printed(row["max"] * 0.5 * step if "max" in row else row["min"] * 1.5 * step)


# fake run folders

def log_text(values):
    lines = ["", "Note: Compatibility modes selected: hs a", "", "No. of Data Rows : 1"]
    for name, value in values.items():
        if value is None:
            lines.append(f"Note: the outputs do not follow the differential level, so {name} is not printed")
        else:
            lines.append(f"{name} = {value:.10e}")
    return "\n".join(lines + ["Note: Simulation executed from .control section ", ""])


def write_point(folder, seed, values):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=1\n.option seed={seed} \n"
                                   ".temp 27\n.end\n")
    (folder / "run.log").write_text(log_text(values))


def fake_run(folder, samples=SAMPLES, changes=None):
    """A run folder as signoff sim leaves it, values.csv included. Figures lie inside their rows
    unless `changes` ({(figure, sample): value}, None to withhold) says otherwise."""
    changes = changes or {}
    place = folder / "spec"
    drawn = {}
    for figure in FIGURES:
        drawn[figure["name"]] = [changes.get((figure["name"], sample), inside_value(figure["row"], sample))
                                 for sample in range(1, samples + 1)]
    nominal = {figure["name"]: changes.get((figure["name"], 0), inside_value(figure["row"], 0)) for figure in FIGURES}
    plain = {mc_report.bench_of(row) for row in mc_report.bench_rows(ROWS, FIGURES) if not row.get("samples")}
    for bench in BENCHES:
        names = [figure["name"] for figure in FIGURES if figure["bench"] == bench]
        for sample in range(1, samples + 1):
            write_point(place / bench / f"tt_27_sample_{sample}", sample,
                        {name: drawn[name][sample - 1] for name in names})
        if bench in plain:
            write_point(place / bench / "tt_27", 1, {name: nominal[name] for name in names})

    # values.csv the way sign-off writes it: no value of a row that a run left without one
    lines = [mc_report.VALUES_HEADER]
    for row in mc_report.bench_rows(ROWS, FIGURES):
        name = row["figure"].partition(".")[2]
        if not row.get("samples"):
            found = [("tt_27", nominal[name])]
        elif None in drawn[name]:
            found = [("", None)]
        elif row.get("statistic") == "sigma":
            found = [(f"tt_27, sigma of {samples} samples", statistics.stdev(drawn[name]))]
        else:
            found = [(f"tt_27 sample {sample}", value) for sample, value in enumerate(drawn[name], 1)]
        if all(value is not None for _, value in found):
            lines += [[row["name"], where, repr(value), row.get("unit", ""), "schematic"] for where, value in found]
    with open(place / "values.csv", "w", newline="") as stream:
        csv.writer(stream).writerows(lines)
    (folder / mc_report.RECORD).write_text(json.dumps({
        "command": f"signoff sim {mc_report.CONFIG} {' '.join(BENCHES)} --samples {samples} --out {folder}",
        "samples": samples, "cores": 2, "seconds": 12.5}))
    return folder


def read(folder, samples=SAMPLES):
    run = mc_report.read_run(folder, ROWS, FIGURES, samples)
    mc_report.cross_check(run, ROWS, FIGURES, samples)
    return run


def summary(run, name):
    figure = figure_of(name)
    return mc_report.summarise(figure, mc_report.entries_of(run, figure))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sample_log(folder, bench, sample):
    return folder / "spec" / bench / f"tt_27_sample_{sample}" / "run.log"


# rows and sigma

def test_rows_come_from_the_locked_limits():
    chosen = {figure["name"]: figure["row"]["name"] for figure in FIGURES}
    assert chosen == {"idd_ua": "idd", "vocm_error_mv": "vocm_error_mc", "startup_na": "startup_off",
                      "vos_mv": "offset_sigma", "cmrr_db": "cmrr", "psrr_db": "psrr"}
    assert BENCHES == ["op", "cmrr", "psrr"]
    assert figure_of("vos_mv")["statistic"] == "sigma"


def test_sigma_is_signoffs_sample_sigma():
    """The probe's three op logs against the offset_sigma that sign-off wrote for them."""
    offsets = [mc_report.read_log(CASES / f"fc_ota_mc_op_sample_{sample}.txt", ["vos_mv"])["vos_mv"]
               for sample in (1, 2, 3)]
    written = mc_report.read_values(CASES / "fc_ota_mc_values.csv")["offset_sigma"]["tt_27, sigma of 3 samples"]
    assert statistics.stdev(offsets) == written
    assert statistics.pstdev(offsets) != pytest.approx(written, rel=0.1)


def test_sigma_and_yield_by_hand():
    figure = {"bench": "op", "name": "x", "statistic": "worst",
              "row": {"name": "x_mc", "figure": "op.x", "max": 3.0, "samples": 4}}
    result = mc_report.summarise(figure, [(1, 11, 1.0), (2, 12, 2.0), (3, 13, 3.0), (4, 14, 4.0)])
    assert result["mean"] == pytest.approx(2.5)
    # squares about the mean 2.25 + 0.25 + 0.25 + 2.25 = 5, over n - 1 = 3
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert result["inside"] == 3 and not result["met"]
    assert result["worst"] == (4, 14, 4.0)


MAX_ROW = {"name": "a", "figure": "op.a", "max": 10.0, "samples": 2}
MIN_ROW = {"name": "b", "figure": "op.b", "min": 70.0, "samples": 2}
SIGMA_ROW = {"name": "c", "figure": "op.c", "max": 2.0, "samples": 2, "statistic": "sigma"}


@pytest.mark.parametrize("row, values, expected", [
    (MAX_ROW, (4.0, 7.0), 7.0),
    (MIN_ROW, (95.0, 81.0), 81.0),
    # the signed offset: the greatest magnitude, not the greatest value
    (SIGMA_ROW, (2.5, -3.0), -3.0),
])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(row, values, expected, order):
    figure = {"bench": "op", "name": row["name"], "row": row, "statistic": row.get("statistic", "worst")}
    entries = [(sample, 100 + sample, value) for sample, value in enumerate(values[::order], 1)]
    sample, seed, value = mc_report.worst(entries, figure)
    assert value == expected
    assert entries[sample - 1] == (sample, seed, value)


# limits

@pytest.mark.parametrize("name, row, past", [("idd_ua", "idd", 1 + 1e-9), ("cmrr_db", "cmrr", 1 - 1e-9)])
def test_sample_just_past_the_limit(tmp_path, name, row, past):
    bar = row_of(row).get("max", row_of(row).get("min"))
    run = read(fake_run(tmp_path, changes={(name, 3): printed(bar * past)}))
    result = summary(run, name)
    assert result["inside"] == SAMPLES - 1 and not result["met"]
    assert result["worst"][0] == 3


@pytest.mark.parametrize("name, row", [("idd_ua", "idd"), ("cmrr_db", "cmrr")])
def test_sample_on_the_limit_is_inside(tmp_path, name, row):
    bar = row_of(row).get("max", row_of(row).get("min"))
    run = read(fake_run(tmp_path, changes={(name, 3): bar}))
    result = summary(run, name)
    assert result["inside"] == SAMPLES and result["met"]
    assert result["worst"] == (3, 3, bar)


def test_offset_is_judged_by_its_sigma(tmp_path):
    bar = row_of("offset_sigma")["max"]
    # every sample on the bar, their sigma past it
    offsets = [bar, -bar, bar, -bar, bar]
    run = read(fake_run(tmp_path, changes={("vos_mv", k): printed(v) for k, v in enumerate(offsets, 1)}))
    result = summary(run, "vos_mv")
    assert result["sigma"] == pytest.approx(statistics.stdev(offsets)) and result["sigma"] > bar
    assert result["inside"] is None and not result["met"]


def test_withheld_common_mode_error_fails_its_figure(tmp_path):
    run = read(fake_run(tmp_path, changes={("vocm_error_mv", 2): None}))
    result = summary(run, "vocm_error_mv")
    assert result["withheld"] == [2]
    assert result["inside"] == SAMPLES - 1 and not result["met"]
    assert result["worst"] == (2, 2, None)


# failures

def remove(path):
    shutil.rmtree(path) if path.is_dir() else path.unlink()


def values_line(folder, old, new):
    edit(folder / "spec/values.csv", old, new)


FAILURES = {
    "missing sample": (lambda f: remove(f / "spec/cmrr/tt_27_sample_3"), "no folder of sample 3"),
    "sample past the run": (lambda f: shutil.copytree(f / "spec/op/tt_27_sample_1", f / "spec/op/tt_27_sample_6"),
                            "past the 5"),
    "missing run without mismatch": (lambda f: remove(f / "spec/op/tt_27"), "no run folder without mismatch"),
    "missing bench": (lambda f: remove(f / "spec/psrr"), "no run folder"),
    "missing log": (lambda f: remove(sample_log(f, "op", 2)), "cannot read"),
    "missing seed": (lambda f: edit(f / "spec/op/tt_27_sample_4/run.sp", ".option seed=4", ""), "seed=N"),
    "missing figure": (lambda f: edit(sample_log(f, "cmrr", 2), "cmrr_db = ", "cmrr = "), "no cmrr_db line"),
    "repeated figure": (lambda f: edit(sample_log(f, "psrr", 1), "psrr_db", "psrr_db = 1.0e+02\npsrr_db"),
                        "printed 2 times"),
    "garbled value": (lambda f: edit(sample_log(f, "psrr", 4), "e+01\n", "e+01dB\n"), "is not a number"),
    "garbled line": (lambda f: edit(sample_log(f, "op", 3), "vos_mv = ", "vos_mv "), "garbled line"),
    "not finite": (lambda f: edit(sample_log(f, "op", 5), "idd_ua = 5.2500000000e+00", "idd_ua = nan"),
                   "not finite"),
    "error line without mismatch": (lambda f: edit(f / "spec/op/tt_27/run.log", "No. of Data Rows",
                                                   "Error: supply current under 0.5 uA, so the bias is off\n"
                                                   "No. of Data Rows"), "voided"),
    "withheld without a note": (lambda f: edit(sample_log(f, "op", 2), "vocm_error_mv = ", "vocm = "),
                                "no vocm_error_mv line"),
    "values.csv disagrees": (lambda f: values_line(f, "cmrr,tt_27 sample 2,107.1", "cmrr,tt_27 sample 2,107.2"),
                             "where the logs give"),
    "values.csv sigma disagrees": (lambda f: values_line(f, "offset_sigma,\"tt_27, sigma of 5 samples\",",
                                                         "offset_sigma,\"tt_27, sigma of 5 samples\",1"),
                                   "where the logs give"),
    "values.csv row missing": (lambda f: values_line(f, "psrr,tt_27 sample 5,", "psrr,tt_27 sample 6,"), "no psrr row"),
    "values.csv garbled": (lambda f: values_line(f, "idd,tt_27,5.0", "idd,tt_27,five"), "is not a number"),
    "values.csv missing": (lambda f: remove(f / "spec/values.csv"), "cannot read"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failures(tmp_path, case):
    folder = fake_run(tmp_path)
    change, message = FAILURES[case]
    change(folder)
    with pytest.raises(ReportError, match=message):
        read(folder)


def test_voided_sample_counts_outside_every_figure_of_its_bench(tmp_path):
    folder = fake_run(tmp_path)
    edit(sample_log(folder, "op", 3), "No. of Data Rows",
         "Error: supply current under 0.5 uA, so the bias is off\nNo. of Data Rows")
    run = mc_report.read_run(folder, ROWS, FIGURES, SAMPLES)
    assert [number for number, _ in run["voided"]["op"]] == [3]
    for name in ("idd_ua", "vocm_error_mv", "startup_na"):
        result = summary(run, name)
        assert result["withheld"] == [3] and result["inside"] == SAMPLES - 1
        assert result["worst"] == (3, 3, None)
    assert summary(run, "cmrr_db")["inside"] == SAMPLES


def test_binding_miss_in_a_sample_is_read_not_refused(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "/bin/mkdir -p build/mc/3/spec\n"
                                        "echo 'row vocm_error_mc, missed on the schematic'\n"
                                        "echo 'Not a sign-off. Schematic of fc_ota; runs in build/mc/3/spec'\nexit 1\n")
    assert mc_report.run_signoff(BENCHES, 3, 2, "build/mc/3", root=tmp_path)["exit"] == 1


def test_withheld_figure_with_a_written_value_fails(tmp_path):
    folder = fake_run(tmp_path, changes={("vocm_error_mv", 2): None})
    with open(folder / "spec/values.csv", "a", newline="") as stream:
        csv.writer(stream).writerow(["vocm_error_mc", "tt_27 sample 1", "10.1", "mV", "schematic"])
    with pytest.raises(ReportError, match="withholds vocm_error_mv"):
        read(folder)


def test_fake_run_reads_cleanly(tmp_path):
    run = read(fake_run(tmp_path))
    assert [entry["seed"] for entry in run["samples"]["cmrr"]] == [1, 2, 3, 4, 5]
    assert set(run["nominal"]) == {"op"}


# signoff sim

def fake_signoff(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    if script is not None:
        (folder / "signoff").write_text("#!/bin/sh\n" + script)
        (folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    (tmp_path / "signoff").mkdir()
    (tmp_path / mc_report.CONFIG).write_text("")


@pytest.mark.parametrize("script, message", [
    (None, "not on PATH"),
    ("echo 'SIGNOFF ERROR: no bench'\nexit 2\n", "exited with 2"),
    ("echo 'row vocm_error_mc, missed on the schematic'\nexit 1\n", "did not end by naming"),
    ("echo 'Not a sign-off. Schematic of fc_ota; runs in build/mc/3/spec'\nexit 3\n", "exited with 3"),
    ("echo done\n", "did not end by naming"),
    ("echo 'Not a sign-off. Schematic of fc_ota; runs in build/elsewhere/spec'\n", "not in"),
    ("echo 'Not a sign-off. Schematic of fc_ota; runs in build/mc/3/spec'\n", "left no run folder"),
])
def test_signoff_failures(tmp_path, monkeypatch, script, message):
    fake_signoff(tmp_path, monkeypatch, script)
    with pytest.raises(ReportError, match=message):
        mc_report.run_signoff(BENCHES, 3, 2, "build/mc/3", root=tmp_path)


def test_signoff_run_is_recorded(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "/bin/mkdir -p build/mc/3/spec\n"
                                        "echo 'Not a sign-off. Schematic of fc_ota; runs in build/mc/3/spec'\n")
    record = mc_report.run_signoff(BENCHES, 3, 2, "build/mc/3", root=tmp_path)
    assert record["command"].endswith("--samples 3 -j 2 --out build/mc/3")
    assert mc_report.read_record(tmp_path / "build/mc/3", 3) == record
    with pytest.raises(ReportError, match="not 30"):
        mc_report.read_record(tmp_path / "build/mc/3", 30)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no run record"):
        mc_report.read_record(tmp_path, 3)


# comparison, histograms and report

def test_comparison_flags_a_difference(tmp_path):
    long_run = read(fake_run(tmp_path / "long"))
    fake_run(tmp_path / "short", CI_SAMPLES, changes={("cmrr_db", 2): 100.0})
    edit(tmp_path / "short/spec/psrr/tt_27_sample_1/run.sp", "seed=1", "seed=7")
    short_run = read(tmp_path / "short", CI_SAMPLES)
    found = {figure["name"]: mc_report.compare(figure, mc_report.entries_of(long_run, figure),
                                               mc_report.entries_of(short_run, figure))["differ"]
             for figure in FIGURES}
    assert found == {"idd_ua": [], "vocm_error_mv": [], "startup_na": [], "vos_mv": [], "cmrr_db": [2],
                     "psrr_db": [1]}


def test_histogram_is_a_png(tmp_path):
    run = read(fake_run(tmp_path))
    path = tmp_path / "doc/fc_ota_mc_op_idd_ua.png"
    mc_report.histogram(path, summary(run, "idd_ua"))
    assert path.read_bytes().startswith(PNG)


def render_from(tmp_path, changes=None):
    runs = tmp_path / "mc"
    fake_run(runs / str(SAMPLES))
    fake_run(runs / str(CI_SAMPLES), CI_SAMPLES, changes)
    out = tmp_path / "doc/fc_ota_mc.rst"
    status = mc_report.main(["--out", str(out), "--runs", str(runs), "--samples", str(SAMPLES),
                             "--ci-samples", str(CI_SAMPLES), "--limits", str(LIMITS), "--read"])
    return status, out


def test_report_from_agreeing_runs(tmp_path):
    status, out = render_from(tmp_path)
    text = out.read_text()
    assert status == 0
    assert text.startswith(".. Generated by cuplay.blocks.fc_ota.mc_report")
    assert f"--samples {CI_SAMPLES} --out {tmp_path / 'mc' / str(CI_SAMPLES)}" in text
    assert "Every sample agrees" in text and "**no**" not in text
    assert "not defined; sigma met" in text
    pictures = sorted(out.parent.glob("fc_ota_mc_*.png"))
    assert len(pictures) == len(FIGURES)
    assert all(picture.read_bytes().startswith(PNG) for picture in pictures)
    assert all(f".. image:: {picture.name}" in text for picture in pictures)


def test_report_flags_disagreeing_runs(tmp_path, capsys):
    status, out = render_from(tmp_path, changes={("vos_mv", 3): 0.5})
    assert status == 1
    assert "**no**, samples 3" in out.read_text()
    assert "vos_mv differs" in capsys.readouterr().err


def test_report_refuses_a_broken_run(tmp_path, capsys):
    runs = tmp_path / "mc"
    fake_run(runs / str(SAMPLES))
    fake_run(runs / str(CI_SAMPLES), CI_SAMPLES)
    remove(runs / str(SAMPLES) / "spec/op/tt_27_sample_2")
    out = tmp_path / "doc/fc_ota_mc.rst"
    status = mc_report.main(["--out", str(out), "--runs", str(runs), "--samples", str(SAMPLES),
                             "--ci-samples", str(CI_SAMPLES), "--limits", str(LIMITS), "--read"])
    assert status == 1 and not out.exists()
    assert "no folder of sample 2" in capsys.readouterr().err
