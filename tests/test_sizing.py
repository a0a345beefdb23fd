import json
import math
from pathlib import Path

import pytest

from cuplay.blocks.fc_ota import reference, report, sizing, spec
from cuplay.blocks.fc_ota.devices import Chain, Mos
from cuplay.sizing import ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/fc_ota.limits.toml"
DESIGN = ROOT / "specs/fc_ota.yaml"
BUILT = ROOT / "build/size/fc_ota.json"


@pytest.fixture(scope="module")
def limits():
    return spec.load_limits(LIMITS)


@pytest.fixture(scope="module")
def built():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make size writes it before pytest runs")
    return json.loads(BUILT.read_text())


def write(tmp_path, text):
    path = tmp_path / "fc_ota.yaml"
    path.write_text(text)
    return path


def refusal(path, limits):
    with pytest.raises(spec.SpecError) as caught:
        spec.load_design(path, limits)
    return str(caught.value)


# design YAML

def test_committed_yaml_loads(limits):
    design = spec.load_design(DESIGN, limits)
    assert design.supply_v == 1.8 and design.load_pf == 1.0 and design.vcm_v == 0.9


def test_missing_key_is_named(tmp_path, limits):
    text = DESIGN.read_text().replace("load_pf: 1.0\n", "")
    assert "load_pf" in refusal(write(tmp_path, text), limits)


def test_missing_margin_is_named(tmp_path, limits):
    text = DESIGN.read_text().replace("  slew_pct: 10\n", "")
    assert "margins.slew_pct" in refusal(write(tmp_path, text), limits)


def test_wrong_type_is_named(tmp_path, limits):
    text = DESIGN.read_text().replace("load_pf: 1.0", 'load_pf: "1p"')
    assert "load_pf" in refusal(write(tmp_path, text), limits)


@pytest.mark.parametrize("value", ["[150, 0]", "[]", "100"])
def test_bypass_needs_a_capacitor_in_each_section(tmp_path, limits, value):
    text = DESIGN.read_text().replace("bypass_ff: [150, 100]", f"bypass_ff: {value}")
    assert "bypass_ff" in refusal(write(tmp_path, text), limits)


def test_unknown_key_is_named(tmp_path, limits):
    text = DESIGN.read_text() + "load_nf: 1\n"
    assert "load_nf" in refusal(write(tmp_path, text), limits)


@pytest.mark.parametrize("line, field", [("ugb_mhz: 3\n", "ugb_mhz"), ("idd: 10\n", "idd"),
                                         ("  max: 10\n", "margins.max"), ("  gain_db: 60\n", "margins.gain_db")])
def test_limit_in_yaml_is_refused(tmp_path, limits, line, field):
    text = DESIGN.read_text()
    text = text.replace("margins:\n", "margins:\n" + line) if line.startswith(" ") else text + line
    message = refusal(write(tmp_path, text), limits)
    assert field in message and "limit of the specification" in message


def test_garbled_yaml_is_refused(tmp_path, limits):
    assert "cannot read" in refusal(write(tmp_path, "supply_v: [1.8\n"), limits)
    assert "expected a mapping" in refusal(write(tmp_path, "- 1.8\n"), limits)


def test_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load_limits(tmp_path / "nokit.limits.toml")


def test_limits_without_rows_are_refused(tmp_path):
    path = tmp_path / "fc_ota.limits.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(spec.SpecError, match="no \\[\\[spec\\]\\] rows"):
        spec.load_limits(path)


def test_limit_bounds_come_from_the_locked_file(limits):
    assert limits.bound("op.idd_ua", "max") == 10
    assert limits.bound("loop_dm.ugb_mhz", "min") == 3
    assert limits.bound("step_large.sr_vus", "min") == 2
    with pytest.raises(spec.SpecError):
        limits.bound("op.idd_ua", "min")


# relations by hand at tt and 27 C

def test_slew_and_ugb_by_hand(built):
    b = built["budgets"]["tt_27"]
    ops = b["ops"]

    # Co = 1 pF load + the bypass ladder in series (the committed 150 and 100 fF, 60 fF) + 50 fF
    # wiring + 0.74 fF resistor end + input gate + cascode drains
    assert DESIGN.read_text().count("bypass_ff: [150, 100]") == 1
    load = 1e-12 + 60e-15 + 50e-15 + 0.74e-15 + ops["M1"]["cgg"] + ops["M5"]["cdd"] + ops["M7"]["cdd"]
    assert b["load_pf"] == pytest.approx(load * 1e12, rel=1e-9)
    assert 1.25 < b["load_pf"] < 1.35

    # SR = Itail / (Co without the bootstrapped input gate + 0.18 pF), differential
    slew = b["tail_ua"] * 1e-6 / (load - ops["M1"]["cgg"] + 0.18e-12)
    assert b["slew_vus"] == pytest.approx(slew * 1e-6, rel=1e-9)

    # UGB = gm1 / (2 pi Co), gm1 = (gm/ID) Itail / 2
    gm1 = ops["M1"]["gm_id"] * b["tail_ua"] * 1e-6 / 2
    assert b["ugb_mhz"] == pytest.approx(gm1 / (2 * math.pi * load) * 1e-6, rel=1e-6)


def test_slew_by_hand_numbers():
    # 3.0 uA over 1.30 pF is 2.308 V/us; 30 uS over 2 pi 1.23 pF is 3.882 MHz
    assert 3.0e-6 / 1.30e-12 * 1e-6 == pytest.approx(2.308, abs=1e-3)
    assert 30e-6 / (2 * math.pi * 1.23e-12) * 1e-6 == pytest.approx(3.882, abs=1e-3)


def test_reference_ramp_equals_op(built):
    for corner, b in built["budgets"].items():
        assert b["tail_ua"] == pytest.approx(b["tail_op_ua"], rel=1e-3), corner
        assert b["startup_na"] < 1, corner


def test_supply_is_the_sum_of_branches(built):
    b = built["budgets"]["tt_27"]
    divider = 1.8 / (2 * built["sizes"]["divider_segments"] * sizing.SEGMENT_OHM) * 1e6
    total = b["tail_ua"] + 2 * b["top_ua"] + b["overhead_ua"] + divider + b["startup_na"] * 1e-3
    assert b["supply_ua"] == pytest.approx(total, rel=1e-9)


# worst-case picks, both orders

def budget(tail, slew, ugb):
    return {"tail_ua": tail, "floor_slew_ua": slew, "floor_ugb_ua": ugb}


@pytest.mark.parametrize("order", [0, 1])
def test_tail_units_follow_the_worst_corner(order):
    corners = [("cold", budget(3.0, 3.3, 2.0)), ("hot", budget(3.5, 2.9, 3.6))]
    budgets = dict(corners[::-1] if order else corners)
    # cold needs 1.1 times, hot 1.0286 times: 44 x 1.1 = 48.4, rounded up to 52
    assert sizing._tail_units(budgets, 44) == 52


def test_tail_units_at_and_past_the_floor():
    assert sizing._tail_units({"a": budget(3.0, 3.0, 2.0)}, 44) == 44
    assert sizing._tail_units({"a": budget(3.0, 3.0 * 1.001, 2.0)}, 44) == 48


class Ctx:
    def __init__(self, limits):
        self.limits = limits
        self.design = spec.load_design(DESIGN, limits)
        self.sense_segments = 300


def gain_budget(gm_eff, r_out, segments):
    sense = segments * sizing.SEGMENT_OHM
    return {"gain_db": 20 * math.log10(gm_eff / (1 / r_out + 1 / sense)), "r_out_mohm": r_out * 1e-6}


@pytest.mark.parametrize("order", [0, 1])
def test_sense_segments_follow_the_worst_corner(limits, order):
    ctx = Ctx(limits)
    need = 10 ** (63 / 20)
    # both corners have gm_eff 40 uS; Rout 100 and 60 MOhm need 55 and 86 MOhm of Rs
    corners = [("a", gain_budget(40e-6, 100e6, 300)), ("b", gain_budget(40e-6, 60e6, 300))]
    budgets = dict(corners[::-1] if order else corners)
    worst = 1 / (40e-6 / need - 1 / 60e6)
    assert 85e6 < worst < 87e6
    # rounded up to whole sections: one, two as in the committed YAML, and three
    assert len(ctx.design.bypass_ff) == 2
    ctx.design = ctx.design.model_copy(update={"bypass_ff": [100.0]})
    assert sizing._sense_segments(ctx, budgets) == math.ceil(worst / sizing.SEGMENT_OHM)
    ctx.design = ctx.design.model_copy(update={"bypass_ff": [150.0, 100.0]})
    assert sizing._sense_segments(ctx, budgets) == math.ceil(worst / sizing.SEGMENT_OHM / 2) * 2
    ctx.design = ctx.design.model_copy(update={"bypass_ff": [100.0, 100.0, 100.0]})
    assert sizing._sense_segments(ctx, budgets) == math.ceil(worst / sizing.SEGMENT_OHM / 3) * 3
    assert sizing._sense_segments(ctx, budgets) % 3 == 0


def test_sense_segments_cap_when_rout_alone_is_short(limits):
    ctx = Ctx(limits)
    budgets = {"a": gain_budget(30e-6, 40e6, 300)}
    assert sizing._sense_segments(ctx, budgets) == sizing.GAIN_SEGMENTS_MAX


@pytest.mark.parametrize("order", [0, 1])
def test_closure_reports_the_worst_corner(built, limits, order):
    design = spec.load_design(DESIGN, limits)
    low = dict(built["budgets"]["tt_27"], gain_db=61.0, supply_ua=9.9)
    high = dict(built["budgets"]["tt_27"], gain_db=70.0, supply_ua=9.0)
    corners = [("low", low), ("high", high)]
    result = {"budgets": dict(corners[::-1] if order else corners)}
    rows = {row["figure"]: row for row in report.closure(result, design, limits)[0]}
    assert rows["gain_db"]["corner"] == "low" and not rows["gain_db"]["meets"]
    assert rows["supply_ua"]["corner"] == "low" and not rows["supply_ua"]["meets"]


def test_closure_just_past_a_target(built, limits):
    design = spec.load_design(DESIGN, limits)
    at = dict(built["budgets"]["tt_27"], supply_ua=9.5)
    past = dict(built["budgets"]["tt_27"], supply_ua=9.501)
    assert report.closure({"budgets": {"a": at}}, design, limits)[0][0]["meets"]
    assert not report.closure({"budgets": {"a": past}}, design, limits)[0][0]["meets"]


# inputs that must fail

def test_missing_tables_fail_the_command(tmp_path, capsys):
    code = sizing.main(["--lut", str(tmp_path / "nolut"), "--out", str(tmp_path / "size"),
                        "--spec", str(DESIGN), "--limits", str(LIMITS)])
    assert code == 2
    assert "no such table" in capsys.readouterr().err


def test_pair_fingers_from_the_offset_row_by_hand(limits):
    # 85 % of (2 mV)^2 leaves 1.844 mV for the difference, 1.304 mV a device; 10.89 mV um over
    # 1.304 mV is sqrt(69.8 um2), 11.6 fingers of 6 by 1 um
    assert sizing.pair_fingers(limits, 10.89e-3) == 12
    offset = sizing.pair_offset(limits, 10.89e-3, 12)
    assert offset["budget_mv"] == pytest.approx(1.8439, abs=1e-4)
    assert offset["pair_sigma_mv"] == pytest.approx(math.sqrt(2) * 10.89 / math.sqrt(72), rel=1e-9)


def test_pair_fingers_just_past_a_whole_finger(limits):
    # the coefficient that asks for exactly 72 um2, and one just over it
    sigma = math.sqrt(0.85) * 2e-3 / math.sqrt(2)
    exact = sigma * math.sqrt(72)
    assert sizing.pair_fingers(limits, exact) == 12
    assert sizing.pair_fingers(limits, exact * 1.0001) == 13


def test_share_and_fixed_units_by_hand():
    # CMFB tail of 2 NMOS units (4 PMOS units), half mirrored 1:4 into the diode: 8 PMOS units;
    # the share is 8/5 of that, 12.8, and the fixed part (2 PMOS units each) takes the rest of 44
    assert sizing.share_nominal_units() == pytest.approx(12.8)
    assert round((44 - 12.8) / 2) == 16


def test_fixed_part_of_the_result(built):
    assert built["sizes"]["fixed_units"] == round((built["sizes"]["tail_units"] - sizing.share_nominal_units()) / 2)


def test_reference_output_without_a_figure_fails():
    text = "\n".join(f"{name} = 1.0" for name in reference.FIGURES if name != "tail_op_ua")
    with pytest.raises(ngspice.SimError, match="tail_op_ua"):
        reference.parse(text, "reference_tt_27")
    with pytest.raises(ngspice.SimError, match="found 2"):
        reference.parse(text + "\ntail_op_ua = 1\ntail_op_ua = 2", "reference_tt_27")
    full = text + "\ntail_op_ua = 1"
    with pytest.raises(ngspice.SimError, match=r"v\(vbn\)"):
        reference.parse(full + "\nv(biass) = 0.7", "reference_tt_27", ("BIASS", "VBN"))
    assert reference.parse(full + "\nv(biass) = 0.7\nv(vbn) = 0.75", "reference_tt_27", ("BIASS", "VBN"))["v(vbn)"] == 0.75


# netlist records

def test_units_are_repeated_instances():
    lines = Mos("M0", "pfet_01v8", "TAIL", "BIASP", "VDD", "VDD", 5.0, 4.0, 3).spice()
    assert len(lines) == 3 and all("m=" not in line.lower() for line in lines)
    assert lines[0] == "XM0_1 TAIL BIASP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=4"


def test_series_stack_chains_its_nodes():
    lines = Mos("MS", "nfet_01v8", "D", "G", "S", "VSS", 0.42, 8.0, series=2).spice()
    assert lines == ["XMS_1 D G MS_s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8",
                     "XMS_2 MS_s1 G S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8"]
    chain = Chain("RS1", "OUTP", "SENSE", "VSS", 3).spice()
    assert [line.split()[1:3] for line in chain] == [["OUTP", "RS1_1"], ["RS1_1", "RS1_2"], ["RS1_2", "SENSE"]]


def sense_sizes(sides, segments=6):
    return {"bypass_sides": sides, "sense_segments": segments}


def test_sense_network_in_sections():
    found = sizing.sense_network(sense_sizes([8.66, 7.07]))
    nets = [(device.name, device.plus if isinstance(device, Chain) else device.top,
             device.minus if isinstance(device, Chain) else device.bottom) for device in found]
    assert nets == [("RS1A", "OUTP", "SP1"), ("CS1A", "OUTP", "SP1"), ("RS1B", "SP1", "SENSE"), ("CS1B", "SP1", "SENSE"),
                    ("RS2A", "OUTN", "SN1"), ("CS2A", "OUTN", "SN1"), ("RS2B", "SN1", "SENSE"), ("CS2B", "SN1", "SENSE")]
    assert [device.segments for device in found if isinstance(device, Chain)] == [3, 3, 3, 3]
    assert [device.w for device in found if not isinstance(device, Chain)] == [8.66, 7.07, 8.66, 7.07]


def test_sense_network_of_one_section_keeps_its_names():
    names = [device.name for device in sizing.sense_network(sense_sizes([7.07]))]
    assert names == ["RS1", "CS1", "RS2", "CS2"]


def test_sense_segments_must_split_into_sections():
    with pytest.raises(sizing.SizingError, match="do not split into 2 sections"):
        sizing.sense_network(sense_sizes([8.66, 7.07], segments=7))


def test_ladder_gain_by_hand():
    # one section: C / (C + load)
    assert sizing.ladder_gain([100e-15], 1e-15, 40e-15) == pytest.approx(100 / 140, rel=1e-12)
    # two sections, 150 then 100 fF, 2 fF at the tap, 40 fF at the end: the end sees 100 in series
    # with 40 (28.571 fF) at the tap, so the tap carries 30.571 fF against 150 fF
    by_hand = 150 / (150 + 2 + 100 * 40 / 140) * 100 / (100 + 40)
    assert sizing.ladder_gain([150e-15, 100e-15], 2e-15, 40e-15) == pytest.approx(by_hand, rel=1e-12)
    # the other order, by hand: 100 fF at the driven end gives less
    other = 100 / (100 + 2 + 150 * 40 / 190) * 150 / (150 + 40)
    assert sizing.ladder_gain([100e-15, 150e-15], 2e-15, 40e-15) == pytest.approx(other, rel=1e-12)
    assert other < by_hand


def test_every_device_is_a_kit_device(built):
    kinds = {"mos": ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")}
    for device in built["devices"]:
        if device["kind"] == "mos":
            assert device["model"] in kinds["mos"]
            assert 0.15 <= device["l"] <= 20 and device["w"] >= 0.42


def test_dead_reference_fails(tmp_path, monkeypatch):
    figures = {name: 1.0 for name in reference.FIGURES} | {"branch_ua": 0.0}
    monkeypatch.setattr(ngspice, "run", lambda *args: "\n".join(f"{k} = {v}" for k, v in figures.items()))
    corner = {"name": "tt_27", "process": "tt", "temp": 27}
    with pytest.raises(ngspice.SimError, match="reference is off"):
        reference.run_corner(corner, tmp_path, 44, (6, 0.5, 13), 1.8, 0.9, 0.4, "nokit.lib")
