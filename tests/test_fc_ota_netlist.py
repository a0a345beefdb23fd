import json
import re
from pathlib import Path

import pytest

from cuplay.blocks.fc_ota import netlist, sizing
from cuplay.blocks.fc_ota.devices import Chain, Mos

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/size/fc_ota.json"
KIT_MODELS = {"nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "res_xhigh_po_0p35", "cap_mim_m3_1"}


@pytest.fixture(scope="module")
def result():
    if not BUILT.is_file():
        pytest.fail(f"{BUILT} is missing; make size writes it before pytest runs")
    return json.loads(BUILT.read_text())


@pytest.fixture(scope="module")
def views(result):
    return netlist.views(netlist.load(BUILT))


def sized(tmp_path, sizes):
    path = tmp_path / "fc_ota.json"
    path.write_text(json.dumps({"sizes": sizes}))
    return path


def test_pins_in_order(views):
    header = views["fc_ota"].splitlines()[1]
    assert header == ".subckt fc_ota VDD VSS INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START"


def test_kit_devices_only_and_no_multiplier(views):
    own = {"fc_ota_rsense", "fc_ota_rdiv"}
    for cell, text in views.items():
        for line in text.splitlines():
            if line.startswith(("*", ".subckt", ".ends")):
                continue
            assert line.startswith("X"), f"{cell}: element other than a subcircuit instance: {line}"
            assert not re.search(r"\bm\s*=", line, re.IGNORECASE), line
            model = [word for word in line.split() if "=" not in word][-1]
            assert model.removeprefix("sky130_fd_pr__") in KIT_MODELS or (cell == "fc_ota" and model in own), line


def test_every_view_is_under_50_kb(views):
    assert all(len(text.encode()) <= 50 * 1024 for text in views.values())


def test_units_are_written_out(views, result):
    tail = result["sizes"]["tail_units"]
    assert len(re.findall(r"^XM0_\d+ TAIL BIASP VDD VDD ", views["fc_ota"], re.MULTILINE)) == tail
    segments = result["sizes"]["sense_segments"]
    sections = len(result["sizes"]["bypass_sides"])
    assert views["fc_ota_rsense"].count("res_xhigh_po_0p35") == segments // sections
    assert len(re.findall(r"^XRS\d[A-Z]? \S+ \S+ VSS fc_ota_rsense$", views["fc_ota"], re.MULTILINE)) == 2 * sections
    assert len(re.findall(r"^XRS\d[A-Z]? \S+ SENSE VSS fc_ota_rsense$", views["fc_ota"], re.MULTILINE)) == 2


def test_chain_ends_on_its_pins(views):
    lines = [line.split() for line in views["fc_ota_rsense"].splitlines() if line.startswith("XR")]
    assert lines[0][1] == "P" and lines[-1][2] == "N"
    assert all(a[2] == b[1] for a, b in zip(lines, lines[1:]))


def test_missing_size_is_named(tmp_path, result):
    sizes = dict(result["sizes"])
    del sizes["share_units"]
    with pytest.raises(netlist.NetlistError, match="share_units"):
        netlist.load(sized(tmp_path, sizes))


def test_garbled_result_is_refused(tmp_path):
    path = tmp_path / "fc_ota.json"
    path.write_text('{"sizes": {"tail_units": 4')
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.load(path)


def test_missing_result_fails_the_command(tmp_path, capsys):
    assert netlist.main(["--sizes", str(tmp_path / "none.json"), "--out", str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("length, past", [(20.0, False), (20.5, True)])
def test_length_just_past_the_bins_is_refused(length, past):
    device = Mos("MX", "nfet_01v8", "D", "G", "S", "VSS", 2.0, length)
    if past:
        with pytest.raises(netlist.NetlistError, match="series stack"):
            netlist._check(device)
    else:
        assert netlist._check(device) is device


def test_short_lvt_is_refused():
    with pytest.raises(netlist.NetlistError, match="model bins"):
        netlist._check(Mos("MX", "pfet_01v8_lvt", "D", "G", "S", "S", 6.0, 0.3))


def test_view_over_50_kb_is_refused(result):
    # each section of the sense chain is one cell
    sizes = dict(result["sizes"], sense_segments=1200 * len(result["sizes"]["bypass_sides"]))
    with pytest.raises(netlist.NetlistError, match="over 51200"):
        netlist.views(sizing.devices(sizes))


def test_pin_reaching_no_device_is_refused(result):
    devices = [device for device in sizing.devices(result["sizes"])
               if not (isinstance(device, Mos) and "VDD_START" in (device.source, device.body))]
    with pytest.raises(netlist.NetlistError, match="VDD_START"):
        netlist.views(devices)


def test_result_without_sizes_is_refused(tmp_path):
    path = tmp_path / "fc_ota.json"
    path.write_text('{"devices": []}')
    with pytest.raises(netlist.NetlistError, match="no sizes"):
        netlist.load(path)


def test_device_listed_twice_is_refused(tmp_path, result, monkeypatch):
    real = sizing.devices
    monkeypatch.setattr(sizing, "devices", lambda sizes: real(sizes) + real(sizes)[:1])
    with pytest.raises(netlist.NetlistError, match="M0 is listed twice"):
        netlist.load(sized(tmp_path, result["sizes"]))


def test_chain_cell_with_two_lengths_is_refused(result):
    devices = sizing.devices(result["sizes"])
    devices += [Chain("RX", "OUTP", "SENSE", "VSS", 7, "fc_ota_rsense")]
    with pytest.raises(netlist.NetlistError, match="fc_ota_rsense is used with"):
        netlist.views(devices)
