"""The noise report, doc/fc_ota_noise.rst, from one run of the noise bench with its ranked contributors."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/fc_ota.toml"
BENCH = "noise"
CORNER = "tt_27"
COMMAND = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", CORNER]
SIZING = "build/size/fc_ota.json"
CONTRIBUTIONS = "noise_contributions.raw"
FIGURES = ("vn_100k_nv", "vn_int_uv")
DUT = "xdut"
FREQUENCY = 1e5
LOWEST = 10.0
SUM_TOLERANCE = 0.01
# the printed figure carries ten digits, the file sixteen
FIGURE_TOLERANCE = 1e-6
# the sizing step's parts must give its own total this closely
PREDICTION_TOLERANCE = 1e-3
TOP = 12


class ReportError(Exception):
    pass


# run

def run_signoff(root):
    """Run the bench through sign-off in `root` and return the run folder of the corner."""
    command = " ".join(COMMAND)
    if not (root / CONFIG).is_file():
        raise ReportError(f"no {CONFIG} under {root}; run from the project root")
    try:
        result = subprocess.run(COMMAND, cwd=root, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ReportError("signoff is not on PATH") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "; ".join(output.strip().splitlines()[-3:])
        raise ReportError(f"{command} exited with {result.returncode}: {tail}")
    found = re.search(r"runs in (\S+)", output)
    if not found:
        raise ReportError(f"{command} did not name its run folder")
    folder = root / found.group(1) / BENCH / CORNER
    if not folder.is_dir():
        raise ReportError(f"{command} left no run folder {folder}")
    return folder


# run folder

def read_figures(folder):
    """The two figures of run.log; an Error line, a missing or repeated figure fails."""
    path = folder / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read the run log {path}: {error.strerror}") from error
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise ReportError(f"{path}: the run was voided: {errors[0]}")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ReportError(f"{path}: expected one {name} line, found {len(values)}")
        try:
            figures[name] = float(values[0])
        except ValueError as error:
            raise ReportError(f"{path}: {name} = {values[0]} is not a number") from error
        if not math.isfinite(figures[name]) or figures[name] <= 0:
            raise ReportError(f"{path}: {name} = {values[0]} is not a positive number")
    return figures


def _header(lines, key, path):
    for line in lines:
        if line.startswith(key + ":"):
            try:
                return int(line.split(":", 1)[1])
            except ValueError as error:
                raise ReportError(f"{path}: garbled '{key}' line") from error
    raise ReportError(f"{path}: no '{key}' line")


def read_raw(path):
    """Vector names and one {name: value} per point of an ngspice ASCII raw file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read the contributor file {path}: {error.strerror}") from error
    count = _header(lines, "No. Variables", path)
    points = _header(lines, "No. Points", path)
    if "Variables:" not in lines or "Values:" not in lines:
        raise ReportError(f"{path}: not an ASCII raw file (no Variables or Values section)")
    start = lines.index("Variables:") + 1
    names = []
    for offset, line in enumerate(lines[start:start + count]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(offset):
            raise ReportError(f"{path}: garbled variable line '{line.strip()}'")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise ReportError(f"{path}: {count} variables announced, {len(set(names))} distinct found")

    tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ReportError(f"{path}: {len(tokens)} values where {points} points of {count} need "
                          f"{points * (count + 1)}; the file is cut short or padded")
    rows = []
    for point in range(points):
        block = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if block[0] != str(point):
            raise ReportError(f"{path}: point {point} is numbered {block[0]}")
        try:
            values = [float(token) for token in block[1:]]
        except ValueError as error:
            raise ReportError(f"{path}: point {point}: {error}") from error
        bad = [name for name, value in zip(names, values) if not math.isfinite(value) or value < 0]
        if bad:
            raise ReportError(f"{path}: point {point}: {bad[0]} is negative or not a number")
        rows.append(dict(zip(names, values)))
    return names, rows


# contributors

def is_generator(name, names):
    """True for one noise generator of a device whose total is also listed (NAME.id, NAME_thermal)."""
    for position, character in enumerate(name):
        if character in "._" and name[:position] in names:
            return True
    return False


def device_of(vector):
    """The schematic device a device-total vector belongs to, and whether it lies inside the OTA.
    onoise.m.xdut.xm1_3.msky130_fd_pr__pfet_01v8 is M1, onoise_r.xdut.xrs2.xr_7.x0.rend1 is RS2."""
    found = re.fullmatch(r"onoise[._](.+)", vector)
    if not found:
        raise ReportError(f"{vector} is not a noise contribution")
    path = found.group(1).split(".")
    # ngspice puts the element's type letter in front of the instance path
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    if path[0] != DUT or len(path) < 2:
        return ".".join(path).upper(), False
    instance = path[1]
    if len(path) > 2 and instance.startswith("x"):
        instance = instance[1:]
    # units and series devices: XM3_2_4 is the fourth device of M3's second unit
    return re.sub(r"(_\d+)+$", "", instance).upper(), True


def _point(names, rows, frequency, path):
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in names:
            raise ReportError(f"{path}: no {name} vector")
    matches = [row for row in rows if abs(row["frequency"] / frequency - 1) < 1e-6]
    if len(matches) != 1:
        raise ReportError(f"{path}: expected one point at {frequency:g} Hz, found {len(matches)}")
    row = matches[0]
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if row[name] <= 0:
            raise ReportError(f"{path}: {name} is zero at {frequency:g} Hz")
    return row


def contributions(names, rows, path):
    """Input-referred noise power at 100 kHz (V^2/Hz) by schematic device, with the totals."""
    row = _point(names, rows, FREQUENCY, path)
    lowest = _point(names, rows, LOWEST, path)
    gain_squared = (row["onoise_spectrum"] / row["inoise_spectrum"]) ** 2

    listed = set(names)
    vectors = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in vectors if not is_generator(name, listed)]
    if not totals:
        raise ReportError(f"{path}: no device contributions")
    devices = {}
    for name in totals:
        device, inside = device_of(name)
        entry = devices.setdefault(device, {"name": device, "power": 0.0, "elements": 0, "inside": inside})
        entry["power"] += row[name] ** 2 / gain_squared
        entry["elements"] += 1
    total = row["inoise_spectrum"] ** 2
    ranked = sorted(devices.values(), key=lambda entry: (-entry["power"], entry["name"]))
    for entry in ranked:
        entry["share"] = entry["power"] / total
    return {"total": total, "low_density": lowest["inoise_spectrum"], "gain": math.sqrt(gain_squared),
            "devices": ranked, "vectors": len(vectors), "totals": len(totals),
            "sum_ratio": sum(entry["power"] for entry in ranked) / total}


def check_sum(result):
    """The squared contributors must add up to the total at 100 kHz."""
    if abs(result["sum_ratio"] - 1) > SUM_TOLERANCE:
        raise ReportError(f"the squared contributors add up to {result['sum_ratio']:.4f} of the total at 100 kHz, "
                          f"outside 1 +- {SUM_TOLERANCE}")


def analyse(folder):
    figures = read_figures(folder)
    path = folder / CONTRIBUTIONS
    names, rows = read_raw(path)
    result = contributions(names, rows, path)
    density = math.sqrt(result["total"]) * 1e9
    if abs(density / figures["vn_100k_nv"] - 1) > FIGURE_TOLERANCE:
        raise ReportError(f"{path} gives {density:.6g} nV/rtHz at 100 kHz where run.log prints "
                          f"{figures['vn_100k_nv']:.6g}; the file is not from this run")
    check_sum(result)
    result["figures"] = figures
    return result


# sizing prediction

def predictions(path):
    """The sizing step's parts at tt_27 referred to the input (V^2/Hz), with its total in nV/rtHz.
    Each part is one half's drain-current noise (A^2/Hz); the prediction is 2 sum / gm1^2."""
    try:
        budget = json.loads(Path(path).read_text())["budgets"][CORNER]
        parts = {name: float(value) for name, value in budget["noise_parts"].items()}
        gm = float(budget["ops"]["M1"]["gm"])
        total_nv = float(budget["noise_nv"])
    except OSError as error:
        raise ReportError(f"cannot read the sizing result {path}: {error.strerror}") from error
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReportError(f"{path}: no noise prediction at {CORNER} ({error})") from error
    if not parts or gm <= 0 or any(not math.isfinite(value) or value < 0 for value in parts.values()):
        raise ReportError(f"{path}: the noise parts or gm of M1 at {CORNER} are not usable")
    referred = {name: value / gm ** 2 for name, value in parts.items()}
    rebuilt = math.sqrt(2 * sum(referred.values())) * 1e9
    if abs(rebuilt / total_nv - 1) > PREDICTION_TOLERANCE:
        raise ReportError(f"{path}: the noise parts give {rebuilt:.4g} nV/rtHz where noise_nv is {total_nv:.4g}; "
                          f"they are no longer one half's drain-current noise over gm1^2")
    return {"parts": referred, "total_nv": total_nv, "gm": gm}


# report

def _nv(power):
    return f"{math.sqrt(power) * 1e9:.3g}"


def _share(fraction):
    return f"{100 * fraction:.3g} %"


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    lines.append("")
    return lines


def render(result, predicted, command=None, folder=None):
    figures = result["figures"]
    parts = predicted["parts"]
    devices = result["devices"]
    shown = [entry for rank, entry in enumerate(devices) if rank < TOP or entry["name"] in parts]
    rest = [entry for entry in devices if entry not in shown]
    outside = [entry["name"] for entry in devices if not entry["inside"]]

    source = f"``{command}``" if command else f"the run in ``{folder}``"
    lines = [".. Generated by cuplay.blocks.fc_ota.noise_report; do not edit.", "",
             "==============", "fc_ota noise", "==============", ""]
    lines += [
        "The noise bench holds the OTA in differential unity-gain feedback, as the op bench does, with",
        "1 pF on each output. The level source sits in series with the differential input, so ngspice's",
        "noise analysis of v(OUTP, OUTN) referred to that source gives the OTA's own input noise. The",
        "analysis runs from 10 Hz to 1 MHz at ten points per decade and keeps every device's contribution",
        f"at 100 kHz. This report reads {source}.", ""]
    lines += _table(["Figure", "Simulated", "Predicted by the sizing step"], [
        ["Input noise density at 100 kHz (``vn_100k_nv``)", f"{figures['vn_100k_nv']:.4g} nV/rtHz",
         f"{predicted['total_nv']:.4g} nV/rtHz"],
        ["Input noise density at 10 Hz", f"{result['low_density'] * 1e6:.4g} uV/rtHz", ""],
        ["Input noise from 10 Hz to 1 MHz (``vn_int_uv``)", f"{figures['vn_int_uv']:.4g} uV rms", ""],
    ])

    lines += ["Contributors at 100 kHz", "=======================", ""]
    lines += [
        "Each row is one schematic device with all of its units or segments, referred to the input",
        f"through the closed-loop gain at 100 kHz ({result['gain']:.4f}). The share is of the total noise",
        "power. The predicted column is the sizing step's part for the same device.", ""]
    rows = []
    for rank, entry in enumerate(devices, start=1):
        if entry in shown:
            guess = _nv(parts[entry["name"]]) if entry["name"] in parts else ""
            rows.append([str(rank), entry["name"], str(entry["elements"]), _nv(entry["power"]),
                         _share(entry["share"]), guess])
    if rest:
        power = sum(entry["power"] for entry in rest)
        rows.append(["", f"{len(rest)} others", str(sum(entry["elements"] for entry in rest)), _nv(power),
                     _share(power / result["total"]), ""])
    lines += _table(["Rank", "Device", "Noise elements", "nV/rtHz", "Share", "Predicted nV/rtHz"], rows)
    lines += [
        f"The squared contributors add up to {result['sum_ratio']:.6f} of the total power at 100 kHz,",
        f"inside the check's 1 % (the check passed).", ""]

    lines += ["How the contributors are grouped", "================================", ""]
    lines += [
        f"ngspice lists {result['vectors']} contributions, {result['totals']} of them device totals. The",
        "rest are the separate generators of those devices (channel thermal and flicker noise, gate",
        "current and the series resistances of each MOS device, thermal and flicker noise of each",
        "resistor), which the totals already hold, so they are left out. The units of a device",
        "(XM1_1, XM1_2 and so on for M1) are added as powers, and so are the two head resistors of",
        "every segment of each resistor chain (each section of the sense chains, RV1 and RV2).",
        "Capacitors and controlled sources have no noise."]
    if outside:
        lines += [f"Contributions from outside the OTA instance are kept under their own names: "
                  f"{', '.join(outside)}."]
    else:
        lines += ["No contribution comes from outside the OTA instance."]
    lines += [""]
    lines += [
        "Note that each segment of the kit's high-sheet-resistance poly resistor is a voltage-dependent",
        "body between two head resistors, and ngspice gives the body no noise, so a chain shows only",
        "the thermal noise of its heads."]
    if "RS" in parts:
        # a chain in sections is RS1A, RS1B and so on
        chain = [entry for entry in devices if re.fullmatch(r"RS1[A-Z]?", entry["name"])]
        added = " (its sections added)" if len(chain) > 1 else ""
        simulated = (f" against {_nv(sum(entry['power'] for entry in chain))} nV/rtHz simulated for RS1{added}"
                     if chain else "")
        lines += [f"The sizing step predicts {_nv(parts['RS'])} nV/rtHz for one whole sense chain "
                  f"({_share(parts['RS'] / result['total'])} of the total power){simulated}."]
    lines += [""]

    lines += ["Predicted parts", "===============", ""]
    lines += [
        "The sizing step gives the drain-current noise of one half of the circuit (M1, M3, M3C and M9",
        f"and one sense chain RS), so each part is referred here through gm of M1 ({predicted['gm'] * 1e6:.4g} uS)",
        "and stands for its mirror device too (M2, M4, M4C, M10 and RS2). The predicted total in the",
        "first table is the root of twice their sum.", ""]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.noise_report",
                                     description="Write the fc_ota noise report from the noise bench at tt_27.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--from", dest="folder", type=Path, default=None,
                        help="read this run folder instead of running signoff sim")
    parser.add_argument("--sizing", type=Path, default=Path(SIZING))
    args = parser.parse_args(argv)
    try:
        command = None if args.folder else " ".join(COMMAND)
        folder = args.folder or run_signoff(Path.cwd())
        result = analyse(folder)
        predicted = predictions(args.sizing)
    except ReportError as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(result, predicted, command, folder))
    top = result["devices"][0]
    print(f"noise_report: {result['figures']['vn_100k_nv']:.4g} nV/rtHz at 100 kHz, "
          f"{result['figures']['vn_int_uv']:.4g} uV rms, largest {top['name']} "
          f"({100 * top['share']:.1f} %), sum of squares {result['sum_ratio']:.4f}; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
