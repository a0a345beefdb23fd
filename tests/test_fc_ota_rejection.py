import math
import tomllib

import pytest

import benchrun
from benchrun import ROOT

STANDIN = ROOT / "tests/cases/fc_ota_standin.spice"
LIMITS = ROOT / "signoff/fc_ota.limits.toml"

# the stand-in's gm1 r1, and the figure both benches print when nothing converts
LOOP_GAIN = 1000
CAP_DB = 160

# each bench and the stand-in term that its injection reaches
TERMS = {"cmrr": "cmdm", "psrr": "psdm"}


def run(bench, folder, standin=STANDIN, **params):
    cells = [] if standin is None else [standin]
    figure = f"{bench}_db"
    return benchrun.run(ROOT / f"benches/fc_ota_{bench}.sp", folder, cells, [figure],
                        params=list(params.items()))[figure]


def refusal(bench, folder, **options):
    try:
        figure = run(bench, folder, **options)
    except benchrun.BenchError as error:
        return str(error)
    pytest.fail(f"{bench} printed {figure} where it should print no figure")


def limit(bench):
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"] == f"{bench}.{bench}_db"]
    assert len(rows) == 1, f"expected one row of {bench}.{bench}_db in {LIMITS}"
    return rows[0]["min"]


def rejection_db(term, loop_gain=LOOP_GAIN):
    """The figure a planted input-referred term gives in unity-gain feedback, by hand.

    The stand-in's differential output is vod = A (vid + term v) for an injection v, and the
    feedback sets vid = -vod, so vod = A term v / (1 + A) and the figure is
    -20 log10 |term A / (1 + A)|. For cmdm = 1e-3 and A = 1000 that is 60.0087 dB.

    The transistor circuit has vod = Add vid + Acd v with the common-mode injection v on both
    inputs. The same feedback gives vod / v = Acd / (1 + Add), which is Acd / Add to within
    1 / Add, so the figure is the rejection Add / Acd. The supply injection works the same way
    with the supply's gain to the differential output in place of Acd.
    """
    return -20 * math.log10(abs(term) * loop_gain / (1 + loop_gain))


def planted_term(rejection, loop_gain=LOOP_GAIN):
    """The term whose figure is `rejection` dB, the inverse of rejection_db."""
    return 10 ** (-rejection / 20) * (1 + loop_gain) / loop_gain


def test_hand_figure_counts_the_loop_gain():
    assert rejection_db(1e-3) == pytest.approx(60.0087, abs=1e-4)
    assert rejection_db(planted_term(70.1)) == pytest.approx(70.1, abs=1e-9)


# planted terms

@pytest.mark.parametrize("bench, magnitude", [("cmrr", 1e-3), ("cmrr", 2.5e-4), ("psrr", 1e-3), ("psrr", 4e-2)])
def test_planted_term_gives_the_hand_figure_for_either_sign(tmp_path, bench, magnitude):
    positive = run(bench, tmp_path, **{TERMS[bench]: magnitude})
    negative = run(bench, tmp_path, **{TERMS[bench]: -magnitude})
    assert positive == pytest.approx(rejection_db(magnitude), abs=1e-3)
    assert negative == pytest.approx(positive, abs=1e-6)


def test_each_bench_reads_its_own_term(tmp_path):
    assert run("cmrr", tmp_path, cmdm=1e-3, psdm=1e-2) == pytest.approx(rejection_db(1e-3), abs=1e-3)
    assert run("psrr", tmp_path, cmdm=1e-3, psdm=1e-2) == pytest.approx(rejection_db(1e-2), abs=1e-3)


@pytest.mark.parametrize("bench", TERMS)
@pytest.mark.parametrize("step", [-0.1, 0.1])
def test_figure_just_past_the_limit(tmp_path, bench, step):
    bound = limit(bench)
    figure = run(bench, tmp_path, **{TERMS[bench]: planted_term(bound + step)})
    assert figure == pytest.approx(bound + step, abs=1e-3)
    assert (figure > bound) == (step > 0)


@pytest.mark.parametrize("bench", TERMS)
def test_no_mismatch_gives_the_capped_figure(tmp_path, bench):
    assert run(bench, tmp_path, cmdm=0, psdm=0) == CAP_DB


# refusals

@pytest.mark.parametrize("bench", TERMS)
def test_dead_bias_gives_no_figure(tmp_path, bench):
    assert "bias is off" in refusal(bench, tmp_path, supply_ua=0)


# a 0.5 V input offset or a 0.2 V common-mode error moves the outputs off their operating point
@pytest.mark.parametrize("bench", TERMS)
@pytest.mark.parametrize("params", [{"vos_mv": 500}, {"offset_mv": 200}])
def test_outputs_off_the_operating_point_give_no_figure(tmp_path, bench, params):
    assert "do not hold the operating point" in refusal(bench, tmp_path, **params)

