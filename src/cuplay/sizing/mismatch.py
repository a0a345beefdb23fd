"""Threshold mismatch of the kit's MOS devices, as its models draw it."""

import math
import os
import re
from pathlib import Path

GLOBALS = "sky130A/libs.tech/combined/continuous/models_global.spice"
MODELS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")


class MismatchError(Exception):
    pass


def coefficients(path=None):
    """{model: sigma of the threshold in V um} from the kit's sw_mm_vth0 parameters."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MismatchError("PDK_ROOT is not set; the mismatch coefficients are the kit's")
        path = Path(root) / GLOBALS
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}") from error
    found = {}
    for model in MODELS:
        values = re.findall(rf"^\+?\s*sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise MismatchError(f"{path}: expected one sw_mm_vth0 of {model}, found {len(values)}")
        try:
            found[model] = float(values[0])
        except ValueError as error:
            raise MismatchError(f"{path}: sw_mm_vth0 of {model} is {values[0]!r}") from error
        if not found[model] > 0:
            raise MismatchError(f"{path}: sw_mm_vth0 of {model} is {found[model]}")
    return found


def sigma_vth(coefficient, model, w, l):
    """Threshold sigma in V of one device of W and L in um. The nfet_01v8 subcircuit scales its
    mismatch with the geometry as its delvto line does; the p-channel devices do not."""
    sigma = coefficient / math.sqrt(w * l)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def group_sigma(coefficient, model, w, l, units=1, series=1):
    """Sigma of a group's mean threshold: every unit and series element draws its own."""
    return sigma_vth(coefficient, model, w, l) / math.sqrt(units * series)
