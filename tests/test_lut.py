import math

import numpy as np
import pytest

import benchrun
from benchrun import ROOT
from cuplay.sizing import lut

CORNER = "tt_27"
GRID = lut.Grid(l=(0.5, 1), vds=(0.1, 0.6), vsb=(0, 0.4), vgs_step=0.02,
                noise_vds=(0.6,), noise_vsb=(0, 0.4), noise_vgs_step=0.3)

# one bias per device, above threshold
POINTS = {
    "nfet_01v8": dict(l=1, vds=0.6, vsb=0.4, vgs=0.9),
    "pfet_01v8": dict(l=1, vds=0.6, vsb=0.4, vgs=1.3),
    "pfet_01v8_lvt": dict(l=0.5, vds=0.6, vsb=0, vgs=0.8),
}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    library = benchrun.kit_library()
    out = tmp_path_factory.mktemp("lut")
    corner = lut.corners(ROOT / "signoff/fc_ota.limits.toml")[CORNER]
    lut.build(list(lut.DEVICES), [corner], out, jobs=3, grid=GRID, library=library)
    return out


@pytest.fixture(scope="module")
def table(folder):
    return lut.load("nfet_01v8", CORNER, folder)


def refused(call, *args, **options):
    with pytest.raises(lut.LutError) as error:
        call(*args, **options)
    return str(error.value)


# characterisation against a plain operating point

def test_table_matches_operating_point(folder, tmp_path):
    library = benchrun.kit_library()
    deck = ["* one operating point per device", f".lib {library} tt", ".temp 27"]
    prints = []
    for number, (name, point) in enumerate(POINTS.items(), 1):
        device = lut.DEVICES[name]
        sign = 1 if device.channel == "n" else -1
        deck += [f"vg{number} g{number} 0 dc {sign * point['vgs']}",
                 f"vd{number} d{number} 0 dc {sign * point['vds']}",
                 f"vb{number} b{number} 0 dc {-sign * point['vsb']}",
                 f"x{number} d{number} g{number} 0 b{number} {device.model} W={device.w} L={point['l']}"]
        prints += [f"{parameter}{number}" for parameter in ("id", "gm", "gds", "cgg")]
    deck += [".control", "op"]
    for number, name in enumerate(POINTS, 1):
        model = lut.DEVICES[name].model
        for parameter in ("id", "gm", "gds", "cgg"):
            deck += [f"let {parameter}{number} = abs(@m.x{number}.m{model}[{parameter}])",
                     f"print {parameter}{number}"]
    deck += [".endc", ".end"]
    figures = benchrun.run_deck(tmp_path, deck, prints)

    for number, (name, point) in enumerate(POINTS.items(), 1):
        w = lut.DEVICES[name].w
        current, gm = figures[f"id{number}"], figures[f"gm{number}"]
        expected = {"id_w": current / w, "gm_id": gm / current, "gm_gds": gm / figures[f"gds{number}"],
                    "cgg_w": figures[f"cgg{number}"] / w}
        found = lut.load(name, CORNER, folder).at(**point)
        for key, value in expected.items():
            assert found[key] == pytest.approx(value, rel=0.02), f"{name} {key}"


# weak inversion: gm/ID = 1 / (n UT) with 1 < n < 1.6; UT = k T / q = 25.86 mV at 300.15 K
UT = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.mark.parametrize("name", list(lut.DEVICES))
def test_gm_id_stays_under_weak_inversion_bound(folder, name):
    assert 1 / UT == pytest.approx(38.66, abs=0.01)
    assert 1 / (1.6 * UT) == pytest.approx(24.16, abs=0.01)
    peak = np.nanmax(lut.load(name, CORNER, folder).data["gm_id"])
    assert 24.16 < peak < 38.66


def test_noise_chain_reads_resistor_thermal_noise(tmp_path):
    # 4 k T / R at 300 K: 1.656e-23 A^2/Hz for 1 kOhm, half that for 2 kOhm
    chain, output = lut.noise_chain(["vm1", "vm2"])
    deck = ["* resistors in place of devices", ".temp 26.85", "vd d 0 dc 0.6",
            "vm1 d n1 dc 0", "r1 n1 0 1k", "vm2 d n2 dc 0", "r2 n2 0 2k"]
    deck += chain + ["vin in 0 dc 0 ac 1", "rin in 0 1k", ".control",
                     f"noise v({output}) vin lin 2 1e3 1e5 1", "setplot noise1",
                     "let sid1 = onoise_r1[1]^2", "let sid2 = onoise_r2[1]^2", "print sid1", "print sid2",
                     ".endc", ".end"]
    figures = benchrun.run_deck(tmp_path, deck, ["sid1", "sid2"])
    assert figures["sid1"] == pytest.approx(1.656e-23, rel=0.01)
    assert figures["sid2"] == pytest.approx(0.828e-23, rel=0.01)


def test_noise_grid_point_reads_stored_values(table):
    stored = table.data["sth_w"][1, 0, 1, 3]
    point = table.noise(l=1, vds=0.6, vsb=0.4, vgs=table.noise_vgs[3])
    assert point["sth_w"] == stored > 0
    assert np.array_equal(point["sfl_w"], table.data["sfl_w"][1, 0, 1, 3])
    assert list(point["noise_freq"]) == [1e3, 1e5]
    assert point["sfl_w"][0] > point["sfl_w"][1] > 0


# lookup

def test_grid_point_reads_stored_values(table):
    point = table.at(l=1, vds=0.6, vsb=0.4, vgs=table.vgs[40])
    for key in lut.MAIN:
        assert point[key] == table.data[key][1, 1, 1, 40]


def test_halfway_lies_between_neighbours(table):
    point = table.at(l=1, vds=0.6, vsb=0, vgs=(table.vgs[30] + table.vgs[31]) / 2)
    for key in lut.MAIN:
        low, high = sorted(table.data[key][1, 1, 0, 30:32])
        assert low <= point[key] <= high, key


@pytest.mark.parametrize("gm_id", [6, 12, 20])
@pytest.mark.parametrize("l", [0.5, 0.7, 1])
def test_gm_id_lookup_inverts(table, l, gm_id):
    vgs = table.at(l=l, vds=0.6, vsb=0.2, gm_id=gm_id)["vgs"]
    assert table.at(l=l, vds=0.6, vsb=0.2, vgs=vgs)["gm_id"] == pytest.approx(gm_id, rel=0.005)
    assert table.noise(l=l, vds=0.6, vsb=0.2, gm_id=gm_id)["vgs"] == pytest.approx(vgs, rel=1e-12)


@pytest.mark.parametrize("query, named", [
    (dict(l=0.49, vds=0.6, vsb=0, vgs=1), "l = 0.49 um is outside the table's 0.5 to 1 um"),
    (dict(l=1.01, vds=0.6, vsb=0, vgs=1), "l = 1.01 um"),
    (dict(l=1, vds=0.09, vsb=0, vgs=1), "vds = 0.09 V"),
    (dict(l=1, vds=0.61, vsb=0, vgs=1), "vds = 0.61 V"),
    (dict(l=1, vds=0.6, vsb=-0.01, vgs=1), "vsb = -0.01 V"),
    (dict(l=1, vds=0.6, vsb=0.41, vgs=1), "vsb = 0.41 V"),
    (dict(l=1, vds=0.6, vsb=0, vgs=1.81), "vgs = 1.81 V is outside the table's 0 to 1.8 V"),
])
def test_query_outside_table_is_refused(table, query, named):
    assert named in refused(table.at, **query)


def test_gm_id_above_branch_is_refused(table):
    curve = table.data["gm_id"][1, 1, 0]
    above = 1.01 * np.nanmax(curve)
    assert f"gm_id = {above:g} /V is outside the branch's" in refused(table.at, l=1, vds=0.6, vsb=0, gm_id=above)
    below = 0.99 * np.nanmin(curve)
    assert f"gm_id = {below:g} /V" in refused(table.at, l=1, vds=0.6, vsb=0, gm_id=below)


def test_noise_outside_sub_grid_is_refused(table):
    assert "vds = 0.1 V is outside the noise table's 0.6 to 0.6 V" in refused(table.noise, l=1, vds=0.1, vsb=0, vgs=1)


def test_exactly_one_of_vgs_and_gm_id(table):
    assert "exactly one" in refused(table.at, l=1, vds=0.6, vsb=0)
    assert "exactly one" in refused(table.at, l=1, vds=0.6, vsb=0, vgs=1, gm_id=10)


# refused tables

def arrays(folder):
    with np.load(folder / "nfet_01v8" / f"{CORNER}.npz") as archive:
        return {key: archive[key] for key in archive.files}


def planted(tmp_path, corner, contents):
    path = tmp_path / "nfet_01v8" / f"{corner}.npz"
    path.parent.mkdir(parents=True)
    if isinstance(contents, bytes):
        path.write_bytes(contents)
    else:
        np.savez(path, **contents)
    return path


def test_missing_table_is_refused(tmp_path):
    assert "no such table" in refused(lut.load, "nfet_01v8", CORNER, tmp_path)


def test_garbled_table_is_refused(tmp_path):
    path = planted(tmp_path, CORNER, np.random.default_rng(7).bytes(4096))
    assert str(path) in refused(lut.load, "nfet_01v8", CORNER, tmp_path)


def test_table_without_an_array_is_refused(folder, tmp_path):
    contents = arrays(folder)
    del contents["vdsat"]
    planted(tmp_path, CORNER, contents)
    assert "no array vdsat" in refused(lut.load, "nfet_01v8", CORNER, tmp_path)


def test_table_with_wrong_shape_is_refused(folder, tmp_path):
    contents = arrays(folder)
    contents["vth"] = contents["vth"][:, :, :, :-1]
    planted(tmp_path, CORNER, contents)
    assert "vth has shape" in refused(lut.load, "nfet_01v8", CORNER, tmp_path)


def test_table_of_another_corner_is_refused(folder, tmp_path):
    planted(tmp_path, "ss_27", arrays(folder))
    assert "for corner tt_27, not ss_27" in refused(lut.load, "nfet_01v8", "ss_27", tmp_path)


def test_unknown_device_is_refused(folder, tmp_path):
    assert "'nokit_fet'" in refused(lut.load, "nokit_fet", CORNER, folder)
    corner = lut.Corner(CORNER, "tt", 27)
    assert "'nokit_fet'" in refused(lut.build, ["nokit_fet"], [corner], tmp_path, library=tmp_path / "unused")


def test_ngspice_failure_names_the_run(tmp_path):
    benchrun.kit_library()
    corner = lut.Corner(CORNER, "tt", 27)
    message = refused(lut.build, ["nfet_01v8"], [corner], tmp_path, grid=GRID,
                      library=tmp_path / "nokit.lib.spice")
    assert "nfet_01v8_tt_27: ngspice exit" in message


def test_command_refuses_unknown_corner(capsys):
    assert lut.main(["--corners", "nokit_27", "--limits", str(ROOT / "signoff/fc_ota.limits.toml")]) == 1
    assert "'nokit_27'" in capsys.readouterr().err
