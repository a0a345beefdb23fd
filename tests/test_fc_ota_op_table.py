import json
import re
import shutil

import pytest

import benchrun
from benchrun import ROOT
from cuplay.blocks.fc_ota import op_table
from cuplay.blocks.fc_ota.op_table import OpTableError, Row

DUMP = ROOT / "tests/cases/fc_ota_op_dump.txt"
SIZES = ROOT / "build/size/fc_ota.json"
CELLS = [ROOT / f"build/spice/{cell}.spice" for cell in ("fc_ota", "fc_ota_rsense", "fc_ota_rdiv")]
OP_FIGURES = ["idd_ua", "startup_na", "vos_mv", "vocm_error_mv"]


def mos(name, model, w, l, units):
    return {"kind": "mos", "name": name, "model": model, "drain": "D", "gate": "G", "source": "S", "body": "B",
            "w": w, "l": l, "units": units, "series": 1}


def op(id, gm, gds, vds, veff, w_over_l, units):
    return {"id": id, "gm": gm, "gds": gds, "vds": vds, "veff": veff, "w_over_l": w_over_l, "units": units}


# the sizes behind the fixture dump; M2 is listed last and takes M1's prediction
FIXTURE_SIZES = {
    "devices": [mos("M0", "pfet_01v8", 5, 4, 2), mos("M1", "pfet_01v8_lvt", 6, 0.5, 3),
                mos("STARTUP1", "pfet_01v8", 0.42, 8, 1), mos("M2", "pfet_01v8_lvt", 6, 0.5, 3),
                {"kind": "chain", "name": "RS1"}],
    "budgets": {"tt_27": {"ops": {"M0": op(4e-6, 6e-5, 1e-7, 0.61, -0.05, 2.5, 2),
                                  "M1": op(3e-6, 6e-5, 1.5e-6, 0.65, -0.12, 36, 3)}}},
}


def sizes_file(tmp_path, sizes=FIXTURE_SIZES):
    path = tmp_path / "fc_ota.json"
    path.write_text(json.dumps(sizes))
    return path


def run_folder(tmp_path, text=None):
    folder = tmp_path / "run"
    folder.mkdir(parents=True)
    if text is None:
        shutil.copy(DUMP, folder / op_table.DUMP)
    else:
        (folder / op_table.DUMP).write_text(text)
    return folder


def table(tmp_path, text=None):
    return op_table.table_from(run_folder(tmp_path, text), sizes_file(tmp_path))


def by_name(rows):
    return {row.name: row for row in rows}


def block(text, label):
    """One instance's lines of a dump."""
    return next(part for part in re.split(r"(?m)^(?=m\.)", text) if part.startswith(f"m.xdut.{label}."))


def without(text, label):
    return text.replace(block(text, label), "")


# parsing and grouping

def test_fixture_dump_is_read_instance_by_instance():
    dump = op_table.read_dump(DUMP)
    assert len(dump) == 9
    assert dump["m.xdut.xm0_2.msky130_fd_pr__pfet_01v8"]["id"] == 2.5e-6
    assert dump["m.xdut.xm1_2.msky130_fd_pr__pfet_01v8_lvt"]["vds"] == 0.6502


def test_units_are_grouped_and_summed(tmp_path):
    rows = table(tmp_path)
    assert [row.name for row in rows] == ["M0", "M1", "M2", "STARTUP1"]
    m0, m1, m2 = (by_name(rows)[name] for name in ("M0", "M1", "M2"))
    assert m0.units == 2
    assert m0.simulated["id"] == pytest.approx(4e-6, rel=1e-9)
    assert m0.simulated["gm"] == pytest.approx(6.2e-5, rel=1e-9)
    assert m0.simulated["gds"] == pytest.approx(5e-8, rel=1e-9)
    assert m0.simulated["vds"] == pytest.approx(0.6, abs=1e-9)
    assert m0.simulated["veff"] == pytest.approx(-0.04, abs=1e-9)
    assert m0.simulated["w_over_l"] == pytest.approx(1.25, rel=1e-9)
    assert m1.units == 3
    assert m1.simulated["id"] == pytest.approx(3e-6, rel=1e-9)
    assert m1.simulated["gds"] == pytest.approx(1.5e-6, rel=1e-9)
    assert m1.simulated["vds"] == pytest.approx(0.65 + 0.0002 / 3, abs=1e-9)
    assert m1.simulated["w_over_l"] == pytest.approx(12, rel=1e-9)
    assert m2.simulated["id"] == pytest.approx(3.3e-6, rel=1e-9)
    assert m2.simulated["veff"] == pytest.approx(-0.105, abs=1e-9)


def test_twin_takes_its_pair_prediction_and_deviations_have_their_units(tmp_path):
    rows = by_name(table(tmp_path))
    m0, m2 = rows["M0"], rows["M2"]
    assert m2.source == "M1"
    assert m2.predicted["w_over_l"] == pytest.approx(12, rel=1e-9)
    assert m2.deviation("id") == pytest.approx(10.0, rel=1e-6)
    assert m2.deviation("gds") == pytest.approx(-20.0, rel=1e-6)
    assert m2.deviation("vds") == pytest.approx(15.0, rel=1e-6)
    assert m0.deviation("gm") == pytest.approx(100 / 30, rel=1e-6)
    assert m0.deviation("vds") == pytest.approx(-10.0, rel=1e-6)
    assert m0.deviation("veff") == pytest.approx(10.0, rel=1e-6)
    assert m0.deviation("w_over_l") == pytest.approx(0.0, abs=1e-9)
    assert rows["STARTUP1"].predicted is None and rows["STARTUP1"].deviation("id") is None


def test_small_unit_spread_is_noted(tmp_path):
    rows = by_name(table(tmp_path))
    assert rows["M1"].spread["vds"] == pytest.approx(0.2e-3, rel=1e-6)
    assert not rows["M0"].spread
    text = op_table.render(list(rows.values()), "the fixture")
    assert "units spread 0.200 mV in Vds" in text


# largest deviation

def rows_with(first, second, key="id"):
    return [Row("A", 1, {key: first}, {key: 1.0}), Row("B", 1, {key: second}, {key: 1.0}),
            Row("STARTUP1", 1, {key: 50.0})]


@pytest.mark.parametrize("first, second, worst", [(1.05, 0.92, "B"), (0.92, 1.05, "A")])
def test_largest_percent_deviation_either_order(first, second, worst):
    assert op_table.largest(rows_with(first, second), "id").name == worst


@pytest.mark.parametrize("first, second, worst", [(0.995, 1.003, "A"), (1.003, 0.995, "B")])
def test_largest_voltage_deviation_either_order(first, second, worst):
    row = op_table.largest(rows_with(first, second, "vds"), "vds")
    assert row.name == worst
    assert row.deviation("vds") == pytest.approx(-5.0, rel=1e-6)


def test_largest_deviations_in_the_report(tmp_path):
    text = op_table.render(table(tmp_path), "the fixture")
    worst = text.split("Largest deviations")[1]
    picked = re.findall(r"\* - (\S+)\n     - (\S+)", worst)
    assert picked[1:] == [("Id", "M2"), ("gm", "M2"), ("gds", "M0"), ("Vds", "M2"), ("Veff", "M2"), ("W/L", "M0")]
    assert "-50.0 %" in worst


def test_report_lists_every_device_after_its_generated_line(tmp_path):
    out = tmp_path / "table.rst"
    folder = run_folder(tmp_path)
    assert op_table.main(["--out", str(out), "--from", str(folder), "--sizes", str(sizes_file(tmp_path))]) == 0
    text = out.read_text()
    assert text.splitlines()[0].startswith("Generated by ``python -m cuplay.blocks.fc_ota.op_table``")
    assert str(folder) in text
    for name in ("M0", "M1", "M2", "STARTUP1"):
        assert f"   * - {name}\n" in text


# refusals

def test_missing_dump_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(OpTableError, match="cannot read the MOS dump"):
        op_table.table_from(folder, sizes_file(tmp_path))
    out = tmp_path / "table.rst"
    assert op_table.main(["--out", str(out), "--from", str(folder), "--sizes", str(sizes_file(tmp_path))]) == 2
    assert not out.exists()


def test_empty_dump_fails(tmp_path):
    # the stand-in has no MOS device, so its run leaves an empty dump
    with pytest.raises(OpTableError, match="empty"):
        table(tmp_path, "")


@pytest.mark.parametrize("change, message", [
    (("        vds                 0.665", "        vds    <<NAN, error = 1>>"), "garbled"),
    (("        vds                 0.665", "        vds                   nan"), "not a number"),
    (("         id               1.1e-06", "         id              1.1e--06"), "not a number"),
    (("         gm               2.2e-05\n", ""), "has no gm"),
    (("          w                 6e-06", "          w"), "garbled"),
    (("m.xdut.xm0_1.msky130_fd_pr__pfet_01v8:", "m.xdut.xm0_1.msky130_fd_pr__pfet_01v8"), "not an instance"),
])
def test_garbled_dump_fails(tmp_path, change, message):
    text = DUMP.read_text()
    assert change[0] in text
    with pytest.raises(OpTableError, match=message):
        table(tmp_path, text.replace(change[0], change[1], 1))


def test_device_missing_from_the_dump_fails(tmp_path):
    text = DUMP.read_text()
    for unit in (1, 2, 3):
        text = without(text, f"xm2_{unit}")
    with pytest.raises(OpTableError, match="M2 is in the sizes but not in the dump"):
        table(tmp_path, text)


def test_unit_missing_from_the_dump_fails(tmp_path):
    with pytest.raises(OpTableError, match="M0: 1 of its 2 units"):
        table(tmp_path, without(DUMP.read_text(), "xm0_2"))


@pytest.mark.parametrize("name", ["m.xdut.xm9_1.msky130_fd_pr__pfet_01v8", "m.xdut.xm0_3.msky130_fd_pr__pfet_01v8",
                                  "m.xdut.xm0_1.msky130_fd_pr__nfet_01v8"])
def test_dump_device_of_no_schematic_device_fails(tmp_path, name):
    text = DUMP.read_text()
    unit = block(text, "xm0_1")
    with pytest.raises(OpTableError, match=f"{re.escape(name)} in the dump belongs to no schematic device"):
        table(tmp_path, text + name + ":\n" + unit.split("\n", 1)[1])


@pytest.mark.parametrize("parameter, past, inside, key", [("vds", "0.601001", "0.600999", "vds"),
                                                          ("vth", "1.041001", "1.040999", "veff")])
def test_units_just_past_the_spread_limit_fail(tmp_path, parameter, past, inside, key):
    text = DUMP.read_text()
    unit = block(text, "xm0_2")

    def changed(value):
        return text.replace(unit, re.sub(rf"(?m)^(\s+{parameter}\s+)\S+$", rf"\g<1>{value}", unit))

    with pytest.raises(OpTableError, match=f"M0: {key} of its units spreads 1.001 mV, past 1 mV"):
        table(tmp_path, changed(past))
    rows = by_name(table(tmp_path / "inside", changed(inside)))
    assert rows["M0"].spread[key] == pytest.approx(0.999e-3, rel=1e-6)


STACK = """m.xdut.xmb1_{k}.msky130_fd_pr__nfet_01v8:
    model              = xdut.xmb1_{k}:nshort_model.1
         id               {id}
        vds               {vds}
        vgs               {vgs}
        vth               {vth}
         gm               {gm}
        gds               {gds}
          w               4.2e-07
          l               1.6e-05
"""


def with_stack(tmp_path, elements):
    sizes = json.loads(json.dumps(FIXTURE_SIZES))
    sizes["devices"].append(dict(mos("MB1", "nfet_01v8", 0.42, 16, 1), series=2))
    text = DUMP.read_text() + "".join(STACK.format(k=k, **element) for k, element in elements.items())
    return op_table.table_from(run_folder(tmp_path, text), sizes_file(tmp_path, sizes))


def test_series_stack_is_one_unit_with_its_whole_vds(tmp_path):
    drain_end = {"id": "1e-07", "vds": "0.3", "vgs": "0.45", "vth": "0.6", "gm": "5e-07", "gds": "3e-08"}
    source_end = {"id": "1e-07", "vds": "0.4", "vgs": "0.75", "vth": "0.55", "gm": "1.4e-06", "gds": "2e-08"}
    row = by_name(with_stack(tmp_path, {1: drain_end, 2: source_end}))["MB1"]
    assert row.units == 1 and row.predicted is None
    assert row.simulated["vds"] == pytest.approx(0.7, abs=1e-9)
    assert row.simulated["veff"] == pytest.approx(0.2, abs=1e-9)
    assert row.simulated["gm"] == pytest.approx(1.4e-6, rel=1e-9)
    assert row.simulated["w_over_l"] == pytest.approx(0.42 / 32, rel=1e-9)


def test_series_stack_missing_a_device_fails(tmp_path):
    element = {"id": "1e-07", "vds": "0.3", "vgs": "0.45", "vth": "0.6", "gm": "5e-07", "gds": "3e-08"}
    with pytest.raises(OpTableError, match="MB1: 0 of its 1 units"):
        with_stack(tmp_path, {1: element})


def test_unit_count_differing_from_the_prediction_fails(tmp_path):
    sizes = json.loads(json.dumps(FIXTURE_SIZES))
    sizes["budgets"]["tt_27"]["ops"]["M1"]["units"] = 4
    with pytest.raises(OpTableError, match="M1: 3 units, but its prediction"):
        op_table.table_from(run_folder(tmp_path), sizes_file(tmp_path, sizes))


# against a direct operating point of the real netlist

def probe_deck(tmp_path, units):
    """The op bench up to its level-0 operating point, then M1's units probed by name."""
    lines = (ROOT / "benches/fc_ota_op.sp").read_text().splitlines()
    deck = ["* fc_ota M1 probed by name"] + lines[1:lines.index("op") + 1]
    unit = "@m.xdut.xm1_{}.msky130_fd_pr__pfet_01v8_lvt[{}]"
    for key in ("id", "gm", "gds", "vds"):
        deck.append(f"let m1_{key} = " + " + ".join(unit.format(k, key) for k in units))
    deck.append("let m1_veff = " + " + ".join(f"{unit.format(k, 'vgs')} - {unit.format(k, 'vth')}" for k in units))
    deck += [f"let m1_vds = m1_vds / {len(units)}", f"let m1_veff = m1_veff / {len(units)}",
             "print m1_id m1_gm m1_gds m1_vds m1_veff", ".endc", ".end"]
    path = tmp_path / "probe.sp"
    path.write_text("\n".join(deck) + "\n")
    benchrun.with_includes(tmp_path)
    return path


def test_m1_row_matches_a_direct_operating_point(tmp_path):
    for cell in CELLS + [SIZES]:
        if not cell.is_file():
            pytest.fail(f"{cell} is missing; make netlist writes it before pytest runs")
    bench = tmp_path / "bench"
    bench.mkdir()
    benchrun.run(ROOT / "benches/fc_ota_op.sp", bench, CELLS, OP_FIGURES)
    log = (bench / "run.log").read_text()
    printed = re.findall(r"^(\w+)\s*=\s*\S+\s*$", log, re.MULTILINE)
    assert sorted(printed) == sorted(OP_FIGURES)
    m1 = by_name(op_table.table_from(bench, SIZES))["M1"]
    fingers = json.loads(SIZES.read_text())["sizes"]["pair_fingers"]
    assert m1.units == fingers

    direct = tmp_path / "direct"
    direct.mkdir()
    names = ["m1_id", "m1_gm", "m1_gds", "m1_vds", "m1_veff"]
    figures = benchrun.run(probe_deck(tmp_path, range(1, fingers + 1)), direct, CELLS, names)
    for name in names:
        assert m1.simulated[name[3:]] == pytest.approx(figures[name], rel=1e-3)
    # the pair carries half the tail, about 1.8 uA, and conducts with VSD and Id positive
    assert 1.5e-6 < m1.simulated["id"] < 2.2e-6
    assert 0.3 < m1.simulated["vds"] < 1.2
