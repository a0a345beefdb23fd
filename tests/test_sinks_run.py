import pytest

from cuplay.blocks.fc_ota import sinks
from cuplay.blocks.fc_ota.devices import Mos
from cuplay.sizing import ngspice

GROUPS = ("fixed", "share")
OUTPUT = """op1.op1.id_fixed = 2.6e-06
op2.gds_fixed = 4.4e-07
op1.op1.id_share = 1.4e-06
op2.gds_share = 1.7e-07
noise_fixed = 6.0e-13
gm_fixed = 2.2e-05
noise_share = 8.0e-13
gm_share = 1.5e-05
"""


def test_figures_are_read_and_noise_is_kept_as_power():
    found = sinks.parse(OUTPUT, "sinks_tt_27", GROUPS)
    assert found["fixed"] == pytest.approx({"id": 2.6e-6, "gds": 4.4e-7, "noise": 3.6e-25, "gm": 2.2e-5})
    assert found["share"]["noise"] == pytest.approx(6.4e-25)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("gm_share = 1.5e-05\n", ""), "one gm_share line, found 0"),
    (lambda text: text + "noise_fixed = 1e-13\n", "one noise_fixed line, found 2"),
    (lambda text: text.replace("4.4e-07", "nan?"), "gds_fixed is 'nan\\?'"),
    (lambda text: text.replace("op1.op1.id_share = 1.4e-06", "op1.op1.id_share = 0"), "share group carries no current"),
])
def test_missing_or_garbled_output_fails(change, message):
    with pytest.raises(ngspice.SimError, match=message):
        sinks.parse(change(OUTPUT), "sinks_tt_27", GROUPS)


def test_deck_holds_every_device_of_each_group():
    fixed = Mos("M3", "nfet_01v8", "FOLD1", "BIASS", "VSS", "VSS", 1.0, 8.0, 3, 4)
    share = Mos("M3C", "nfet_01v8", "FOLD1", "CMFB_IN", "VSS", "VSS", 0.5, 8.0, 2)
    corner = {"name": "tt_27", "process": "tt", "temp": 27}
    lines = sinks.deck(corner, "nokit.lib", {"fixed": (fixed, 0.78), "share": (share, 0.7)}, 0.25)
    assert sum(line.startswith("XM3_") for line in lines) == 12
    assert sum(line.startswith("XM3C_") for line in lines) == 2
    assert "Vd_fixed D_fixed 0 0.25" in lines and "Vg_share G_share 0 0.7 ac 1" in lines
