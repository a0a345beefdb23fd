import math

import pytest

from benchrun import ROOT
from cuplay.blocks.fc_ota import cm_step

STANDIN = ROOT / "tests/cases/fc_ota_cm_standin.spice"
CORNER = {"name": "tt_27", "process": "tt", "temp": 27}
STEP_US = 1.0
LAST_US = 400.0


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture(scope="module")
def second_order():
    return cm_step._second_order()


def run(folder, **params):
    return cm_step.run_corner(CORNER, folder, None, [STANDIN], list(params.items()))


def refusal(folder, **params):
    with pytest.raises(cm_step.StepError) as error:
        run(folder, **params)
    return str(error.value)


def two_pole(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/p1)(1 + jf/p2)), by hand."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))


def last_exit_us(error, band, end_s=300e-6, steps=300000):
    last = 0.0
    for step in range(1, steps + 1):
        t = step * end_s / steps
        if abs(error(t)) > band:
            last = t
    return last * 1e6


# a second-order loop: a0 = 100, poles at 1e3 and 9.899e4 rad/s, so zeta = 0.5 by hand
A0, W1, W2 = 100, 1e3, 9.899e4
SECOND_ORDER = {"gmc": "10u", "rk": "10meg", "ck": "100p", "r3": "1k", "c3": f"{1 / (1e3 * W2) * 1e12:.2f}p"}


def test_second_order_loop(tmp_path, second_order):
    wn = math.sqrt((1 + A0) * W1 * W2)
    zeta = (W1 + W2) / (2 * wn)
    assert zeta == pytest.approx(0.5, abs=0.002)
    overshoot = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    wd, phi = wn * math.sqrt(1 - zeta ** 2), math.acos(zeta)

    def error(t):
        return math.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2) * math.sin(wd * t + phi)

    figures = run(tmp_path, **SECOND_ORDER)
    assert figures["change_mv"] == pytest.approx(10 * A0 / (1 + A0), rel=1e-3)
    assert figures["peak_ratio"] == pytest.approx(1 + overshoot, abs=0.003)
    assert figures["settle_1_us"] == pytest.approx(last_exit_us(error, 0.01), rel=0.03)
    assert figures["settle_01_us"] == pytest.approx(last_exit_us(error, 0.001), rel=0.03)
    probe = two_pole(A0, W1 / (2 * math.pi), W2 / (2 * math.pi))[1]
    assert figures["probe_pm_deg"] == pytest.approx(probe, abs=0.5)
    margin, _ = cm_step.implied(figures["peak_ratio"], second_order)
    assert margin == pytest.approx(second_order.implied_margin(100 * overshoot), abs=0.3)
    assert margin == pytest.approx(probe, abs=1.5)
    # the wave is the change over its final value, from 0 before the step to 1 at the end
    wave = figures["wave"]
    assert wave[0][1] == pytest.approx(0, abs=1e-6) and wave[-1][1] == pytest.approx(1, abs=1e-6)
    assert wave[-1][0] == pytest.approx(LAST_US, rel=1e-6)


# a planted doublet under a fast loop: dr dcz = 30 us, dcp / dcz = 0.5, so the outputs follow
# VCM / H: a jump to 1.5 times the change that decays with 30 us
FAST = {"gmc": "10u", "rk": "10meg", "ck": "1p", "r3": "1k", "c3": "5p"}
DOUBLET = {**FAST, "dr": "30meg", "dcz": "1p", "dcp": "0.5p"}


def test_planted_doublet(tmp_path, second_order):
    tau, tail = 30.0, 0.5
    figures = run(tmp_path, **DOUBLET)
    assert figures["peak_ratio"] == pytest.approx(1 + tail, abs=0.02)
    assert figures["settle_1_us"] == pytest.approx(tau * math.log(tail / 0.01), rel=0.03)
    assert figures["settle_01_us"] == pytest.approx(tau * math.log(tail / 0.001), rel=0.03)
    pole, zero = cm_step.doublet(figures["phase_min_deg"], figures["f_min_hz"])
    assert pole == pytest.approx(1 / (2 * math.pi * 30e6 * 1.5e-12), rel=0.04)
    assert zero == pytest.approx(1 / (2 * math.pi * 30e6 * 1e-12), rel=0.04)
    assert figures["sense_min"] == pytest.approx(math.sqrt(1 / 1.5), rel=0.01)
    # the probe sees a well-damped loop, the step a 50 % overshoot
    margin, _ = cm_step.implied(figures["peak_ratio"], second_order)
    assert figures["probe_pm_deg"] > 80 and margin < 30


def test_no_doublet_settles_at_once(tmp_path):
    figures = run(tmp_path, **FAST)
    assert figures["peak_ratio"] == pytest.approx(1, abs=0.005)
    assert figures["settle_01_us"] < 2


def test_never_settles(tmp_path):
    assert "not inside 0.1 %" in refusal(tmp_path, **{**DOUBLET, "dr": "300meg"})


# the last-third rule: 0.1 % settling of tau ln(500) against 2/3 of 399 us (tau 42.8 us)
def test_settling_just_inside_the_run(tmp_path):
    assert run(tmp_path, **{**DOUBLET, "dr": "40meg"})["settle_01_us"] < 266


def test_settling_just_past_the_run(tmp_path):
    assert "not inside 0.1 %" in refusal(tmp_path, **{**DOUBLET, "dr": "46meg"})


def test_loop_that_does_not_follow(tmp_path):
    assert "under a tenth" in refusal(tmp_path, **{**FAST, "gmc": "5n"})


# reading

LOG = "\n".join(["phase_min_deg = -20", "f_min_hz = 1000", "sense_min = 0.5", "change_mv = 9.9",
                 "peak_ratio = 1.5", "settle_1_us = 40", "settle_01_us = 60"]) + "\n"


def write_corner(folder, step=LOG, probe="pm_deg = 60\n", wave="0 0\n1e-6 0\n4e-4 1\n"):
    for run_name, text in (("step", step), ("probe", probe)):
        (folder / run_name).mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / run_name / "run.log").write_text(text)
    if wave is not None:
        (folder / "step" / cm_step.WAVE).write_text(wave)
    return folder


def test_reads_a_corner(tmp_path):
    figures = cm_step.read_corner(write_corner(tmp_path), "x")
    assert figures["peak_ratio"] == 1.5 and figures["probe_pm_deg"] == 60
    assert figures["wave"][-1] == (pytest.approx(400.0), 1.0)


@pytest.mark.parametrize("change, message", [
    ({"step": None}, "cannot read"),
    ({"probe": None}, "cannot read"),
    ({"step": LOG.replace("peak_ratio = 1.5\n", "")}, "expected one peak_ratio line, found 0"),
    ({"step": LOG + "peak_ratio = 1.6\n"}, "expected one peak_ratio line, found 2"),
    ({"step": LOG.replace("settle_1_us = 40", "settle_1_us = forty")}, "is not a number"),
    ({"step": LOG.replace("sense_min = 0.5", "sense_min = nan")}, "is not finite"),
    ({"step": LOG + "Error: the common mode moved under a tenth of the step\n"}, "Error line"),
    ({"probe": "gain_db = 40\n"}, "expected one pm_deg line"),
    ({"wave": None}, "cannot read"),
    ({"wave": ""}, "no waveform"),
    ({"wave": "0 0\n1e-6 zero\n"}, "expected time and value"),
    ({"wave": "0 0\n1e-6 0 1\n"}, "expected time and value"),
    ({"wave": "0 0\n2e-6 0\n1e-6 1\n"}, "not a later finite point"),
])
def test_missing_or_garbled_runs_fail(tmp_path, change, message):
    with pytest.raises(cm_step.StepError, match=message):
        cm_step.read_corner(write_corner(tmp_path, **change), "x")


# figures by hand

def test_doublet_from_its_dip():
    # pole 1 kHz, zero 4 kHz: the dip is at 2 kHz, atan(1/2) - atan(2) = -36.87 degrees
    depth = math.degrees(math.atan(0.5) - math.atan(2))
    pole, zero = cm_step.doublet(depth, 2000)
    assert pole == pytest.approx(1000, rel=1e-9) and zero == pytest.approx(4000, rel=1e-9)


@pytest.mark.parametrize("phase, frequency", [(0.0, 1000), (5.0, 1000), (-20.0, 0)])
def test_no_dip_fails(phase, frequency):
    with pytest.raises(cm_step.StepError, match="no phase dip"):
        cm_step.doublet(phase, frequency)


@pytest.mark.parametrize("peak, expected", [
    (1.0099, "at least 70"),
    (1.0101, None),
    (1.999, None),
    (2.001, "none (overshoot past 100 %)"),
])
def test_implied_margin_edges(second_order, peak, expected):
    margin, note = cm_step.implied(peak, second_order)
    if expected is None:
        assert margin == pytest.approx(second_order.implied_margin(100 * (peak - 1)))
        assert note == f"{margin:.1f}"
    else:
        assert margin is None and note == expected


def test_worst_is_the_slowest_in_either_order():
    slow, quick = {"settle_01_us": 80.0}, {"settle_01_us": 40.0}
    assert cm_step.worst({"a": slow, "b": quick}) == "a"
    assert cm_step.worst({"b": quick, "a": slow}) == "a"
    with pytest.raises(cm_step.StepError):
        cm_step.worst({})


def test_plot_draws_each_curve():
    curves = [("tt_27", [(0.0, 0.0), (200.0, 2.0), (400.0, 1.0)]), ("ss_m40", [(0.0, 0.0), (400.0, 1.0)])]
    svg = cm_step.plot(curves, 400.0)
    assert svg.startswith("<!-- Generated by cuplay.blocks.fc_ota.cm_step")
    assert svg.count("<polyline") == 2 and "tt_27" in svg and "ss_m40" in svg
    # time 0 at the left axis, time 400 at the right end
    first = svg.split('<polyline points="')[1].split()[0]
    assert first.startswith("60.0,")
