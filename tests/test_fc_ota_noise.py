import json
import math
import re
import shutil

import pytest

import benchrun
from benchrun import ROOT
from cuplay.blocks.fc_ota import noise_report
from cuplay.blocks.fc_ota.noise_report import ReportError

BENCH = ROOT / "benches/fc_ota_noise.sp"
STANDIN = ROOT / "tests/cases/fc_ota_noise_standin.spice"
PAIR = ROOT / "tests/cases/fc_ota_noise_pair.spice"
BUILT = ROOT / "build/size/fc_ota.json"
FIGURES = ["vn_100k_nv", "vn_int_uv"]
BOLTZMANN = 1.380649e-23
# 26.85 C, so the hand values are at 300 K
KELVIN = 300.0
CELSIUS = 26.85


def thermal_power(ohms):
    return 4 * BOLTZMANN * KELVIN * ohms


def run(folder, standin=STANDIN, bench=BENCH, **params):
    return benchrun.run(bench, folder, [standin], FIGURES, params=list(params.items()), temp=CELSIUS)


def refusal(folder, **options):
    try:
        figures = run(folder, **options)
    except benchrun.BenchError as error:
        return str(error)
    pytest.fail(f"the bench printed {figures} where it should print no figure")


def pair_run(folder, first, second):
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, standin=PAIR, rfirst=first, rsecond=second)
    return folder


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    """One run of the pair stand-in, 1 kOhm then 4 kOhm, copied by each test that alters it."""
    return pair_run(tmp_path_factory.mktemp("pair"), "1k", "4k")


def copy(folder, tmp_path):
    return shutil.copytree(folder, tmp_path / "run")


def sizing_file(folder, parts, gm, total_nv=None):
    if total_nv is None:
        total_nv = math.sqrt(2 * sum(parts.values()) / gm ** 2) * 1e9
    path = folder / "fc_ota.json"
    path.write_text(json.dumps({"budgets": {"tt_27": {"noise_parts": parts, "noise_nv": total_nv,
                                                       "ops": {"M1": {"gm": gm}}}}}))
    return path


def doctor(path, vector, point, factor):
    """Scale one value of an ASCII raw file in place."""
    lines = path.read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    index = next(k for k, line in enumerate(lines[start:start + count]) if line.split()[1] == vector)
    wanted = point * (count + 1) + 1 + index
    seen = 0
    for number in range(lines.index("Values:") + 1, len(lines)):
        tokens = lines[number].split()
        if seen + len(tokens) > wanted:
            tokens[wanted - seen] = f"{float(tokens[wanted - seen]) * factor:.15e}"
            lines[number] = "\t".join(tokens)
            break
        seen += len(tokens)
    path.write_text("\n".join(lines) + "\n")


# bench

def test_bench_reads_a_1k_resistor(tmp_path):
    density = math.sqrt(thermal_power(1e3))
    assert density * 1e9 == pytest.approx(4.07, abs=0.005)
    figures = run(tmp_path)
    assert figures["vn_100k_nv"] == pytest.approx(density * 1e9, rel=0.01)
    # flat from 10 Hz to 1 MHz
    assert figures["vn_int_uv"] == pytest.approx(density * math.sqrt(1e6 - 10) * 1e6, rel=0.01)


def test_bench_prints_only_its_figures(tmp_path):
    run(tmp_path)
    log = (tmp_path / "run.log").read_text()
    named = re.findall(r"^\s*(\w+)\s*=\s*[-+0-9.]", log, re.MULTILINE)
    assert named == FIGURES
    assert (tmp_path / noise_report.CONTRIBUTIONS).is_file()


def test_bench_names_no_device():
    # sign-off renumbers the devices of an extracted netlist
    text = BENCH.read_text().lower()
    assert "@" not in text and "xdut." not in text


@pytest.mark.parametrize("params, inside, message", [
    ({"supply_ua": 0.45}, {"supply_ua": 0.55}, "bias is off"),
    ({"vos_mv": 120}, {"vos_mv": 80}, "does not hold the outputs"),
])
def test_bench_limits(tmp_path, params, inside, message):
    (tmp_path / "out").mkdir()
    (tmp_path / "in").mkdir()
    assert message in refusal(tmp_path / "out", **params)
    assert run(tmp_path / "in", **inside)["vn_100k_nv"] == pytest.approx(4.07, rel=0.01)


@pytest.mark.parametrize("params, message", [
    ({"supply_ua": 0}, "bias is off"),
    ({"vos_mv": 500}, "does not hold the outputs"),
    ({"rin_noisy": 0}, "zero or negative"),
    ({"gain": 0}, "zero or negative"),
])
def test_bench_refuses(tmp_path, params, message):
    assert message in refusal(tmp_path, **params)


def test_bench_refuses_a_summary_off_100k(tmp_path):
    deck = tmp_path / "fc_ota_noise.sp"
    text = BENCH.read_text()
    assert "1meg 40" in text
    deck.write_text(text.replace("1meg 40", "1meg 30"))
    benchrun.with_includes(tmp_path)
    assert "not at 100 kHz" in refusal(tmp_path, bench=deck)


def test_bench_missing_cell_gives_no_figure(tmp_path):
    with pytest.raises(benchrun.BenchError):
        benchrun.run(BENCH, tmp_path, [], FIGURES, temp=CELSIUS)


# contributors

@pytest.mark.parametrize("first, second", [("1k", "4k"), ("4k", "1k")])
def test_report_ranks_the_larger_resistor_first(tmp_path, first, second):
    result = noise_report.analyse(pair_run(tmp_path, first, second))
    values = {"RFIRST": float(first[:-1]) * 1e3, "RSECOND": float(second[:-1]) * 1e3}
    ranked = [entry["name"] for entry in result["devices"]]
    assert ranked == sorted(values, key=values.get, reverse=True)
    for entry in result["devices"]:
        assert entry["power"] == pytest.approx(thermal_power(values[entry["name"]]), rel=0.005)
        assert entry["share"] == pytest.approx(values[entry["name"]] / 5e3, abs=1e-4)
        assert entry["inside"] and entry["elements"] == 1
    assert result["sum_ratio"] == pytest.approx(1, abs=1e-6)
    assert result["low_density"] == pytest.approx(math.sqrt(thermal_power(5e3)), rel=0.005)


@pytest.mark.parametrize("excess, passes", [(0.011, False), (0.009, True), (-0.011, False), (-0.009, True)])
def test_sum_of_squares_check(pair, tmp_path, excess, passes):
    folder = copy(pair, tmp_path)
    # RFIRST holds a fifth of the power
    factor = math.sqrt(1 + excess / 0.2)
    doctor(folder / noise_report.CONTRIBUTIONS, "onoise_r.xdut.rfirst", 1, factor)
    if passes:
        assert noise_report.analyse(folder)["sum_ratio"] == pytest.approx(1 + excess, abs=2e-4)
    else:
        with pytest.raises(ReportError, match="add up to"):
            noise_report.analyse(folder)


def test_contributions_from_another_run_fail(pair, tmp_path):
    folder = copy(pair, tmp_path)
    for name in ("inoise_spectrum", "onoise_spectrum", "onoise_r.xdut.rfirst", "onoise_r.xdut.rsecond"):
        doctor(folder / noise_report.CONTRIBUTIONS, name, 1, 1.01)
    with pytest.raises(ReportError, match="not from this run"):
        noise_report.analyse(folder)


@pytest.mark.parametrize("name, message", [(noise_report.CONTRIBUTIONS, "contributor file"), ("run.log", "run log")])
def test_missing_output_fails(pair, tmp_path, name, message):
    folder = copy(pair, tmp_path)
    (folder / name).unlink()
    with pytest.raises(ReportError, match=message):
        noise_report.analyse(folder)


def _cut(text):
    return "\n".join(text.splitlines()[:-2]) + "\n"


def _word(text):
    return text.replace("e-09", "e-0x", 1)


def _renamed(text):
    return text.replace("inoise_spectrum", "inoise_density")


@pytest.mark.parametrize("garble", [_cut, _word, _renamed, lambda text: "", lambda text: text.replace("Values:", "")])
def test_garbled_contributor_file_fails(pair, tmp_path, garble):
    folder = copy(pair, tmp_path)
    path = folder / noise_report.CONTRIBUTIONS
    path.write_text(garble(path.read_text()))
    with pytest.raises(ReportError):
        noise_report.analyse(folder)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("vn_int_uv", "vn_total_uv"),
    lambda text: text + "vn_100k_nv = 1.0\n",
    lambda text: text.replace("vn_100k_nv = ", "vn_100k_nv = x"),
    lambda text: text + "Error: the bias is off\n",
])
def test_garbled_run_log_fails(pair, tmp_path, garble):
    folder = copy(pair, tmp_path)
    path = folder / "run.log"
    path.write_text(garble(path.read_text()))
    with pytest.raises(ReportError):
        noise_report.analyse(folder)


def test_voided_run_fails(tmp_path):
    refusal(tmp_path, supply_ua=0)
    with pytest.raises(ReportError, match="voided"):
        noise_report.analyse(tmp_path)


# grouping

@pytest.mark.parametrize("vector, device, inside", [
    ("onoise.m.xdut.xm1_3.msky130_fd_pr__pfet_01v8_lvt", "M1", True),
    ("onoise.m.xdut.xm3c_11.msky130_fd_pr__nfet_01v8", "M3C", True),
    ("onoise.m.xdut.xm10_22.msky130_fd_pr__pfet_01v8", "M10", True),
    ("onoise.m.xdut.xstartup1.msky130_fd_pr__pfet_01v8", "STARTUP1", True),
    ("onoise.m.xdut.xm3_16_4.msky130_fd_pr__nfet_01v8", "M3", True),
    ("onoise.m.xdut.xmb1_2.msky130_fd_pr__nfet_01v8", "MB1", True),
    ("onoise_r.xdut.xrs2.xr_17.x0.rend1", "RS2", True),
    ("onoise_r.xdut.xrv1.xr_134.x0.rend2", "RV1", True),
    ("onoise_r.xdut.rin", "RIN", True),
    ("onoise_r.rload", "RLOAD", False),
])
def test_device_of(vector, device, inside):
    assert noise_report.device_of(vector) == (device, inside)


def test_device_of_refuses_other_vectors():
    with pytest.raises(ReportError):
        noise_report.device_of("inoise_spectrum")


def test_generators_are_told_from_totals():
    mos = "onoise.m.xdut.xm1_1.msky130_fd_pr__pfet_01v8"
    names = {mos, mos + ".id", mos + ".1overf", mos.replace("xm1_1", "xm1_10"),
             "onoise_r.xdut.rin", "onoise_r.xdut.rin_thermal"}
    generators = {name for name in names if noise_report.is_generator(name, names)}
    assert generators == {mos + ".id", mos + ".1overf", "onoise_r.xdut.rin_thermal"}


# sizing prediction

def test_prediction_is_referred_through_gm(tmp_path):
    # 0.4 pA/rtHz over 40 uS is 10 nV/rtHz
    gm = 40e-6
    parts = {"M1": (0.4e-12) ** 2, "M3": (1.2e-12) ** 2}
    predicted = noise_report.predictions(sizing_file(tmp_path, parts, gm))
    assert math.sqrt(predicted["parts"]["M1"]) == pytest.approx(10e-9, rel=1e-9)
    assert math.sqrt(predicted["parts"]["M3"]) == pytest.approx(30e-9, rel=1e-9)
    assert predicted["total_nv"] == pytest.approx(math.sqrt(2 * (100 + 900)), rel=1e-9)


@pytest.mark.parametrize("scale, passes", [(1.0011, False), (1.0009, True)])
def test_prediction_must_give_its_own_total(tmp_path, scale, passes):
    parts, gm = {"M1": 1.6e-25}, 40e-6
    path = sizing_file(tmp_path, parts, gm, math.sqrt(2 * 1.6e-25 / gm ** 2) * 1e9 * scale)
    if passes:
        noise_report.predictions(path)
    else:
        with pytest.raises(ReportError, match="noise_nv"):
            noise_report.predictions(path)


@pytest.mark.parametrize("text", [None, "{}", '{"budgets": {"tt_27": {"noise_parts": {}}}}', "not json"])
def test_prediction_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "fc_ota.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ReportError):
        noise_report.predictions(path)


def test_built_prediction_holds():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make size writes it before pytest runs")
    predicted = noise_report.predictions(BUILT)
    assert {"M1", "M3", "M3C", "M9"} <= set(predicted["parts"])


# command

def test_main_writes_the_report(pair, tmp_path):
    folder = copy(pair, tmp_path)
    sizing = sizing_file(tmp_path, {"RFIRST": (0.4e-12) ** 2}, 40e-6)
    out = tmp_path / "doc/fc_ota_noise.rst"
    assert noise_report.main(["--out", str(out), "--from", str(folder), "--sizing", str(sizing)]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith(".. Generated by cuplay.blocks.fc_ota.noise_report")
    assert "(the check passed)" in text
    assert text.index("RSECOND") < text.index("RFIRST")
    assert "80 %" in text and "20 %" in text
    # the prediction sits beside the device of the same name
    assert "     - RFIRST\n     - 1\n     - 4.07\n     - 20 %\n     - 10\n" in text


def test_main_fails_on_a_doctored_run(pair, tmp_path, capsys):
    folder = copy(pair, tmp_path)
    doctor(folder / noise_report.CONTRIBUTIONS, "onoise_r.xdut.rsecond", 1, 1.1)
    sizing = sizing_file(tmp_path, {"M1": 1.6e-25}, 40e-6)
    out = tmp_path / "report.rst"
    assert noise_report.main(["--out", str(out), "--from", str(folder), "--sizing", str(sizing)]) != 0
    assert "add up to" in capsys.readouterr().err
    assert not out.exists()


def fake_signoff(tmp_path, monkeypatch, script):
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff/fc_ota.toml").write_text("")
    tools = tmp_path / "bin"
    tools.mkdir()
    command = tools / "signoff"
    command.write_text("#!/bin/sh\n" + script)
    command.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    return root


def test_signoff_run_folder_is_found(tmp_path, monkeypatch):
    root = fake_signoff(tmp_path, monkeypatch, "mkdir -p build/signoff/fc_ota.sim.noise/spec/noise/tt_27\n"
                        "echo 'Not a sign-off. Schematic of fc_ota; runs in build/signoff/fc_ota.sim.noise/spec'\n")
    assert noise_report.run_signoff(root) == root / "build/signoff/fc_ota.sim.noise/spec/noise/tt_27"


@pytest.mark.parametrize("script, message", [
    ("echo 'ngspice failed' >&2\nexit 1\n", "exited with 1"),
    ("echo 'noise tt_27: vn_100k_nv=79'\n", "did not name its run folder"),
    ("echo 'runs in build/nowhere/spec'\n", "left no run folder"),
])
def test_signoff_failure_fails_the_report(tmp_path, monkeypatch, script, message):
    root = fake_signoff(tmp_path, monkeypatch, script)
    with pytest.raises(ReportError, match=message):
        noise_report.run_signoff(root)


def test_signoff_outside_the_project_fails(tmp_path):
    with pytest.raises(ReportError, match="project root"):
        noise_report.run_signoff(tmp_path)
