"""Direct ngspice runs of one side's sink groups at a corner: current, gm, gds and noise.

The fixed part of each sink is longer than the gm/ID tables hold, so the sizing takes its
figures from a run of the group itself at the gate voltage of the bias run and the
predicted folding node. The share group runs beside it at the gate voltage the sizing gives it."""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...sizing import ngspice

TIMEOUT_SECONDS = 300
NOISE_HZ = 100e3
STEP_V = 0.01
GROUPS = ("fixed", "share")


def deck(corner, library, groups, fold):
    """groups: {name: (Mos, gate voltage)}. Each drain sits on a source of its own at the folding
    node, and a 1 ohm transresistance turns its current into the noise analysis' output."""
    lines = [f"* fc_ota sinks at {corner['name']}", f".lib {library} {corner['process']}",
             f".temp {corner['temp']}"]
    for name, (device, gate) in groups.items():
        lines += [f"Vg_{name} G_{name} 0 {gate} ac 1", f"Vd_{name} D_{name} 0 {fold}",
                  f"H_{name} OUT_{name} 0 Vd_{name} 1"]
        moved = type(device)(device.name, device.model, f"D_{name}", f"G_{name}", "0", "0", device.w, device.l,
                             device.units, device.series)
        lines += moved.spice()
    lines += [".control", "op"]
    lines += [f"let id_{name} = -i(Vd_{name})" for name in groups]
    lines += [f"alter Vd_{name} dc = {fold + STEP_V}" for name in groups]
    lines += ["op"]
    lines += [f"let gds_{name} = (-i(Vd_{name}) - op1.id_{name}) / {STEP_V}" for name in groups]
    lines += [f"alter Vd_{name} dc = {fold}" for name in groups]
    lines += ["print " + " ".join(f"op1.id_{name} gds_{name}" for name in groups)]
    for name in groups:
        lines += [f"noise v(OUT_{name}) Vg_{name} lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f"let noise_{name} = onoise_spectrum",
                  f"let gm_{name} = onoise_spectrum / inoise_spectrum",
                  f"print noise_{name} gm_{name}",
                  "setplot op2"]
    lines += [".endc", ".end"]
    return lines


def parse(output, name, groups):
    found = {}
    for group in groups:
        for key in ("id", "gds", "noise", "gm"):
            values = re.findall(rf"^(?:\S+\.)*{key}_{group}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
            if len(values) != 1:
                raise ngspice.SimError(f"{name}: expected one {key}_{group} line, found {len(values)}")
            try:
                value = float(values[0])
            except ValueError as error:
                raise ngspice.SimError(f"{name}: {key}_{group} is {values[0]!r}") from error
            found.setdefault(group, {})[key] = value
        if not found[group]["id"] > 0 or not found[group]["gm"] > 0:
            raise ngspice.SimError(f"{name}: the {group} group carries no current")
        # noise is the drain current's density; keep the power
        found[group]["noise"] = found[group]["noise"] ** 2
    return found


def run_corner(corner, folder, groups, fold, library):
    name = f"sinks_{corner['name']}"
    output = ngspice.run(Path(folder) / name, deck(corner, library, groups, fold), name, TIMEOUT_SECONDS)
    return parse(output, name, groups)


def run_all(corners, folder, groups_of, folds, jobs):
    """groups_of(corner name) gives that corner's groups; folds maps a corner name to its node."""
    library = ngspice.kit_library()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: run_corner(corner, folder, groups_of(corner["name"]),
                                                        folds[corner["name"]], library), corners))
    return {corner["name"]: result for corner, result in zip(corners, found)}
