import math

import pytest

from cuplay.sizing import mismatch
from cuplay.sizing.mismatch import MismatchError
from benchrun import ROOT

EXCERPT = ROOT / "tests/cases/models_global_excerpt.spice"


def test_coefficients_are_read():
    found = mismatch.coefficients(EXCERPT)
    assert found == {"nfet_01v8": 3.356e-3, "pfet_01v8": 5.856e-3, "pfet_01v8_lvt": 1.089e-2}


def test_kit_file_gives_the_same_coefficients():
    assert mismatch.coefficients() == mismatch.coefficients(EXCERPT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="cannot read"):
        mismatch.coefficients(tmp_path / "none.spice")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n", ""),
     "one sw_mm_vth0 of pfet_01v8, found 0"),
    (lambda text: text + "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.4e-03\n", "one sw_mm_vth0 of nfet_01v8, found 2"),
    (lambda text: text.replace("1.089e-02", "ten"), "pfet_01v8_lvt is 'ten'"),
    (lambda text: text.replace("3.356e-03", "0"), "nfet_01v8 is 0.0"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "models_global.spice"
    path.write_text(change(EXCERPT.read_text()))
    with pytest.raises(MismatchError, match=message):
        mismatch.coefficients(path)


def test_nfet_geometry_factor_by_hand():
    # 3.356 mV um over sqrt(32 um2) is 0.59326 mV, times (0.008 + 0.992)(0.035 * 7 / 4 + 0.965)
    # (0.001 * 56 / 32 + 0.999) = 1.02702
    assert mismatch.sigma_vth(3.356e-3, "nfet_01v8", 4.0, 8.0) * 1e3 == pytest.approx(0.60929, abs=1e-5)


def test_p_channel_has_no_geometry_factor():
    assert mismatch.sigma_vth(1.089e-2, "pfet_01v8_lvt", 6.0, 1.0) == pytest.approx(1.089e-2 / math.sqrt(6))


def test_group_sigma_falls_with_every_device():
    one = mismatch.sigma_vth(3.356e-3, "nfet_01v8", 1.0, 8.0)
    assert mismatch.group_sigma(3.356e-3, "nfet_01v8", 1.0, 8.0, units=16, series=4) == pytest.approx(one / 8)
