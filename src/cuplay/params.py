"""Typed parameter sets of the primitives. A set the kit cannot build is refused here."""

from typing import Literal

from pydantic import BaseModel, ConfigDict, Field, field_validator, model_validator

from . import tech

MosName = Literal["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"]
RingKind = Literal["none", "ptap", "ntap"]
CELL_NAME = r"^[a-z][a-z0-9_]{0,63}$"


class Params(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)

    name: str = Field(pattern=CELL_NAME)


def _grid(field, value):
    if not tech.on_grid(value):
        raise ValueError(f"{field} = {value} um is off the {tech.GRID_NM} nm grid")
    return value


class MosParams(Params):
    device: MosName
    w: float
    l: float
    fingers: int
    dummies: int = Field(default=1, ge=0, le=4)
    ring: RingKind = "none"

    @field_validator("w")
    @classmethod
    def _w(cls, value):
        return _grid("w", value)

    @field_validator("l")
    @classmethod
    def _l(cls, value):
        return _grid("l", value)

    @model_validator(mode="after")
    def _device_bounds(self):
        device = tech.MOS[self.device]
        if not device.l_min_um <= self.l <= device.l_max_um:
            raise ValueError(f"l = {self.l} um: {self.device} takes {device.l_min_um} to "
                             f"{device.l_max_um} um (model bins)")
        if not device.w_min_um <= self.w <= device.w_max_um:
            raise ValueError(f"w = {self.w} um per finger: {self.device} takes {device.w_min_um} to "
                             f"{device.w_max_um} um (model bins)")
        # LU.2: every diffusion within 15 um of a tap. The tap lies 1.8 um beyond the row's
        # wiring, so a strip under the row serves 12 um of width and a ring 24 um.
        reach = 12.0 if self.ring == "none" else 24.0
        if self.w > reach:
            raise ValueError(f"w = {self.w} um per finger: with ring = {self.ring} at most {reach} um "
                             f"keeps every diffusion within 15 um of a tap (LU.2)")
        body = "ptap" if device.polarity == "n" else "ntap"
        if self.ring not in ("none", body):
            raise ValueError(f"ring = {self.ring}: the body of {self.device} is contacted by {body}")
        return self


class TransistorParams(MosParams):
    fingers: int = Field(ge=1, le=64)
    multiplier: int = Field(default=1, ge=1, le=8)


class DiffPairParams(MosParams):
    fingers: int = Field(ge=1, le=32)
    pattern: Literal["common_centroid", "interdigitated"]

    @model_validator(mode="after")
    def _matched(self):
        if self.dummies < 1:
            raise ValueError("dummies = 0: a matched group needs a dummy at each row end")
        if self.pattern == "common_centroid" and self.fingers % 2:
            raise ValueError(f"fingers = {self.fingers}: common_centroid needs an even count per device")
        return self


class GuardRingParams(Params):
    """A second ring around another cell of the sweep, on a net of its own."""
    kind: Literal["ptap", "ntap"]
    around: str = Field(pattern=CELL_NAME)
    net: str = Field(default="GR", pattern=r"^[A-Z][A-Z0-9_]*$")


GENERATORS = {
    "transistor": TransistorParams,
    "diff_pair": DiffPairParams,
    "guard_ring": GuardRingParams,
}
