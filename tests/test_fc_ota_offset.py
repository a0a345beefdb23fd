import math
import shutil

import pytest

from benchrun import ROOT
from cuplay.blocks.fc_ota import offset_report
from cuplay.blocks.fc_ota.devices import Mos
from cuplay.blocks.fc_ota.offset_report import ReportError
from cuplay.sizing import mismatch

STANDIN = ROOT / "tests/cases/fc_ota_offset_standin.spice"
COEFFICIENTS = mismatch.coefficients(ROOT / "tests/cases/models_global_excerpt.spice")
NETLIST = """.subckt fc_ota A B
XM1_1 D1 G1 S VSS sky130_fd_pr__pfet_01v8_lvt W=6 L=1
XM1_2 D1 G1 S VSS sky130_fd_pr__pfet_01v8_lvt W=6 L=1
XMB1_1 VBN VBN MB1_s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16
XMB1_2 MB1_s1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16
.ends fc_ota
"""
PAIR = Mos("M1", "pfet_01v8_lvt", "D1", "G1", "S", "VSS", 6.0, 1.0, 2)
STACK = Mos("MB1", "nfet_01v8", "VBN", "VBN", "VSS", "VSS", 0.42, 16.0, 1, 2)


def test_every_instance_gets_its_own_gate_source():
    text = offset_report.shifted(NETLIST, STACK)
    assert "XMB1_1 VBN VBN_shift_XMB1_1 MB1_s1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=16" in text
    assert "V_shift_XMB1_2 VBN_shift_XMB1_2 VBN 0.001" in text
    assert "XM1_1 D1 G1 S VSS" in text and text.count("V_shift") == 2
    assert text.splitlines()[-1] == ".ends fc_ota"


def test_instance_missing_from_the_netlist_fails():
    with pytest.raises(ReportError, match="M1: 1 of its 2 instances"):
        offset_report.shifted(NETLIST.replace("XM1_2", "XM7_2"), PAIR)
    with pytest.raises(ReportError, match="no .ends"):
        offset_report.shifted(NETLIST.replace(".ends fc_ota\n", ""), PAIR)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("vcm_uv = 2\n", ""), "one vcm_uv line, found 0"),
    (lambda text: text + "vos_uv = 3\n", "one vos_uv line, found 2"),
    (lambda text: text.replace("vos_uv = 1", "vos_uv = one"), "vos_uv is 'one'"),
])
def test_missing_or_garbled_output_fails(change, message):
    with pytest.raises(ReportError, match=message):
        offset_report.parse(change("vos_uv = 1\nvcm_uv = 2\n"), "M1")


def runs(offset_pair, offset_stack):
    return {"nominal": {"vos_uv": 0.0, "vcm_uv": 1e-3},
            "M1": {"vos_uv": offset_pair * 1e-3, "vcm_uv": 1e-3},
            "MB1": {"vos_uv": offset_stack * 1e-3, "vcm_uv": 1e-3 - 2e-3}}


@pytest.mark.parametrize("order", [0, 1])
def test_contributions_by_hand_in_either_order(order):
    devices = [PAIR, STACK][::-1] if order else [PAIR, STACK]
    rows, total, nominal = offset_report.contributions(runs(1.0, -0.5), devices, COEFFICIENTS)
    # pair: 10.89 mV um over sqrt(6 um2 x 2) = 3.1437 mV at 1 mV/mV; stack: 3.356 mV um over
    # sqrt(6.72 um2) with the nfet factor 1.5534, over sqrt(2), 1.4221 mV at 0.5 mV/mV
    pair = 10.89 / math.sqrt(12)
    stack = 3.356 / math.sqrt(6.72) * (0.008 * 8 / 16 + 0.992) * (0.035 * 7 / 0.42 + 0.965) \
        * (0.001 * 56 / 6.72 + 0.999) / math.sqrt(2)
    assert stack == pytest.approx(1.4221, abs=1e-4)
    assert [row["name"] for row in rows] == ["M1", "MB1"]
    assert rows[0]["offset"] * 1e3 == pytest.approx(pair, rel=1e-9)
    assert rows[1]["offset"] * 1e3 == pytest.approx(0.5 * stack, rel=1e-9)
    assert total["offset"] * 1e3 == pytest.approx(math.hypot(pair, 0.5 * stack), rel=1e-9)
    assert [row["name"] for row in offset_report.ranked(rows, "common")] == ["MB1", "M1"]
    assert total["common"] * 1e3 == pytest.approx(2 * stack, rel=1e-9)


def test_larger_sensitivity_ranks_first_either_order():
    rows, _, _ = offset_report.contributions(runs(0.1, 10.0), [PAIR, STACK], COEFFICIENTS)
    assert [row["name"] for row in rows] == ["MB1", "M1"]


def test_device_without_a_run_fails():
    with pytest.raises(ReportError, match="MB1 has no run"):
        offset_report.contributions({key: value for key, value in runs(1, 1).items() if key != "MB1"},
                                    [PAIR, STACK], COEFFICIENTS)


def test_standin_gives_its_built_in_gains(tmp_path):
    netlists = tmp_path / "spice"
    netlists.mkdir()
    shutil.copy(STANDIN, netlists / "fc_ota.spice")
    for cell in offset_report.CELLS[1:]:
        (netlists / f"{cell}.spice").write_text(f"* not used by the stand-in: {cell}\n")
    devices = [Mos("MA", "nfet_01v8", "DA", "NA", "VSS", "VSS", 4.0, 8.0),
               Mos("MB", "nfet_01v8", "DB", "NB", "VSS", "VSS", 4.0, 8.0)]
    found = offset_report.run_all(netlists, devices, tmp_path / "runs", 3)
    rows, total, nominal = offset_report.contributions(found, devices, COEFFICIENTS)
    gains = {row["name"]: (row["offset_gain"], row["common_gain"]) for row in rows}
    # in unity gain the differential output is the internal offset within 1/1e4
    assert gains["MA"][0] == pytest.approx(2.0, rel=1e-3) and gains["MA"][1] == pytest.approx(0.0, abs=1e-6)
    assert gains["MB"][0] == pytest.approx(-0.5, rel=1e-3) and gains["MB"][1] == pytest.approx(3.0, rel=1e-6)
    assert nominal["vcm_uv"] == pytest.approx(0.0, abs=1e-9)
