"""gm/ID lookup tables of the kit's transistors: ngspice characterisation and lookup."""

import argparse
import math
import os
import re
import sys
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

FORMAT = 1
LIMITS = Path("signoff/fc_ota.limits.toml")
NOISE_FREQ = (1e3, 1e5)

# a guard against a hung run, far above the ten seconds or so a run takes
TIMEOUT_SECONDS = 900


MAIN = ("id_w", "gm_id", "gm_gds", "ft", "cgg_w", "cdd_w", "vth", "vdsat")
NOISE = ("sth_w", "sfl_w")
AXES = ("l", "vds", "vsb", "vgs")
NOISE_AXES = ("noise_vds", "noise_vsb", "noise_vgs", "noise_freq")
META = ("format", "device", "corner", "model", "w", "process", "temp", "library")
PARAMETERS = ("id", "gm", "gds", "cgg", "cdd", "vth", "vdsat")


class LutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    channel: str
    w: float
    l: tuple


DEVICES = {device.name: device for device in (
    Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 2.0, (0.15, 0.25, 0.5, 1, 2, 4, 8)),
    Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 2.0, (0.15, 0.25, 0.5, 1, 2, 4, 8)),
    Device("pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "p", 6.0, (0.35, 0.5, 1, 2, 4, 8)),
)}


@dataclass(frozen=True)
class Grid:
    l: tuple | None = None
    vds: tuple = (0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2, 1.8)
    vsb: tuple = (0, 0.2, 0.4, 0.7)
    vgs_stop: float = 1.8
    vgs_step: float = 0.01
    noise_vds: tuple = (0.2, 0.6, 1.2)
    noise_vsb: tuple = (0, 0.4)
    noise_vgs_step: float = 0.02

    def lengths(self, device):
        return tuple(self.l) if self.l is not None else device.l

    def vgs(self):
        return _steps(self.vgs_stop, self.vgs_step)

    def noise_vgs(self):
        return _steps(self.vgs_stop, self.noise_vgs_step)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def _steps(stop, step):
    count = int(round(stop / step)) + 1
    return np.round(np.arange(count) * step, 6)


def corners(limits=LIMITS):
    """The signed-off corners of a limits file, by name, in the file's order."""
    limits = Path(limits)
    try:
        entries = tomllib.loads(limits.read_text()).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LutError(f"{limits}: cannot read: {error}") from error
    if not isinstance(entries, list) or not entries:
        raise LutError(f"{limits}: no [[corner]] entries")
    found = {}
    for index, entry in enumerate(entries):
        try:
            found[entry["name"]] = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError) as error:
            raise LutError(f"{limits}: corner[{index}] lacks a name, process or temp: {error}") from error
    return found


def kit_library():
    try:
        return ngspice.kit_library()
    except ngspice.SimError as error:
        raise LutError(str(error)) from error


def device(name):
    if name not in DEVICES:
        raise LutError(f"device {name!r} is not one of {', '.join(DEVICES)}")
    return DEVICES[name]


# deck

def noise_chain(ammeters):
    """Noiseless CCVS lines that add the currents through `ammeters` at 1 V/A, and the node carrying the sum."""
    lines = []
    node = "0"
    for index, ammeter in enumerate(ammeters, 1):
        lines.append(f"h{index} o{index} {node} {ammeter} 1")
        node = f"o{index}"
    return lines, node


def _groups(values, size):
    groups = [list(values[start:start + size]) for start in range(0, len(values), size)]
    groups[-1] += [groups[-1][-1]] * (size - len(groups[-1]))
    return groups


def _source(name, node, value, channel, bulk=False):
    # n-channel: gate and drain above the grounded source, bulk below; p-channel mirrored
    positive = (channel == "n") != bulk
    return f"{name} {node} 0 dc {value}" if positive else f"{name} 0 {node} dc {value}"


def _plan(dev, grid):
    """The instances (L index, drain slot, bulk slot) and the DC passes, each a (VDS list, VSB list)."""
    # A noise analysis costs time for every device in the circuit, noisy or not, so the circuit
    # holds only the noise sub-grid's devices and the DC passes re-bias their slots across the main grid.
    lengths = grid.lengths(dev)
    drains, bulks = len(grid.noise_vds), len(grid.noise_vsb)
    instances = [(i, a, b) for i in range(len(lengths)) for a in range(drains) for b in range(bulks)]
    passes = [(vds, vsb) for vds in _groups(grid.vds, drains) for vsb in _groups(grid.vsb, bulks)]
    return instances, passes


def _vector(number, dev, parameter):
    return f"@m.x{number}.m{dev.model}[{parameter}]"


def deck(dev, corner, grid, library):
    instances, passes = _plan(dev, grid)
    lengths = grid.lengths(dev)
    lines = [f"* gm/ID characterisation of {dev.model} at {corner.name}",
             f".lib {library} {corner.process}",
             f".temp {corner.temp:g}",
             _source("vg", "g", 0, dev.channel)]
    lines += [_source(f"vd{a}", f"d{a}", f"{v:g}", dev.channel) for a, v in enumerate(grid.noise_vds)]
    lines += [_source(f"vb{b}", f"b{b}", f"{v:g}", dev.channel, bulk=True) for b, v in enumerate(grid.noise_vsb)]

    # one instance per L and slot, each drain through its own ammeter
    for number, (i, a, b) in enumerate(instances, 1):
        lines.append(f"vm{number} d{a} n{number} dc 0")
        lines.append(f"x{number} n{number} g 0 b{b} {dev.model} W={dev.w:g} L={lengths[i]:g}")
    chain, output = noise_chain([f"vm{number}" for number in range(1, len(instances) + 1)])
    lines += chain
    lines += ["vin in 0 dc 0 ac 1", "rin in 0 1k", ".control"]

    # DC passes over the main grid
    saved = [_vector(number, dev, parameter)
             for number in range(1, len(instances) + 1) for parameter in PARAMETERS]
    lines += ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]
    lines.append("set appendwrite")
    for vds, vsb in passes:
        lines += [f"alter vd{a} dc = {v:g}" for a, v in enumerate(vds)]
        lines += [f"alter vb{b} dc = {v:g}" for b, v in enumerate(vsb)]
        lines += [f"dc vg 0 {grid.vgs_stop:g} {grid.vgs_step:g}", "write dc.raw", "destroy all"]

    # noise loop over the sub-grid; destroy keeps memory flat, and the foreach variable survives it
    lines.append("delete all")
    lines += [f"alter vd{a} dc = {v:g}" for a, v in enumerate(grid.noise_vds)]
    lines += [f"alter vb{b} dc = {v:g}" for b, v in enumerate(grid.noise_vsb)]
    noise = [f"onoise.m.x{number}.m{dev.model}.{source}"
             for number in range(1, len(instances) + 1) for source in ("id", "1overf")]
    low, high = NOISE_FREQ
    lines += ["foreach v " + " ".join(f"{v:g}" for v in grid.noise_vgs()),
              "alter vg dc = $v",
              f"noise v({output}) vin lin 2 {low:g} {high:g} 1",
              "setplot noise1",
              "write noise.raw " + " ".join(noise),
              "destroy all",
              "end",
              ".endc",
              ".end"]
    return lines


# raw files

def _name(vector):
    vector = vector.lower()
    match = re.fullmatch(r"[iv]\((.*)\)", vector)
    return match.group(1) if match else vector


def read_raw(path):
    """Every plot of an ngspice binary raw file, in order, as (plot name, {vector: values})."""
    data = Path(path).read_bytes()
    plots = []
    at = 0
    while at < len(data):
        start = data.find(b"Binary:\n", at)
        if start < 0:
            raise LutError(f"{path}: no Binary section after byte {at}")
        header = data[at:start].decode("latin-1").splitlines()
        fields = {}
        names = []
        listing = False
        for line in header:
            if listing and line.startswith(("\t", " ")):
                names.append(_name(line.split()[1]))
                continue
            listing = line.startswith("Variables:")
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise LutError(f"{path}: plot {len(plots) + 1} has no variable or point count") from error
        if "complex" in fields.get("Flags", "") or len(names) != count:
            raise LutError(f"{path}: plot {len(plots) + 1} is not a real plot of {count} vectors")
        start += len(b"Binary:\n")
        size = count * points * 8
        if start + size > len(data):
            raise LutError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype=np.float64, count=count * points, offset=start).reshape(points, count)
        plots.append((fields.get("Plotname", ""), {name: values[:, index] for index, name in enumerate(names)}))
        at = start + size
    return plots


# characterisation

def _run(folder, lines, run, timeout):
    try:
        ngspice.run(folder, lines, run, timeout, stale=("dc.raw", "noise.raw"))
    except ngspice.SimError as error:
        raise LutError(str(error)) from error


def _plots(path, expected, kind, run):
    if not path.is_file():
        raise LutError(f"{run}: ngspice wrote no {path.name}")
    plots = read_raw(path)
    if len(plots) != expected or any(not name.startswith(kind) for name, _ in plots):
        raise LutError(f"{run}: {path.name} holds {len(plots)} plots, expected {expected} {kind} plots")
    return [vectors for _, vectors in plots]


def _pick(vectors, name, length, run, where):
    if name not in vectors:
        raise LutError(f"{run}: {where} lacks vector {name}")
    values = vectors[name]
    if len(values) != length:
        raise LutError(f"{run}: {where} vector {name} has {len(values)} points, expected {length}")
    return values


def characterise(name, corner, out, grid=None, library=None, timeout=TIMEOUT_SECONDS):
    """Simulate one device at one corner and write out/DEVICE/CORNER.npz; returns its path."""
    dev = device(name)
    grid = grid or Grid()
    library = Path(library) if library else kit_library()
    out = Path(out)
    run = f"{dev.name}_{corner.name}"
    folder = out / "run" / run
    lengths = np.array(grid.lengths(dev), dtype=float)
    vds, vsb = np.array(grid.vds, dtype=float), np.array(grid.vsb, dtype=float)
    vgs, noise_vgs = grid.vgs(), grid.noise_vgs()
    instances, passes = _plan(dev, grid)

    _run(folder, deck(dev, corner, grid, library), run, timeout)

    # main grid from the DC passes
    raw = {parameter: np.full((len(lengths), len(vds), len(vsb), len(vgs)), np.nan) for parameter in PARAMETERS}
    plots = _plots(folder / "dc.raw", len(passes), "DC transfer", run)
    for number_pass, ((pass_vds, pass_vsb), vectors) in enumerate(zip(passes, plots), 1):
        where = f"dc pass {number_pass}"
        sweep = _pick(vectors, "v-sweep", len(vgs), run, where)
        if not np.allclose(sweep, vgs, atol=1e-9):
            raise LutError(f"{run}: {where} swept VGS off the grid")
        for number, (i, a, b) in enumerate(instances, 1):
            j = int(np.flatnonzero(np.isclose(vds, pass_vds[a]))[0])
            k = int(np.flatnonzero(np.isclose(vsb, pass_vsb[b]))[0])
            for parameter in PARAMETERS:
                raw[parameter][i, j, k] = _pick(vectors, _vector(number, dev, parameter), len(vgs), run, where)
    if any(np.isnan(values).any() for values in raw.values()):
        raise LutError(f"{run}: the DC passes left main-grid points without a value")

    # noise sub-grid
    thermal = np.full((len(lengths), len(grid.noise_vds), len(grid.noise_vsb), len(noise_vgs)), np.nan)
    flicker = np.full(thermal.shape + (len(NOISE_FREQ),), np.nan)
    plots = _plots(folder / "noise.raw", len(noise_vgs), "Noise Spectral", run)
    for m, vectors in enumerate(plots):
        where = f"noise plot at vgs = {noise_vgs[m]:g} V"
        frequency = _pick(vectors, "frequency", len(NOISE_FREQ), run, where)
        if not np.allclose(frequency, NOISE_FREQ, rtol=1e-9):
            raise LutError(f"{run}: {where} has frequencies {frequency}, expected {NOISE_FREQ}")
        for number, (i, a, b) in enumerate(instances, 1):
            # the chain reads each drain current at 1 V/A, so a V/rtHz density squared is A^2/Hz
            prefix = f"onoise.m.x{number}.m{dev.model}"
            thermal[i, a, b, m] = _pick(vectors, f"{prefix}.id", len(NOISE_FREQ), run, where)[-1] ** 2
            flicker[i, a, b, m] = _pick(vectors, f"{prefix}.1overf", len(NOISE_FREQ), run, where) ** 2

    # magnitudes, so both polarities read alike
    current = np.abs(raw["id"])
    gm, gds, cgg = np.abs(raw["gm"]), raw["gds"], raw["cgg"]
    with np.errstate(divide="ignore", invalid="ignore"):
        table = {
            "id_w": current / dev.w,
            "gm_id": np.where(current > 0, gm / current, np.nan),
            "gm_gds": np.where(gds > 0, gm / gds, np.nan),
            "ft": np.where(cgg > 0, gm / (2 * math.pi * cgg), np.nan),
            "cgg_w": cgg / dev.w,
            "cdd_w": raw["cdd"] / dev.w,
            "vth": np.abs(raw["vth"]),
            "vdsat": np.abs(raw["vdsat"]),
            "sth_w": thermal / dev.w,
            "sfl_w": flicker / dev.w,
        }
    table |= {"l": lengths, "vds": vds, "vsb": vsb, "vgs": vgs,
              "noise_vds": np.array(grid.noise_vds, dtype=float), "noise_vsb": np.array(grid.noise_vsb, dtype=float),
              "noise_vgs": noise_vgs, "noise_freq": np.array(NOISE_FREQ),
              "format": np.array(FORMAT), "device": np.array(dev.name), "corner": np.array(corner.name),
              "model": np.array(dev.model), "w": np.array(dev.w), "process": np.array(corner.process),
              "temp": np.array(corner.temp), "library": np.array(str(library))}

    path = out / dev.name / f"{corner.name}.npz"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez_compressed(stream, **table)
    os.replace(partial, path)

    for used in ("dc.raw", "noise.raw"):
        (folder / used).unlink()
    return path


def build(names, corner_list, out, jobs=None, grid=None, library=None, timeout=TIMEOUT_SECONDS):
    """One run per device and corner on a pool of `jobs` workers; LutError naming every failed run."""
    for name in names:
        device(name)
    library = Path(library) if library else kit_library()
    jobs = jobs or len(os.sched_getaffinity(0))
    paths, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(characterise, name, corner, out, grid, library, timeout)
                   for name in names for corner in corner_list]
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                paths.append(future.result())
            except LutError as error:
                failures.append(str(error))
                for other in futures:
                    other.cancel()
    if failures:
        raise LutError("; ".join(failures))
    return paths


# lookup

def _bracket(name, value, axis, unit, what="table", log=False):
    """The slice of `axis` around `value` and the weights of its points."""
    value = float(value)
    tolerance = 1e-9 * max(abs(axis[0]), abs(axis[-1]), 1.0)
    if not axis[0] - tolerance <= value <= axis[-1] + tolerance:
        raise LutError(f"{name} = {value:g} {unit} is outside the {what}'s {axis[0]:g} to {axis[-1]:g} {unit}")
    hits = np.flatnonzero(np.abs(axis - value) <= tolerance)
    if hits.size:
        return slice(hits[0], hits[0] + 1), np.ones(1)
    upper = int(np.searchsorted(axis, value))
    low, high = axis[upper - 1], axis[upper]
    if log:
        t = math.log(value / low) / math.log(high / low)
    else:
        t = (value - low) / (high - low)
    return slice(upper - 1, upper + 1), np.array([1 - t, t])


def _blend(array, brackets):
    """Multilinear blend over the leading axes; a nan anywhere in the bracket stays nan."""
    result = array[tuple(where for where, _ in brackets)]
    for _, weights in brackets:
        result = np.tensordot(weights, result, axes=1)
    return result


class Table:
    """One device at one corner, as written by characterise."""

    def __init__(self, path, arrays, name, corner):
        self.path = Path(path)
        missing = [key for key in META + AXES + NOISE_AXES + MAIN + NOISE if key not in arrays]
        if missing:
            self._refuse(f"no array {', '.join(missing)}")
        meta = {}
        for key in META:
            if arrays[key].shape != ():
                self._refuse(f"{key} is not a single value")
            meta[key] = arrays[key][()].item()
        if meta["format"] != FORMAT:
            self._refuse(f"format {meta['format']}, this code reads format {FORMAT}")
        if meta["device"] != name:
            self._refuse(f"the table is for device {meta['device']}, not {name}")
        if meta["corner"] != corner:
            self._refuse(f"the table is for corner {meta['corner']}, not {corner}")
        if meta["model"] != DEVICES[name].model:
            self._refuse(f"model {meta['model']} is not {DEVICES[name].model}")
        self.device, self.corner, self.model = name, corner, meta["model"]
        self.w, self.process, self.temp, self.library = float(meta["w"]), meta["process"], float(meta["temp"]), meta["library"]

        for key in AXES + NOISE_AXES:
            axis = arrays[key]
            if axis.ndim != 1 or axis.size == 0 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                self._refuse(f"axis {key} is not a rising list of numbers")
            setattr(self, key, axis.astype(float))
        if self.l[0] <= 0:
            self._refuse("axis l holds a length at or below zero")
        main = tuple(len(getattr(self, key)) for key in AXES)
        noise = (len(self.l),) + tuple(len(getattr(self, key)) for key in NOISE_AXES[:3])
        shapes = {key: main for key in MAIN} | {"sth_w": noise, "sfl_w": noise + (len(self.noise_freq),)}
        self.data = {}
        for key, shape in shapes.items():
            if arrays[key].shape != shape:
                self._refuse(f"{key} has shape {arrays[key].shape}, expected {shape}")
            self.data[key] = arrays[key].astype(float)

    def _refuse(self, what):
        raise LutError(f"{self.path}: {what}")

    def _where(self, l, vds, vsb, vgs=None):
        text = f"l = {l:g} um, vds = {vds:g} V, vsb = {vsb:g} V"
        return text if vgs is None else f"{text}, vgs = {vgs:g} V"

    def _brackets(self, l, vds, vsb):
        return [_bracket("l", l, self.l, "um", log=True), _bracket("vds", vds, self.vds, "V"),
                _bracket("vsb", vsb, self.vsb, "V")]

    def _vgs(self, l, vds, vsb, vgs, gm_id, id_w=None):
        if sum(value is not None for value in (vgs, gm_id, id_w)) != 1:
            raise LutError("give exactly one of vgs, gm_id and id_w")
        if vgs is not None:
            return float(vgs)
        if id_w is not None:
            return self._vgs_of_current(l, vds, vsb, float(id_w))

        # invert gm/ID on the falling branch above its maximum
        gm_id = float(gm_id)
        where = self._where(l, vds, vsb)
        curve = _blend(self.data["gm_id"], self._brackets(l, vds, vsb))
        if not np.isfinite(curve).any():
            self._refuse(f"gm_id has no value at {where}")
        peak = int(np.nanargmax(curve))
        top, bottom = curve[peak], np.nanmin(curve[peak:])
        if gm_id == top:
            return float(self.vgs[peak])
        if bottom <= gm_id < top:
            for index in range(peak, len(curve) - 1):
                high, low = curve[index], curve[index + 1]
                if not (np.isfinite(high) and np.isfinite(low)):
                    self._refuse(f"gm_id has no value between vgs = {self.vgs[index]:g} and "
                                 f"{self.vgs[index + 1]:g} V at {where}")
                if low <= gm_id <= high:
                    t = (high - gm_id) / (high - low)
                    return float(self.vgs[index] + t * (self.vgs[index + 1] - self.vgs[index]))
        raise LutError(f"gm_id = {gm_id:g} /V is outside the branch's {bottom:g} to {top:g} /V at {where} "
                       f"in {self.path}")

    def _vgs_of_current(self, l, vds, vsb, id_w):
        # ID/W rises with VGS, so log(ID/W) is inverted by interpolation
        where = self._where(l, vds, vsb)
        curve = _blend(self.data["id_w"], self._brackets(l, vds, vsb))
        if not np.all(np.isfinite(curve)) or np.any(curve <= 0) or np.any(np.diff(curve) <= 0):
            self._refuse(f"id_w does not rise with vgs at {where}")
        if not curve[0] <= id_w <= curve[-1]:
            raise LutError(f"id_w = {id_w:g} A/um is outside the table's {curve[0]:g} to {curve[-1]:g} A/um "
                           f"at {where} in {self.path}")
        return float(np.interp(np.log(id_w), np.log(curve), self.vgs))

    def at(self, l, vds, vsb, vgs=None, gm_id=None, id_w=None):
        """Every main-grid quantity at one bias, with its vgs; give exactly one of vgs, gm_id and id_w."""
        vgs = self._vgs(l, vds, vsb, vgs, gm_id, id_w)
        brackets = self._brackets(l, vds, vsb) + [_bracket("vgs", vgs, self.vgs, "V")]
        point = {"vgs": vgs}
        for key in MAIN:
            value = _blend(self.data[key], brackets)
            if not np.isfinite(value):
                self._refuse(f"{key} has no value at {self._where(l, vds, vsb, vgs)}")
            point[key] = float(value)
        return point

    def noise(self, l, vds, vsb, vgs=None, gm_id=None, id_w=None):
        """Drain-current noise per um of W at one bias: sth_w at 100 kHz, sfl_w at noise_freq."""
        vgs = self._vgs(l, vds, vsb, vgs, gm_id, id_w)
        brackets = [_bracket("l", l, self.l, "um", log=True),
                    _bracket("vds", vds, self.noise_vds, "V", what="noise table"),
                    _bracket("vsb", vsb, self.noise_vsb, "V", what="noise table"),
                    _bracket("vgs", vgs, self.noise_vgs, "V", what="noise table")]
        thermal = _blend(self.data["sth_w"], brackets)
        flicker = _blend(self.data["sfl_w"], brackets)
        if not (np.isfinite(thermal) and np.all(np.isfinite(flicker))):
            self._refuse(f"noise has no value at {self._where(l, vds, vsb, vgs)}")
        return {"vgs": vgs, "sth_w": float(thermal), "sfl_w": flicker, "noise_freq": self.noise_freq.copy()}


def load(name, corner, folder="build/lut"):
    """The table of device `name` at `corner` from folder/DEVICE/CORNER.npz."""
    device(name)
    path = Path(folder) / name / f"{corner}.npz"
    if not path.is_file():
        raise LutError(f"{path}: no such table; python -m cuplay.sizing.lut writes it")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise LutError(f"{path}: not a readable table: {error}") from error
    return Table(path, arrays, name, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.sizing.lut",
                                     description="Characterise the gm/ID tables in ngspice.")
    parser.add_argument("--out", type=Path, default=Path("build/lut"))
    parser.add_argument("--corners", help="comma list of corner names (default: every corner of --limits)")
    parser.add_argument("--devices", default=",".join(DEVICES), help="comma list (default: %(default)s)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        known = corners(args.limits)
        chosen = args.corners.split(",") if args.corners else list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise LutError(f"corner {unknown[0]!r} is not in {args.limits}")
        paths = build(args.devices.split(","), [known[name] for name in chosen], args.out, jobs=args.jobs)
    except LutError as error:
        print(f"lut: {error}", file=sys.stderr)
        return 1
    print(f"lut: {len(paths)} tables in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
