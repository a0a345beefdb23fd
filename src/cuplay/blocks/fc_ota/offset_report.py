"""The offset report, doc/fc_ota_offset.rst: each device's share of the input offset and of the
output common-mode error at tt_27, from its sensitivity and the kit's threshold mismatch.

Each schematic device in turn gets 1 mV in series with the gate of every one of its instances,
which moves its current as a threshold shift of 1 mV would. The op bench's feedback at level 0
then gives the change of the differential output (the input offset, in unity gain) and of the
outputs' common mode. Times the sigma of the device's mean threshold, that is its contribution;
the contributions add as powers because every instance draws its own mismatch."""

import argparse
import json
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...sizing import mismatch, ngspice
from .devices import Mos

CORNER = {"name": "tt_27", "process": "tt", "temp": 27}
SHIFT_V = 1e-3
NETLISTS = "build/spice"
SIZING = "build/size/fc_ota.json"
CELLS = ("fc_ota", "fc_ota_rsense", "fc_ota_rdiv")
TIMEOUT_SECONDS = 300
TOP = 12
NOMINAL = "nominal"

DECK = """.param vdd=1.8
Vsupply VDD 0 {vdd}
Vstart VDD_START 0 {vdd}
xdut VDD 0 INP INN OUTP OUTN VCM CMFB_OUT CMFB_IN VDD_START fc_ota
Cloadp OUTP 0 1p
Cloadn OUTN 0 1p
Vcmfb CMFB_IN CMFB_OUT 0
Vlevel level 0 0
Efbp INP OUTN level 0 0.5
Efbn OUTP INN level 0 0.5
.option itl1=500 gminsteps=1 srcsteps=20
.nodeset v(OUTP)={vdd/2} v(OUTN)={vdd/2} v(INP)={vdd/2} v(INN)={vdd/2}
.control
optran 1 1 20 1u 2m 0
op
let vos_uv = 1e6 * (v(OUTP) - v(OUTN))
let vcm_uv = 1e6 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
print vos_uv vcm_uv
.endc
.end"""


class ReportError(Exception):
    pass


# netlist

def shifted(text, device):
    """The cell text with SHIFT_V in series with the gate of every instance of `device`."""
    names = {line.split()[0] for line in device.spice()}
    lines, sources, last = [], [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in names:
            last = len(lines)
            gate = words[2]
            moved = f"{gate}_shift_{words[0]}"
            words[2] = moved
            sources.append(f"V_shift_{words[0]} {moved} {gate} {SHIFT_V:g}")
            line = " ".join(words)
        lines.append(line)
    if len(sources) != len(names):
        raise ReportError(f"{device.name}: {len(sources)} of its {len(names)} instances are in the netlist")
    end = next((index for index, line in enumerate(lines) if index > last and line.startswith(".ends")), None)
    if end is None:
        raise ReportError("the netlist has no .ends line")
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def read_devices(path):
    try:
        result = json.loads(Path(path).read_text())
        records = [record for record in result["devices"] if record.get("kind") == "mos"]
        found = [Mos(**{key: value for key, value in record.items() if key != "kind"}) for record in records]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"cannot read the devices of {path}: {error!r}") from error
    if not found:
        raise ReportError(f"{path}: no MOS device")
    return found


# runs

def parse(output, name):
    found = {}
    for key in ("vos_uv", "vcm_uv"):
        values = re.findall(rf"^{key}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{name}: expected one {key} line, found {len(values)}")
        try:
            found[key] = float(values[0]) * 1e-6
        except ValueError as error:
            raise ReportError(f"{name}: {key} is {values[0]!r}") from error
    return found


def run_one(folder, name, cell_text, others, library):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fc_ota.spice").write_text(cell_text)
    lines = [f"* fc_ota offset sensitivity, {name}", f".lib {library} {CORNER['process']}", f".temp {CORNER['temp']}",
             f".include {(folder / 'fc_ota.spice').resolve()}"]
    lines += [f".include {Path(other).resolve()}" for other in others] + DECK.splitlines()
    try:
        output = ngspice.run(folder, lines, name, TIMEOUT_SECONDS)
    except ngspice.SimError as error:
        raise ReportError(str(error)) from error
    return parse(output, name)


def run_all(netlists, devices, folder, jobs):
    text = (Path(netlists) / "fc_ota.spice").read_text()
    others = [Path(netlists) / f"{cell}.spice" for cell in CELLS[1:]]
    missing = [str(path) for path in others if not path.is_file()]
    if missing:
        raise ReportError(f"missing netlist {missing[0]}")
    library = ngspice.kit_library()
    work = [(NOMINAL, text)] + [(device.name, shifted(text, device)) for device in devices]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda item: run_one(folder, item[0], item[1], others, library), work))
    return dict(zip([name for name, _ in work], found))


# contributions

def contributions(runs, devices, coefficients):
    """Per device: sensitivities (V per V of threshold), the sigma of its mean threshold and the
    two contributions in V, ranked by the offset contribution."""
    nominal = runs[NOMINAL]
    rows = []
    for device in devices:
        if device.name not in runs:
            raise ReportError(f"{device.name} has no run")
        sigma = mismatch.group_sigma(coefficients[device.model], device.model, device.w, device.l, device.units,
                                     device.series)
        offset = (runs[device.name]["vos_uv"] - nominal["vos_uv"]) / SHIFT_V
        common = (runs[device.name]["vcm_uv"] - nominal["vcm_uv"]) / SHIFT_V
        rows.append({"name": device.name, "model": device.model, "instances": device.units * device.series,
                     "sigma": sigma, "offset_gain": offset, "common_gain": common,
                     "offset": abs(offset) * sigma, "common": abs(common) * sigma})
    total = {key: math.sqrt(sum(row[key] ** 2 for row in rows)) for key in ("offset", "common")}
    for row in rows:
        for key in ("offset", "common"):
            row[f"{key}_share"] = row[key] ** 2 / total[key] ** 2 if total[key] > 0 else 0.0
    return sorted(rows, key=lambda row: -row["offset"]), total, nominal


def ranked(rows, key):
    return sorted(rows, key=lambda row: -row[key])


# document

def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def render(rows, total, nominal, command):
    lines = [".. Generated by cuplay.blocks.fc_ota.offset_report; do not edit.", "",
             "=============", "fc_ota offset", "=============", "",
             "Every schematic device gets 1 mV in series with the gate of each of its instances in turn,",
             "and the op bench's feedback at level 0 gives the change of the differential output (in",
             "unity gain, the input offset) and of the outputs' common mode against VCM. The kit's",
             "threshold mismatch gives each instance a sigma of its coefficient over the root of its",
             "gate area (with the geometry factor of the ``nfet_01v8`` subcircuit), so a device's mean",
             "threshold has that over the root of its instance count. Its contribution is the two",
             "multiplied, and the contributions add as powers. The runs are plain ngspice at tt and",
             f"27 C with the kit's library, written by ``{command}``.", "",
             _summary(total, nominal), "", "Input offset", "============", ""]
    body = []
    for rank, row in enumerate(ranked(rows, "offset")[:TOP], 1):
        body.append([str(rank), row["name"], row["model"], str(row["instances"]), f"{1e3 * row['sigma']:.3f}",
                     f"{row['offset_gain']:+.3f}", f"{1e3 * row['offset']:.3f}", f"{100 * row['offset_share']:.1f} %"])
    lines += _table(["Rank", "Device", "Model", "Instances", "Threshold sigma (mV)", "Offset per threshold",
                     "Contribution (mV)", "Share"], body)
    lines += ["Output common mode", "==================", ""]
    body = []
    for rank, row in enumerate(ranked(rows, "common")[:TOP], 1):
        body.append([str(rank), row["name"], str(row["instances"]), f"{1e3 * row['sigma']:.3f}",
                     f"{row['common_gain']:+.3f}", f"{1e3 * row['common']:.3f}", f"{100 * row['common_share']:.1f} %"])
    lines += _table(["Rank", "Device", "Instances", "Threshold sigma (mV)", "Common mode per threshold",
                     "Contribution (mV)", "Share"], body)
    lines += [f"The {len(rows) - TOP} devices not listed in either table give the rest.", ""]
    return "\n".join(lines)


def _summary(total, nominal):
    text = (f"The predicted sigma of the input offset is {1e3 * total['offset']:.3f} mV, and that of the outputs' "
            f"common mode at zero differential output {1e3 * total['common']:.3f} mV, about its nominal "
            f"{1e3 * nominal['vcm_uv']:+.3f} mV. Without mismatch the input offset is "
            f"{1e6 * nominal['vos_uv']:.2g} uV.")
    return "\n".join(textwrap.wrap(text, 100))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.offset_report",
                                     description="Rank fc_ota's devices by their share of offset and common-mode error.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--netlists", type=Path, default=Path(NETLISTS))
    parser.add_argument("--sizing", type=Path, default=Path(SIZING))
    parser.add_argument("--runs", type=Path, default=Path("build/offset"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        devices = read_devices(args.sizing)
        runs = run_all(args.netlists, devices, args.runs, args.jobs)
        rows, total, nominal = contributions(runs, devices, mismatch.coefficients())
    except (ReportError, mismatch.MismatchError, ngspice.SimError, OSError) as error:
        print(f"offset_report: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(rows, total, nominal, "make offset"))
    top = ranked(rows, "offset")[0]
    print(f"offset_report: offset sigma {1e3 * total['offset']:.3f} mV, largest {top['name']} "
          f"({100 * top['offset_share']:.1f} %); common-mode sigma {1e3 * total['common']:.3f} mV; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
