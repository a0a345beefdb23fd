"""Operating-point table of fc_ota at tt_27: the op bench's MOS dump beside the sizing's predictions."""

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from .devices import KIT, Mos

CORNER = "tt_27"
COMMAND = ("signoff", "sim", "signoff/fc_ota.toml", "op", "--schematic", "--corner", CORNER, "--samples", "0")
BENCH = "op"
DUMP = "mos_op.txt"
SIZES = "build/size/fc_ota.json"
OUT = "doc/fc_ota_op_table.rst"
INSTANCE = "xdut"
PARAMETERS = ("id", "vds", "vgs", "vth", "gm", "gds", "w", "l")

# Units of one device share all four nets, so their Vds and Veff are equal in a sound netlist.
# Any spread is noted in the table, and one past 1 mV fails it.
SPREAD_LIMIT_V = 1e-3

# the second device of each matched pair takes its twin's prediction
TWINS = {"M2": "M1", "M4": "M3", "M4C": "M3C", "M6": "M5", "M8": "M7", "M10": "M9", "MC2": "MC1", "MC4": "MC3"}
# the start-up devices are off, and the sizing's tables do not reach the long sink and bias
# devices, so it gives them no operating point
UNPREDICTED = ("STARTUP1", "STARTUP2", "STARTUP3", "M3", "M4", "MS0", "MB1", "MB3")


@dataclass(frozen=True)
class Quantity:
    key: str
    label: str
    unit: str
    scale: float
    volts: bool


QUANTITIES = (
    Quantity("id", "Id", "uA", 1e6, False),
    Quantity("gm", "gm", "uS", 1e6, False),
    Quantity("gds", "gds", "nS", 1e9, False),
    Quantity("vds", "Vds", "V", 1.0, True),
    Quantity("veff", "Veff", "V", 1.0, True),
    Quantity("w_over_l", "W/L", "", 1.0, False),
)


class OpTableError(Exception):
    pass


@dataclass
class Row:
    name: str
    units: int
    simulated: dict
    predicted: dict | None = None
    source: str = ""
    spread: dict = field(default_factory=dict)

    def deviation(self, key):
        """Simulated minus predicted: mV for a voltage, percent of the prediction otherwise."""
        if self.predicted is None:
            return None
        difference = self.simulated[key] - self.predicted[key]
        if key in ("vds", "veff"):
            return 1e3 * difference
        return 100 * difference / abs(self.predicted[key])


# dump

def read_dump(path):
    """{instance: {parameter: value}} from ngspice's `show` output in its altshow form."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise OpTableError(f"{path}: cannot read the MOS dump: {error}") from error
    found = {}
    current = None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if not line[0].isspace():
            if not line.endswith(":") or " " in line:
                raise OpTableError(f"{path}:{number}: not an instance line: {line.strip()}")
            current = line[:-1].lower()
            if current in found:
                raise OpTableError(f"{path}:{number}: {current} is listed twice")
            found[current] = {}
            continue
        words = line.split()
        if current is None:
            raise OpTableError(f"{path}:{number}: a value before any instance")
        if words[0] == "model" and len(words) == 3 and words[1] == "=":
            continue
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise OpTableError(f"{path}:{number}: garbled line: {line.strip()}")
        if words[0] in found[current]:
            raise OpTableError(f"{path}:{number}: {current} gives {words[0]} twice")
        try:
            value = float(words[1])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise OpTableError(f"{path}:{number}: {current} {words[0]} is not a number: {words[1]}")
        found[current][words[0]] = value
    if not found:
        raise OpTableError(f"{path}: the MOS dump is empty")
    for name, values in found.items():
        missing = [parameter for parameter in PARAMETERS if parameter not in values]
        if missing:
            raise OpTableError(f"{path}: {name} has no {', '.join(missing)}")
    return found


# sizes

def load_sizes(path):
    """The MOS devices of a sizing result and its predicted operating points at tt_27."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
        records = result["devices"]
        ops = result["budgets"][CORNER]["ops"]
    except (OSError, ValueError) as error:
        raise OpTableError(f"{path}: cannot read: {error}") from error
    except (KeyError, TypeError) as error:
        raise OpTableError(f"{path}: no devices or no {CORNER} operating points ({error})") from error
    devices = []
    for record in records:
        if record.get("kind") != "mos":
            continue
        fields = {key: value for key, value in record.items() if key != "kind"}
        try:
            devices.append(Mos(**fields))
        except TypeError as error:
            raise OpTableError(f"{path}: device {record.get('name')}: {error}") from error
    if not devices:
        raise OpTableError(f"{path}: no MOS device")
    return devices, ops


def _labels(device):
    """Dump names of a device's instances, as ngspice flattens the netlist writer's lines."""
    model = f"{KIT}{device.model}".lower()
    return [f"m.{INSTANCE}.{line.split()[0].lower()}.m{model}" for line in device.spice()]


def _units(device):
    """The dump names of each unit, from its drain end to its source end."""
    labels = _labels(device)
    return [labels[start:start + device.series] for start in range(0, len(labels), device.series)]


def _stack(elements):
    """A unit as one device: a series stack takes its Vds across all its devices and its current,
    gm, gds, Vgs and Vth from the device at the source end."""
    bottom = dict(elements[-1])
    bottom["vds"] = sum(element["vds"] for element in elements)
    bottom["l"] = sum(element["l"] for element in elements)
    return bottom


def _prediction(device, ops):
    source = TWINS.get(device.name, device.name)
    if source not in ops:
        if device.name in UNPREDICTED:
            return None, ""
        raise OpTableError(f"{device.name}: the sizes give no operating point for {source}")
    op = ops[source]
    try:
        predicted = {key: float(op[key]) for key in ("id", "gm", "gds", "vds", "veff")}
        predicted["w_over_l"] = float(op["w_over_l"]) / int(op["units"])
    except (KeyError, TypeError, ValueError) as error:
        raise OpTableError(f"operating point {source}: {error!r}") from error
    if int(op["units"]) != device.units:
        raise OpTableError(f"{device.name}: {device.units} units, but its prediction ({source}) has {op['units']}")
    return predicted, source


# grouping

def rows(dump, devices, ops):
    """One row for each schematic device, in the order of its twin pairs."""
    owner = {}
    for device in devices:
        for label in _labels(device):
            owner[label] = device.name
    stray = sorted(name for name in dump if name not in owner)
    if stray:
        raise OpTableError(f"{stray[0]} in the dump belongs to no schematic device"
                           + (f" ({len(stray) - 1} more)" if len(stray) > 1 else ""))

    found = {}
    for device in devices:
        present = [[dump[label] for label in unit if label in dump] for unit in _units(device)]
        if not any(present):
            raise OpTableError(f"{device.name} is in the sizes but not in the dump")
        units = [_stack(elements) for elements in present if len(elements) == device.series]
        if len(units) != device.units:
            raise OpTableError(f"{device.name}: {len(units)} of its {device.units} units are in the dump")
        vds = [unit["vds"] for unit in units]
        veff = [unit["vgs"] - unit["vth"] for unit in units]
        ratio = [unit["w"] / unit["l"] for unit in units]
        spread = {"vds": max(vds) - min(vds), "veff": max(veff) - min(veff)}
        for key, value in spread.items():
            if value > SPREAD_LIMIT_V:
                raise OpTableError(f"{device.name}: {key} of its units spreads {1e3 * value:.3f} mV, "
                                   f"past {1e3 * SPREAD_LIMIT_V:g} mV")
        if max(ratio) - min(ratio) > 1e-3 * min(ratio):
            raise OpTableError(f"{device.name}: its units have W/L from {min(ratio):.4g} to {max(ratio):.4g}")
        simulated = {key: sum(unit[key] for unit in units) for key in ("id", "gm", "gds")}
        simulated.update(vds=sum(vds) / len(vds), veff=sum(veff) / len(veff), w_over_l=ratio[0])
        predicted, source = _prediction(device, ops)
        found[device.name] = Row(device.name, len(units), simulated, predicted, source,
                                 {key: value for key, value in spread.items() if value > 0})

    order = []
    for device in devices:
        if device.name in TWINS and TWINS[device.name] in found:
            continue
        order.append(device.name)
        order += [twin for twin, first in TWINS.items() if first == device.name and twin in found]
    return [found[name] for name in order]


def largest(table, key):
    """The row with the largest deviation of a quantity, by magnitude; None without predictions."""
    predicted = [row for row in table if row.predicted is not None]
    if not predicted:
        return None
    return max(predicted, key=lambda row: abs(row.deviation(key)))


# report

def _number(value, quantity):
    value *= quantity.scale
    if quantity.volts:
        return f"{value:.4f}"
    if value == 0 or 1e-3 <= abs(value) < 1e4:
        return f"{value:.4g}"
    return f"{value:.2e}"


def _deviation(value):
    return "" if value is None else f"{value:+.1f}"


def _list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines + [""]


def render(table, origin):
    header = ["Device", "Units"]
    for quantity in QUANTITIES:
        unit = f" ({quantity.unit})" if quantity.unit else ""
        header += [f"{quantity.label}{unit}", "Predicted", "Dev. (mV)" if quantity.volts else "Dev. (%)"]
    header.append("Note")
    body = []
    for row in table:
        cells = [row.name, str(row.units)]
        for quantity in QUANTITIES:
            predicted = "" if row.predicted is None else _number(row.predicted[quantity.key], quantity)
            cells += [_number(row.simulated[quantity.key], quantity), predicted,
                      _deviation(row.deviation(quantity.key))]
        notes = []
        if row.predicted is None:
            notes.append("no prediction")
        elif row.source != row.name:
            notes.append(f"predicted as {row.source}")
        notes += [f"units spread {1e3 * value:.3f} mV in {'Vds' if key == 'vds' else 'Veff'}"
                  for key, value in row.spread.items()]
        cells.append(", ".join(notes))
        body.append(cells)

    worst = []
    for quantity in QUANTITIES:
        row = largest(table, quantity.key)
        if row is None:
            raise OpTableError("no device has a prediction")
        unit = f" {quantity.unit}" if quantity.unit else ""
        worst.append([quantity.label, row.name, _number(row.predicted[quantity.key], quantity) + unit,
                      _number(row.simulated[quantity.key], quantity) + unit,
                      f"{row.deviation(quantity.key):+.1f} {'mV' if quantity.volts else '%'}"])

    title = f"fc_ota operating points at {CORNER}"
    source = (f"The simulated values come from {origin}. They are the operating point at the op bench's "
              f"level 0 (differential output at 0 V), which the bench writes for every MOS instance to "
              f"``{DUMP}``. The predictions are the sizing's operating points at {CORNER} "
              f"(``budgets[\"{CORNER}\"][\"ops\"]`` in the sizing result).")
    method = ("Id, gm and gds are summed over the units of a device, Vds and Veff (Vgs - Vth) are given per "
              "device and W/L per unit. A series stack counts as one unit, with its Vds across the whole "
              "stack and its other figures from the device at its source end. M2, M4, M4C, M6, M8, M10, MC2 and MC4 are compared with the "
              "prediction for their twin. Both sides give PMOS values as positive magnitudes (VSD, VSG, Vth "
              "and the source-to-drain current). The sizing writes them that way, and BSIM4 in ngspice "
              "reports vds, vgs, vth and id multiplied by the device type. A deviation is the simulated value "
              "minus the predicted one, in mV for Vds and Veff and in percent of the prediction otherwise. "
              f"The units of a device must agree within {1e3 * SPREAD_LIMIT_V:g} mV in Vds and Veff, or no "
              "table is written, and a smaller spread is noted in the last column.")
    out = ["Generated by ``python -m cuplay.blocks.fc_ota.op_table`` (``make op-table``). Do not edit.", "",
           title, "=" * len(title), ""]
    for paragraph in (source, method):
        out += textwrap.wrap(paragraph, 100, break_on_hyphens=False) + [""]
    out += _list_table(header, body)
    out += ["Largest deviations", "------------------", "",
            "The largest deviation of each quantity, by magnitude, over the devices with a prediction.", ""]
    out += _list_table(["Quantity", "Device", "Predicted", "Simulated", "Deviation"], worst)
    return "\n".join(out)


# sign-off run

def simulate():
    """Run the op bench at tt_27 through sign-off from the project's root; the run's folder."""
    if not Path(COMMAND[2]).is_file():
        raise OpTableError(f"no {COMMAND[2]} here; run from the project's root")
    print(f"op_table: running {' '.join(COMMAND)}", flush=True)
    try:
        result = subprocess.run(COMMAND, capture_output=True, text=True)
    except OSError as error:
        raise OpTableError(f"{' '.join(COMMAND)}: {error}") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise OpTableError(f"{' '.join(COMMAND)} exited {result.returncode}:\n{output}")
    match = re.search(r"runs in (\S+)", output)
    if not match:
        raise OpTableError(f"{' '.join(COMMAND)} named no run folder:\n{output}")
    return Path(match.group(1)) / BENCH / CORNER


def table_from(folder, sizes):
    devices, ops = load_sizes(sizes)
    return rows(read_dump(Path(folder) / DUMP), devices, ops)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.op_table",
                                     description="Write the operating-point table of fc_ota at tt_27.")
    parser.add_argument("--out", type=Path, default=Path(OUT))
    parser.add_argument("--from", dest="folder", type=Path,
                        help="a run folder of the op bench, in place of a new sign-off run")
    parser.add_argument("--sizes", type=Path, default=Path(SIZES))
    args = parser.parse_args(argv)
    try:
        if args.folder is None:
            folder = simulate()
            origin = f"``{' '.join(COMMAND)}``, run folder ``{folder}``"
        else:
            folder = args.folder
            origin = f"the op run in ``{folder}``"
        text = render(table_from(folder, args.sizes), origin)
    except OpTableError as error:
        print(f"op_table: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"op_table: {args.out} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
