import math
import re

import pytest

import benchrun
from benchrun import ROOT

STANDIN = ROOT / "tests/cases/fc_ota_standin.spice"
BENCHES = ("op", "loop_dm", "loop_cm", "step_large", "powerup", "step_small", "icmr", "swing", "cmrr", "psrr")
FIGURES = {
    "op": ["idd_ua", "startup_na", "vos_mv", "vocm_error_mv"],
    "loop_dm": ["gain_db", "ugb_mhz", "pm_deg"],
    "loop_cm": ["gain_db", "ugb_khz", "pm_deg"],
    "step_large": ["sr_vus", "rising", "falling"],
    "powerup": ["idd_ratio", "idd_op_ua", "out_cm_v"],
    "step_small": ["pm_deg", "overshoot_small_pct", "overshoot_pct", "settle_us"],
    "icmr": ["low_v", "high_v"],
    "swing": ["vpp_diff", "vod_low_v", "vod_high_v"],
    "cmrr": ["cmrr_db"],
    "psrr": ["psrr_db"],
}
PM_GAP = "benches/post/pm_gap.py"
RAMP_S, READ_S, VDD = 10e-6, 60e-6, 1.8


def run(bench, folder, standin=STANDIN, **params):
    cells = [] if standin is None else [standin]
    return benchrun.run(ROOT / f"benches/fc_ota_{bench}.sp", folder, cells, FIGURES[bench],
                        params=list(params.items()))


def refusal(bench, folder, **options):
    try:
        figures = run(bench, folder, **options)
    except benchrun.BenchError as error:
        return str(error)
    pytest.fail(f"{bench} printed {figures} where it should print no figure")


def pole(r, c):
    return 1 / (2 * math.pi * r * c)


def two_pole(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0 / ((1 + jf/p1)(1 + jf/p2)), by hand:
    |T| = 1 is a quadratic in f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return f, 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))


# loop gain

# differential: gm1 r1 = 1000, poles at 3.18 kHz and 5.0 MHz; the second pole moved to 1.5 MHz,
# under the unity-gain frequency; common mode: gmc rk = 100, poles at 15.9 kHz and 3.0 MHz
@pytest.mark.parametrize("bench, params, a0, poles, frequency, scale", [
    ("loop_dm", {}, 1000, (pole(50e6, 1e-12), pole(1e3, 31.83e-12)), "ugb_mhz", 1e6),
    ("loop_dm", {"c2": "106.1p"}, 1000, (pole(50e6, 1e-12), pole(1e3, 106.1e-12)), "ugb_mhz", 1e6),
    ("loop_cm", {}, 100, (pole(10e6, 1e-12), pole(1e3, 53.05e-12)), "ugb_khz", 1e3),
])
def test_loop_reads_the_two_pole_standin(tmp_path, bench, params, a0, poles, frequency, scale):
    ugb, pm = two_pole(a0, *poles)
    figures = run(bench, tmp_path, **params)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(a0), abs=0.5)
    assert figures[frequency] == pytest.approx(ugb / scale, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(pm, abs=1.0)


def test_lower_margin_case_is_under_45_degrees():
    assert two_pole(1000, pole(50e6, 1e-12), pole(1e3, 106.1e-12))[1] < 45


@pytest.mark.parametrize("bench, params", [("loop_dm", {"gm1": "0.5n"}), ("loop_cm", {"gmc": "0.05u"})])
def test_loop_under_unity_gives_no_figure(tmp_path, bench, params):
    assert "under unity at the lowest frequency" in refusal(bench, tmp_path, **params)


@pytest.mark.parametrize("bench, params", [("loop_dm", {"c1": "1e-20", "c2": "1e-20"}),
                                           ("loop_cm", {"ck": "1e-20", "c3": "1e-20"})])
def test_loop_that_never_reaches_unity_gives_no_figure(tmp_path, bench, params):
    assert "does not fall to unity" in refusal(bench, tmp_path, **params)


# slew rate

@pytest.mark.parametrize("rise, fall", [(2.5, 3.5), (3.5, 2.5)])
def test_step_large_reads_the_slower_edge(tmp_path, rise, fall):
    # the clipped current into c1 = 1 pF sets each slope: 2.5 uA gives 2.5 V/us
    figures = run("step_large", tmp_path, rise_ua=rise, fall_ua=fall)
    assert figures["rising"] == pytest.approx(rise, rel=0.02)
    assert figures["falling"] == pytest.approx(fall, rel=0.02)
    assert figures["sr_vus"] == pytest.approx(2.5, rel=0.02)


def test_step_large_output_stuck_gives_no_figure(tmp_path):
    assert "does not reach 70 %" in refusal("step_large", tmp_path, rise_ua=0, fall_ua=0)


# operating point

def common_mode_error_mv(offset_mv, slope_mv, level, loop=100, gain=1000):
    """Output common-mode error of the stand-in at a differential level, by hand."""
    return loop / (1 + loop) * (offset_mv + slope_mv * level * gain / (1 + gain))


@pytest.mark.parametrize("slope", [3.0, -3.0])
def test_op_reads_the_worst_level(tmp_path, slope):
    figures = run("op", tmp_path, offset_mv=5, slope_mv=slope, supply_ua=8, startup_na=40)
    worst = max(abs(common_mode_error_mv(5, slope, level)) for level in (-1, 0, 1))
    assert figures["vocm_error_mv"] == pytest.approx(worst, rel=0.005)
    assert figures["idd_ua"] == pytest.approx(8.04, rel=1e-4)
    assert figures["startup_na"] == pytest.approx(40, rel=1e-4)


@pytest.mark.parametrize("offset", [1.5, -2.5])
def test_op_reads_the_input_offset(tmp_path, offset):
    # unity gain with a loop gain of 1000: the output holds vos A / (1 + A)
    figures = run("op", tmp_path, vos_mv=offset)
    assert figures["vos_mv"] == pytest.approx(offset * 1000 / 1001, rel=1e-3)


def test_op_error_just_past_the_limit(tmp_path):
    offset = 20.0 * 101 / 100 + 0.05
    figures = run("op", tmp_path, offset_mv=offset)
    assert 20.0 < figures["vocm_error_mv"] < 20.1


def test_op_dead_bias_gives_no_figure(tmp_path):
    assert "bias is off" in refusal("op", tmp_path, supply_ua=0)


def test_op_open_loop_prints_no_common_mode_figure(tmp_path):
    # the currents are still printed, so a supply row fails by value
    figures = benchrun.run(ROOT / "benches/fc_ota_op.sp", tmp_path, [STANDIN], ["idd_ua", "startup_na", "vos_mv"],
                           params=[("gm1", 0)])
    assert figures["idd_ua"] == pytest.approx(8.001, rel=1e-4)
    log = (tmp_path / "run.log").read_text()
    assert "do not follow the differential level" in log
    assert "vocm_error_mv =" not in log


# power-up

def charge_current(capacitance, resistance):
    """Current into an RC load 50 us after a 10 us ramp to VDD, by hand."""
    tau = resistance * capacitance
    slope = VDD / RAMP_S
    return capacitance * slope * (1 - math.exp(-RAMP_S / tau)) * math.exp(-(READ_S - RAMP_S) / tau)


def test_powerup_ratio_of_a_settling_load(tmp_path):
    figures = run("powerup", tmp_path, charge_f="1n", charge_ohm="100k")
    dc = 8e-6 + 1e-9
    assert figures["idd_op_ua"] == pytest.approx(dc * 1e6, rel=1e-3)
    assert figures["idd_ratio"] == pytest.approx((dc + charge_current(1e-9, 100e3)) / dc, rel=0.01)
    assert figures["out_cm_v"] == pytest.approx(0.9, abs=0.01)


def test_powerup_settled_load_reads_one(tmp_path):
    assert run("powerup", tmp_path)["idd_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_powerup_dead_bias_gives_no_figure(tmp_path):
    assert "bias is off" in refusal("powerup", tmp_path, supply_ua=0, startup_na=0)


# inputs

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_cell_gives_no_figure(tmp_path, bench):
    assert "fc_ota" in refusal(bench, tmp_path, standin=None).lower()


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_cell_gives_no_figure(tmp_path, bench):
    lines = STANDIN.read_text().splitlines()
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(line for line in lines if not line.startswith("Bstage1")) + "\nBstage1 x\n")
    refusal(bench, tmp_path, standin=garbled)


# small step and the margin gap

def second_order_c2(zeta, a0=1000, r1=50e6, c1=1e-12, r2=1e3):
    """C2 that gives the stand-in's unity-gain closed loop a damping of zeta, by hand:
    wn^2 = (1 + a0) w1 w2 and 2 zeta wn = w1 + w2."""
    w1 = 1 / (r1 * c1)
    b = w1 * (2 - 4 * zeta ** 2 * (1 + a0))
    w2 = (-b + math.sqrt(b * b - 4 * w1 * w1)) / 2
    return 1 / (r2 * w2)


def settling_us(zeta, c2, a0=1000, r1=50e6, c1=1e-12, r2=1e3):
    """Last time the second-order step response leaves the 1 % band, by hand."""
    wn = math.sqrt((1 + a0) / (r1 * c1 * r2 * c2))
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    last = 0.0
    for step in range(1, 200001):
        t = step * 5e-12
        error = math.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2) * math.sin(wd * t + phi)
        if abs(error) > 0.01:
            last = t
    return last * 1e6


def test_step_small_reads_a_damping_of_one_half(tmp_path):
    # zeta 0.5: 16.3 % overshoot, implied margin 51.8 degrees by hand
    c2 = second_order_c2(0.5)
    zeta = 0.5
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot == pytest.approx(16.30, abs=0.01)
    figures = run("step_small", tmp_path, c2=f"{c2 * 1e12:.4f}p")
    assert figures["overshoot_small_pct"] == pytest.approx(overshoot, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(overshoot, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(two_pole(1000, pole(50e6, 1e-12), pole(1e3, c2))[1], abs=1.0)
    assert figures["settle_us"] == pytest.approx(settling_us(0.5, c2), rel=0.03)
    post = benchrun.post(PM_GAP, tmp_path, ["pm_gap_deg", "pm_implied_deg", "pm_implied_large_deg"])
    assert post["pm_implied_deg"] == pytest.approx(51.8, abs=1.0)
    assert post["pm_gap_deg"] < 1.0


def test_step_small_settles_later_with_less_damping(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    quick = run("step_small", tmp_path / "a", c2=f"{second_order_c2(0.7) * 1e12:.4f}p")
    slow = run("step_small", tmp_path / "b", c2=f"{second_order_c2(0.3) * 1e12:.4f}p")
    assert quick["settle_us"] < slow["settle_us"]


def test_step_small_open_loop_gives_no_figure(tmp_path):
    assert "does not cross unity" in refusal("step_small", tmp_path, gm1="0.5n")


def write_log(folder, pm=None, small=None, large=None, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value}" for name, value in
             (("pm_deg", pm), ("overshoot_small_pct", small), ("overshoot_pct", large)) if value is not None]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)
    return folder


def gap(folder):
    return benchrun.post(PM_GAP, folder, ["pm_gap_deg"])["pm_gap_deg"]


@pytest.mark.parametrize("pm, overshoot, expected", [
    (65.0, 0.5, 5.0),      # flat response, margin under 70: a gap
    (69.9, 0.99, 0.1),
    (70.1, 0.99, 0.0),
    (75.0, 0.5, 0.0),
])
def test_gap_under_one_percent_overshoot(tmp_path, pm, overshoot, expected):
    assert gap(write_log(tmp_path, pm, overshoot, overshoot)) == pytest.approx(expected, abs=1e-3)


def test_gap_just_past_one_percent_uses_the_model(tmp_path):
    # 1.01 % overshoot: zeta 0.8255, implied margin 70.88 degrees by hand
    log = math.log(0.0101)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    implied = math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
    assert implied == pytest.approx(70.88, abs=0.01)
    assert gap(write_log(tmp_path, 80.0, 1.01, 1.01)) == pytest.approx(80.0 - implied, abs=1e-3)


@pytest.mark.parametrize("pm", [41.8, 61.8])
def test_gap_is_taken_either_side(tmp_path, pm):
    # 16.3 % overshoot implies 51.8 degrees
    assert gap(write_log(tmp_path, pm, 16.3033, 16.3033)) == pytest.approx(10.0, abs=0.05)


def test_gap_reads_the_small_step_not_the_large(tmp_path):
    assert gap(write_log(tmp_path, 51.8, 16.3033, 0.5)) == pytest.approx(0.0, abs=0.05)
    assert gap(write_log(tmp_path / "b", 51.8, 0.5, 16.3033)) == pytest.approx(18.2, abs=0.05)


@pytest.mark.parametrize("log", [
    None,                                                           # no run.log
    "pm_deg = 60\novershoot_pct = 2\n",                            # a figure missing
    "pm_deg = 60\npm_deg = 61\novershoot_small_pct = 2\novershoot_pct = 2\n",
    "pm_deg = sixty\novershoot_small_pct = 2\novershoot_pct = 2\n",
    "pm_deg = 60\novershoot_small_pct = -2\novershoot_pct = 2\n",
])
def test_gap_refuses_a_missing_or_garbled_log(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(benchrun.BenchError):
        gap(tmp_path)


# input common-mode range and output swing

def window_edge(edge, width, inward):
    """Where a logistic gain edge is 3 dB down, by hand: 1 / (1 + e^u) = 1 / sqrt(2) at
    u = ln(sqrt(2) - 1), so 0.8814 widths inside the edge."""
    return edge + inward * width * -math.log(math.sqrt(2) - 1)


@pytest.mark.parametrize("ends", [(0.5, 1.3), (1.3, 0.5)])
def test_icmr_reads_known_ends_in_either_order(tmp_path, ends):
    figures = run("icmr", tmp_path, icm_a=ends[0], icm_b=ends[1], icm_w="50m")
    assert figures["low_v"] == pytest.approx(window_edge(0.5, 0.05, 1), abs=0.005)
    assert figures["high_v"] == pytest.approx(window_edge(1.3, 0.05, -1), abs=0.005)


def test_icmr_end_beyond_the_grid_is_a_bound(tmp_path):
    # the pair reaches about (-0.8 + 0.9) / 2 at the lowest source
    figures = run("icmr", tmp_path, icm_a=-5, icm_b=1.3, icm_w="50m")
    assert figures["low_v"] == pytest.approx(0.05, abs=0.01)
    assert "low_v is an upper bound" in (tmp_path / "run.log").read_text()


def test_icmr_dead_amplifier_gives_no_figure(tmp_path):
    assert "amplifier is off" in refusal("icmr", tmp_path, gm1="1n")


@pytest.mark.parametrize("clip", [0.5, 1.0])
def test_swing_reads_a_known_clip(tmp_path, clip):
    # y = clip tanh(x / clip): gain sech^2 = 1 - (y / clip)^2 is 3 dB down at y = 0.5412 clip
    figures = run("swing", tmp_path, clip=clip)
    edge = clip * math.sqrt(1 - 1 / math.sqrt(2))
    assert figures["vod_high_v"] == pytest.approx(edge, abs=0.005)
    assert figures["vod_low_v"] == pytest.approx(-edge, abs=0.005)
    assert figures["vpp_diff"] == pytest.approx(2 * edge, abs=0.01)


def test_swing_beyond_the_grid_is_a_bound(tmp_path):
    # no clip: the gain holds over the whole grid, -1.6 V to 1.6 V
    figures = run("swing", tmp_path)
    assert figures["vpp_diff"] == pytest.approx(3.2, abs=0.01)
    assert "vpp_diff is a lower bound" in (tmp_path / "run.log").read_text()


def test_swing_dead_amplifier_gives_no_figure(tmp_path):
    assert "amplifier is off" in refusal("swing", tmp_path, gm1="1n")


# starting values

START = ROOT / "benches/fc_ota_start.inc"


def netlist_nets():
    """The nets of fc_ota in the committed schematic, lower case."""
    nets = set()
    for line in (ROOT / "views/spice/fc_ota.spice").read_text().lower().splitlines():
        words = line.split()
        if words and words[0][0] in "xrcm" and not words[0].startswith(".") and len(words) > 3:
            nets.update(word for word in words[1:] if "=" not in word)
    return nets


def test_start_values_name_nets_of_the_schematic():
    # a reset refuses a nodeset on a net that the netlist lacks, so each must exist
    lines = [line for line in START.read_text().splitlines() if line.startswith(".nodeset")]
    named = [re.fullmatch(r"\.nodeset v\(xdut\.(\w+)\)=\{start_\1\}", line) for line in lines]
    assert len(lines) >= 10 and all(named)
    missing = {match.group(1) for match in named} - netlist_nets()
    assert not missing


@pytest.mark.parametrize("bench", BENCHES + ("noise",))
def test_every_bench_takes_the_start_values(bench):
    text = (ROOT / f"benches/fc_ota_{bench}.sp").read_text()
    assert ".include fc_ota_start.inc" in text
    assert "alterparam start_temp = $temp" in text


def test_bench_without_its_include_fails(tmp_path):
    deck = tmp_path / "fc_ota_op.sp"
    deck.write_text((ROOT / "benches/fc_ota_op.sp").read_text())
    with pytest.raises(benchrun.BenchError, match="fc_ota_start.inc, which is not beside it"):
        benchrun.run(deck, tmp_path, [STANDIN], FIGURES["op"])
