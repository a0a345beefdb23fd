"""The resistor-free self-biased reference of fc_ota and its direct ngspice run at each corner."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ...sizing import ngspice
from .devices import Mos

# PMOS mirror unit of the reference; the tail and the top sources repeat it
UNIT_P = (5.0, 4.0)
# NMOS mirror unit of the reference; the fixed part of each sink and the CMFB tail repeat it.
# At 2/4 um this unit's mismatch alone moved the output common mode by about 3.7 mV per mV
# of threshold, through the branch that biases the PMOS mirrors.
UNIT_N = (4.0, 8.0)
PAIR_UNITS = 2
RATIO = 8

RAMP_US = 10.0
READ_US = 60.0
TIMEOUT_SECONDS = 600


def core():
    """Reference, start-up and their nets: BIASP (PMOS mirror gate), BIASN (NMOS mirror gate)."""
    wp, lp = UNIT_P
    wn, ln = UNIT_N
    return [
        Mos("REF1", "pfet_01v8", "REFX", "REFA", "VDD", "VDD", 2.0, 8.0),
        Mos("REF2", "pfet_01v8", "REFA", "REFA", "REFX", "VDD", 2.0, 8.0),
        Mos("REF3", "pfet_01v8", "BIASN", "BIASP", "REFX", "VDD", wp, lp, PAIR_UNITS * RATIO),
        Mos("REF4", "pfet_01v8", "BIASP", "BIASP", "VDD", "VDD", wp, lp, PAIR_UNITS),
        Mos("REF5", "nfet_01v8", "BIASN", "BIASN", "VSS", "VSS", wn, ln),
        Mos("REF6", "nfet_01v8", "REFA", "BIASN", "VSS", "VSS", wn, ln),
        Mos("REF7", "nfet_01v8", "BIASP", "BIASN", "VSS", "VSS", wn, ln),
        # start-up: REFA sits high only while the loop is off, so STARTUP2 pulls START low and
        # STARTUP3 feeds BIASN; once running, STARTUP1 (a small copy) holds START at VDD_START
        Mos("STARTUP1", "pfet_01v8", "START", "BIASP", "VDD_START", "VDD_START", 0.42, 8.0),
        Mos("STARTUP2", "nfet_01v8", "START", "REFA", "BIASN", "VSS", 1.0, 2.0),
        Mos("STARTUP3", "pfet_01v8", "BIASN", "START", "VDD_START", "VDD_START", 0.42, 1.0),
    ]


@dataclass
class Run:
    corner: str
    tail_ua: float
    tail_op_ua: float
    branch_ua: float
    startup_na: float
    supply_ua: float
    nodes: dict


def deck(corner, library, tail, pair, vdd, vcm, fold, branches=(), probes=()):
    """The reference with the tail and a replica of the input pair on it, gates at VCM and
    drains held near the folding node, and the bias branches that hang on BIASP and BIASN.
    Supplies ramp from zero; read at READ_US, then op, which also gives the probed nodes."""
    lines = [f"* fc_ota reference at {corner['name']}",
             f".lib {library} {corner['process']}",
             f".temp {corner['temp']}",
             ".option method=gear",
             f"Vsupply VDD 0 pwl(0 0 {RAMP_US}u {vdd})",
             f"Vstart VDD_START 0 pwl(0 0 {RAMP_US}u {vdd})",
             "Vground VSS 0 0",
             f"Vcm VCM 0 {vcm}",
             f"Vfold FOLD 0 {fold}",
             "Vbranch BIASP_D BIASP 0",
             "Vtail TAIL_D TAIL 0"]
    for device in core():
        if device.name == "REF4":
            device = Mos(device.name, device.model, "BIASP_D", device.gate, device.source, device.body,
                         device.w, device.l, device.units)
        lines += device.spice()
    lines += Mos("TAILREF", "pfet_01v8", "TAIL_D", "BIASP", "VDD", "VDD", *UNIT_P, tail).spice()
    lines += Mos("PAIRREF", "pfet_01v8_lvt", "FOLD", "VCM", "TAIL", "TAIL", pair[0], pair[1], 2 * pair[2]).spice()
    for device in branches:
        lines += device.spice()
    lines += [".control",
              f"tran 0.05u {READ_US}u",
              "let last = length(time) - 1",
              "let tail_ua = 1e6 * i(Vtail)[last]",
              "let branch_ua = 1e6 * i(Vbranch)[last]",
              "let startup_na = -1e9 * i(Vstart)[last]",
              "let supply_ua = -1e6 * i(Vsupply)[last]",
              "let v_tail = v(TAIL)[last]",
              "let v_biasp = v(BIASP)[last]",
              "let v_biasn = v(BIASN)[last]",
              "let v_refx = v(REFX)[last]",
              "let v_refa = v(REFA)[last]",
              "let v_start = v(START)[last]",
              "print tail_ua branch_ua startup_na supply_ua v_tail v_biasp v_biasn v_refx v_refa v_start",
              f"alter Vsupply dc = {vdd}",
              f"alter Vstart dc = {vdd}",
              "op",
              "let tail_op_ua = 1e6 * i(Vtail)",
              "print tail_op_ua",
              *[f"print v({node})" for node in probes],
              ".endc", ".end"]
    return lines


FIGURES = ("tail_ua", "branch_ua", "startup_na", "supply_ua", "v_tail", "v_biasp", "v_biasn",
           "v_refx", "v_refa", "v_start", "tail_op_ua")


def parse(output, name, probes=()):
    found = {}
    for figure in FIGURES + tuple(f"v({node.lower()})" for node in probes):
        values = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(values) != 1:
            raise ngspice.SimError(f"{name}: expected one {figure} line, found {len(values)}")
        found[figure] = float(values[0])
    return found


def run_corner(corner, folder, tail, pair, vdd, vcm, fold, library, branches=(), probes=()):
    name = f"reference_{corner['name']}"
    output = ngspice.run(Path(folder) / name, deck(corner, library, tail, pair, vdd, vcm, fold, branches, probes),
                         name, TIMEOUT_SECONDS)
    values = parse(output, name, probes)
    if values["branch_ua"] < 0.01 or values["tail_op_ua"] < 0.01:
        raise ngspice.SimError(f"{name}: the reference is off (branch {values['branch_ua']:g} uA, "
                               f"tail at the operating point {values['tail_op_ua']:g} uA)")
    nodes = {key[2:]: value for key, value in values.items() if key.startswith("v_")}
    nodes.update({node.lower(): values[f"v({node.lower()})"] for node in probes})
    return Run(corner["name"], values["tail_ua"], values["tail_op_ua"], values["branch_ua"],
               values["startup_na"], values["supply_ua"], nodes)


def run_all(corners, folder, tail, pair, vdd, vcm, fold, jobs, branches=(), probes=()):
    library = ngspice.kit_library()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda corner: run_corner(corner, folder, tail, pair, vdd, vcm, fold, library,
                                                       branches, probes), corners))
    return {run.corner: run for run in runs}
