"""Design inputs of fc_ota: the YAML of supply, load and margins, and the locked limits."""

import tomllib
from pathlib import Path
from typing import Annotated

import yaml
from pydantic import BaseModel, ConfigDict, Field, ValidationError


class SpecError(ValueError):
    pass


class Margins(BaseModel):
    model_config = ConfigDict(extra="forbid", strict=True)

    slew_pct: float = Field(ge=0, le=100)
    bandwidth_pct: float = Field(ge=0, le=100)
    supply_current_ua: float = Field(ge=0)
    dc_gain_db: float = Field(ge=0)
    phase_deg: float = Field(ge=0)
    cm_phase_deg: float = Field(ge=0)


class Design(BaseModel):
    model_config = ConfigDict(extra="forbid", strict=True)

    supply_v: float = Field(gt=0)
    load_pf: float = Field(gt=0)
    vcm_v: float = Field(gt=0)
    wiring_pf: float = Field(ge=0)
    # one capacitor across each equal section of a sense chain, from the output to SENSE
    bypass_ff: list[Annotated[float, Field(gt=0)]] = Field(min_length=1)
    divider_na: float = Field(gt=0)
    margins: Margins


class Limits:
    """Binding and stretch rows of the locked limits, by figure."""

    def __init__(self, rows, corners, path):
        self.rows = rows
        self.corners = corners
        self.path = path

    def bound(self, figure, side):
        for row in self.rows:
            if row["figure"] == figure and side in row and "samples" not in row:
                return float(row[side])
        raise SpecError(f"{self.path}: no {side} for {figure}")

    def statistic(self, figure, side, statistic):
        """The bound of a mismatch row judged by a statistic of its samples, such as sigma."""
        for row in self.rows:
            if row["figure"] == figure and side in row and row.get("statistic") == statistic:
                return float(row[side])
        raise SpecError(f"{self.path}: no {side} for the {statistic} of {figure}")


def _limit_names(rows):
    names = set()
    for row in rows:
        names.add(row["name"])
        bench, _, figure = row["figure"].partition(".")
        names.update({row["figure"], figure})
    return names


def _find_limit(data, names, where=""):
    if isinstance(data, dict):
        for key, value in data.items():
            field = f"{where}.{key}" if where else str(key)
            if key in names or key in ("min", "max"):
                return field
            found = _find_limit(value, names, field)
            if found:
                return found
    return None


def load_limits(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: cannot read: {error}") from error
    rows = data.get("spec")
    corners = data.get("corner")
    if not rows or not corners:
        raise SpecError(f"{path}: no [[spec]] rows or no [[corner]] entries")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise SpecError(f"{path}: a [[spec]] row without name or figure")
    return Limits(rows, corners, path)


def load_design(path, limits):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as error:
        raise SpecError(f"{path}: cannot read: {error}") from error
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping")

    # limits live in the locked file only
    field = _find_limit(data, _limit_names(limits.rows))
    if field:
        raise SpecError(f"{path}: {field} is a limit of the specification, read from {limits.path}; "
                        "the YAML holds design inputs and margins only")

    try:
        return Design.model_validate(data)
    except ValidationError as error:
        first = error.errors()[0]
        field = ".".join(str(part) for part in first["loc"])
        raise SpecError(f"{path}: {field}: {first['msg']}") from error
