"""gm/ID sizing of fc_ota from the lookup tables, and its budget at every corner."""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ...sizing import lut, mismatch, ngspice
from . import reference, report, sinks, spec
from .devices import Chain, Mim, Mos, record

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

DESIGN_CORNER = "tt_27"

# res_xhigh_po segment of the sense chain cell: ngspice op of res_sense_w0p35 with the combined
# library, 94.58 MOhm over 282 segments; the model lumps 0.74 fF at each segment end
SEGMENT_OHM = 94.58e6 / 282
SEGMENT_END_F = 0.74e-15
RESISTOR_UM2_PER_MOHM = 110.0
# drain junction per um of width, which the schematic's devices (no AD, PD) leave out: the kit's
# zero-bias area capacitance (nsd 1.35, psd 0.74 fF/um2) over a 0.29 um drain strip
JUNCTION_F_PER_UM = {"n": 1.35e-15 * 0.29, "p": 0.74e-15 * 0.29}
NODE_WIRING_F = 20e-15
# Slew load besides the output's own: the schematic runs of the 13-finger 0.5 um pair and of the
# 12-finger 1 um pair slewed alike (1.33 pF at ss_m40), which is the load without the input gate
# plus 0.16 to 0.19 pF at ss_m40, tt_27 and fs_125. The pair's body is the tail node, which
# follows the gates during a slew, so the gate is left out and this figure added.
SLEW_EXTRA_F = 0.18e-12
MIM_F_PER_UM2 = 2.0e-15
# the kit's res_xhigh_po temperature coefficients, which ngspice drops (tnom 25 C)
RESISTOR_TC = (-2.47e-3, 2.7e-6)

# procedure choices
PAIR_L, PAIR_FINGER = 1.0, 6.0
# share of the offset row's variance left to the input pair; its area follows from the kit's
# mismatch coefficient
PAIR_OFFSET_VARIANCE = 0.85
CASCODE_N_L, CASCODE_N_GM_ID = 4.0, 20.0
CASCODE_P_L, CASCODE_P_GM_ID = 1.0, 15.0
FINGER = 2.0
LVT_FINGER = 6.0
FOLD_HOT = 0.30            # folding node held under the reference run's pair replica
# Sinks in strong inversion. The fixed part of each sink is 16 units of 0.5/16 um nfet, mirrored
# from BIASS, a diode of two such units fed by four PMOS units from BIASP. Series stacks of 8 um
# devices were quieter in the kit's models (16.6 against 24.3 nV/rtHz at the input for one side,
# 2.67 uA, tt_27), but a diode of stacked devices stalled the power-up transient at ss_125 and
# sf_27, and the diode must be the sinks' own unit. The CMFB share is a shorter 0.5/8 um unit,
# because its gates and those of the CMFB diode load CMFB_OUT.
SINK_UNIT = (0.5, 16.0, 1)
BIASS_FEED, BIASS_UNITS = 4, 2
SHARE_UNIT = (0.5, 8.0)
# The share's nominal current is 8/5 of the diode's 8 PMOS units, 12.8 of the 44 each sink needs;
# the fixed part takes the rest, rounded to whole units.
SHARE_UNITS, CMFB_DIODE_UNITS = 8, 5
CMFB_TAIL_UNITS = 2        # NMOS units from BIASN
CMFB_MIRROR = 4
CMFB_LOAD = (2.0, 2.0)
# CMFB pair in weak inversion, so its tail keeps its VDS and the error stays small; at
# 0.42/4 um the tail sat at 0.15 to 0.27 V and the common-mode error reached 17 mV
CMFB_PAIR = (4.0, 4.0)
# Cascode gates from one strong-inversion diode each, of the cascode's own kind, so that the
# folding node and the top node follow an overdrive voltage, not a threshold, over the corners.
# VBN: two PMOS units into 0.45/20 um x 2 in series. A diode of three or four such devices in
# series stalled the power-up transient at fs_27 and fs_125 (no 2 us of it in 90 s, where the
# two-device diode ran 10 us in 7 s), and 0.42 um at 20 um is the bin that fails at ss. One
# device this long would leave the folding node about 0.15 V lower.
# VBP: half an NMOS unit into 0.6/8 um x 2 of lvt, which leaves the top sources 0.18 to
# 0.31 V (tables, the 15 corners).
VBN_FEED, VBN_DIODE = 2, (0.45, 20.0, 2)
VBP_FEED_W, VBP_DIODE = 2.0, (0.6, 8.0, 2)
BIAS_PROBES = ("BIASS", "VBN", "VBP")
TAIL_STEP = 4              # keeps the top sources and both sink parts whole
PASSES = 3
GAIN_SEGMENTS_MAX = 600
AREA_FACTOR = 3.0          # diffusion, contacts and wiring around each gate
# drain-source voltage a weak-inversion cascode needs for its output resistance, over its
# table vdsat, in thermal voltages; the swing estimate stops each output there
CASCODE_UT = 4.0


class SizingError(Exception):
    pass


@dataclass
class Context:
    design: spec.Design
    limits: spec.Limits
    tables: dict
    corners: list


def _tables(corners, folder):
    return {corner["name"]: {name: lut.load(name, corner["name"], folder) for name in lut.DEVICES}
            for corner in corners}


# bias points

def _point(table, l, vds, vsb, vgs):
    """Table quantities at a bias; below the table's VGS = 0 (a fast lvt device at 125 C conducts
    there) the current is carried down exponentially at the slope found at VGS = 0."""
    if vgs >= 0:
        return table.at(l=l, vds=vds, vsb=vsb, vgs=vgs)
    point = dict(table.at(l=l, vds=vds, vsb=vsb, vgs=0.0))
    point["id_w"] *= math.exp(point["gm_id"] * vgs)
    point["vgs"] = vgs
    return point


def _vgs(table, l, vds, vsb, current, w):
    bottom = table.at(l=l, vds=vds, vsb=vsb, vgs=0.0)
    if current / w < bottom["id_w"]:
        return math.log(current / w / bottom["id_w"]) / bottom["gm_id"]
    return table.at(l=l, vds=vds, vsb=vsb, id_w=current / w)["vgs"]


def _diode(table, l, w, current, vsb=0.0):
    vgs = 0.6
    for _ in range(30):
        new = _vgs(table, l, min(max(vgs, 0.05), 1.8), vsb, current, w)
        if abs(new - vgs) < 1e-5:
            return new
        vgs = new
    raise SizingError(f"diode of {table.device} (l = {l} um) found no bias at {current:g} A")


def _op(table, name, mos, vds, vsb, vgs, current=None):
    """Operating point of a device group; id from the table unless `current` is given."""
    point = _point(table, mos.l, vds, vsb, vgs)
    w = mos.w_total
    scale = 1.0 if current is None else current / (point["id_w"] * w)
    drain = point["id_w"] * w * scale
    gm = point["gm_id"] * drain
    return {"name": name, "model": mos.model, "w": mos.w, "l": mos.l, "units": mos.units,
            "w_over_l": w / mos.l, "vds": vds, "vgs": vgs, "vth": point["vth"], "veff": vgs - point["vth"],
            "vdsat": point["vdsat"], "id": drain, "gm": gm, "gds": gm / point["gm_gds"],
            "cgg": point["cgg_w"] * w * scale, "cdd": point["cdd_w"] * w * scale,
            "vsb": vsb, "gm_id": point["gm_id"], "table_w": table.w}


def _gmb(table, mos, vds, vsb, vgs, drain):
    low, high = max(vsb - 0.05, 0.0), min(vsb + 0.05, table.vsb[-1])
    below = _point(table, mos.l, vds, low, vgs)["id_w"]
    above = _point(table, mos.l, vds, high, vgs)["id_w"]
    nominal = _point(table, mos.l, vds, vsb, vgs)["id_w"]
    return drain * (below - above) / (high - low) / nominal


def _noise(table, mos, vds, vsb, vgs, drain):
    """Drain-current noise at 100 kHz (A^2/Hz) of a device group at its bias."""
    vds = min(max(vds, table.noise_vds[0]), table.noise_vds[-1])
    point = table.noise(l=mos.l, vds=vds, vsb=vsb, vgs=max(vgs, 0.0))
    nominal = _point(table, mos.l, vds, vsb, max(vgs, 0.0))["id_w"] * mos.w_total
    scale = drain / nominal
    return (point["sth_w"] + point["sfl_w"][-1]) * mos.w_total * scale


def _ratio_clm(table, l, vgs, vds, vds_reference):
    return (table.at(l=l, vds=vds, vsb=0, vgs=vgs)["id_w"]
            / table.at(l=l, vds=vds_reference, vsb=0, vgs=vgs)["id_w"])


# devices

def bias_branches():
    """The sink and cascode bias branches, which hang on BIASP and BIASN only."""
    wp, lp = reference.UNIT_P
    ln = reference.UNIT_N[1]
    sw, sl, ss = SINK_UNIT
    return [
        Mos("MS1", "pfet_01v8", "BIASS", "BIASP", "VDD", "VDD", wp, lp, BIASS_FEED),
        Mos("MS0", "nfet_01v8", "BIASS", "BIASS", "VSS", "VSS", sw, sl, BIASS_UNITS, ss),
        Mos("MB0", "pfet_01v8", "VBN", "BIASP", "VDD", "VDD", wp, lp, VBN_FEED),
        Mos("MB1", "nfet_01v8", "VBN", "VBN", "VSS", "VSS", VBN_DIODE[0], VBN_DIODE[1], 1, VBN_DIODE[2]),
        Mos("MB3", "pfet_01v8_lvt", "VBP", "VBP", "VDD", "VDD", VBP_DIODE[0], VBP_DIODE[1], 1, VBP_DIODE[2]),
        Mos("MB5", "nfet_01v8", "VBP", "BIASN", "VSS", "VSS", VBP_FEED_W, ln),
    ]


def devices(sizes):
    """Every device of the OTA from the sizes; the netlist writer takes this list as it is."""
    wp, lp = reference.UNIT_P
    wn, ln = reference.UNIT_N
    n0 = sizes["tail_units"]
    pair, ncas, pcas = sizes["pair_fingers"], sizes["cascode_n_fingers"], sizes["cascode_p_fingers"]
    sw, sl, ss = SINK_UNIT
    hw, hl = SHARE_UNIT
    found = [Mos("M0", "pfet_01v8", "TAIL", "BIASP", "VDD", "VDD", wp, lp, n0)]
    for side, (inp, fold, top, out) in enumerate((("INP", "FOLD1", "TOP1", "OUTN"), ("INN", "FOLD2", "TOP2", "OUTP"))):
        k = side + 1
        found += [
            Mos(f"M{k}", "pfet_01v8_lvt", fold, inp, "TAIL", "TAIL", PAIR_FINGER, PAIR_L, pair),
            Mos(f"M{k + 2}", "nfet_01v8", fold, "BIASS", "VSS", "VSS", sw, sl, sizes["fixed_units"], ss),
            Mos(f"M{k + 2}C", "nfet_01v8", fold, "CMFB_IN", "VSS", "VSS", hw, hl, sizes["share_units"]),
            Mos(f"M{k + 4}", "nfet_01v8", out, "VBN", fold, "VSS", FINGER, CASCODE_N_L, ncas),
            Mos(f"M{k + 6}", "pfet_01v8_lvt", out, "VBP", top, top, LVT_FINGER, CASCODE_P_L, pcas),
            Mos(f"M{k + 8}", "pfet_01v8", top, "BIASP", "VDD", "VDD", wp, lp, n0 // 2),
        ]
    found += [
        Mos("MC0", "nfet_01v8", "CMT", "BIASN", "VSS", "VSS", wn, ln, CMFB_TAIL_UNITS),
        Mos("MC1", "nfet_01v8", "CM1", "SENSE", "CMT", "VSS", sizes["cmfb_pair_w"], sizes["cmfb_pair_l"]),
        Mos("MC2", "nfet_01v8", "CM2", "VCM", "CMT", "VSS", sizes["cmfb_pair_w"], sizes["cmfb_pair_l"]),
        Mos("MC3", "pfet_01v8", "CM1", "CM1", "VDD", "VDD", *CMFB_LOAD),
        Mos("MC4", "pfet_01v8", "CM2", "CM2", "VDD", "VDD", *CMFB_LOAD),
        Mos("MC5", "pfet_01v8", "CMFB_OUT", "CM1", "VDD", "VDD", *CMFB_LOAD, CMFB_MIRROR),
        Mos("MC6", "nfet_01v8", "CMFB_OUT", "CMFB_OUT", "VSS", "VSS", hw, hl, sizes["cmfb_diode_units"]),
    ]
    found += bias_branches()
    found += reference.core()
    # chains, then capacitors: ngspice's dc solves are sensitive to the instance order, and of
    # the orders tried this one solved the swing bench's operating points fastest
    sense = sense_network(sizes)
    found += [device for device in sense if isinstance(device, Chain)]
    found += [Chain("RV1", "VDD", "VCM", "VSS", sizes["divider_segments"], "fc_ota_rdiv"),
              Chain("RV2", "VCM", "VSS", "VSS", sizes["divider_segments"], "fc_ota_rdiv")]
    return found + [device for device in sense if not isinstance(device, Chain)]


def sense_network(sizes):
    """Each sense chain in equal sections, one bypass capacitor across each: RS1A and CS1A from
    OUTP to the tap SP1, then RS1B and CS1B on to SENSE; one section keeps the names RS1 and CS1."""
    sides = sizes["bypass_sides"]
    count = len(sides)
    if sizes["sense_segments"] % count:
        raise SizingError(f"{sizes['sense_segments']} sense segments do not split into {count} sections")
    per = sizes["sense_segments"] // count
    found = []
    for side, out in (("1", "OUTP"), ("2", "OUTN")):
        taps = [out] + [f"S{out[-1]}{k}" for k in range(1, count)] + ["SENSE"]
        for k, length in enumerate(sides):
            tag = side + (chr(ord("A") + k) if count > 1 else "")
            found += [Chain(f"RS{tag}", taps[k], taps[k + 1], "VSS", per, "fc_ota_rsense"),
                      Mim(f"CS{tag}", taps[k], taps[k + 1], length, length)]
    return found


def ladder_gain(caps, tap, load):
    """High-frequency gain of a series-capacitor ladder from its driven end: caps from that end,
    `tap` to ground at each inner node and `load` at the far end."""
    seen = load
    gain = 1.0
    for k in range(len(caps) - 1, -1, -1):
        gain *= caps[k] / (caps[k] + seen)
        through = caps[k] * seen / (caps[k] + seen)
        seen = tap + through
    return gain


# one corner

def _bias(ctx, corner, run, sizes):
    """Branch currents and the folding and top nodes at one corner, from the bias run's nodes."""
    design = ctx.design
    tables = ctx.tables[corner]
    tn, tp, tl = tables["nfet_01v8"], tables["pfet_01v8"], tables["pfet_01v8_lvt"]
    group = {device.name: device for device in devices(sizes) if isinstance(device, Mos)}
    vdd, vcm = design.supply_v, design.vcm_v
    biasp = run.nodes["biasp"]
    unit_n = run.branch_ua * 1e-6
    unit_p = unit_n / reference.PAIR_UNITS
    vsg_mirror = vdd - biasp

    # top sources under the VBP diode's gate
    top = sizes["tail_units"] // 2 * unit_p
    y = vdd - 0.3
    for _ in range(20):
        vsg7 = _vgs(tl, CASCODE_P_L, max(y - vcm, 0.05), 0.0, top, group["M7"].w_total)
        y = run.nodes["vbp"] + vsg7
        top = sizes["tail_units"] // 2 * unit_p * _ratio_clm(tp, reference.UNIT_P[1], vsg_mirror, vdd - y, vsg_mirror)

    # folding node under the VBN diode's gate
    fold = FOLD_HOT
    for _ in range(40):
        vgs5 = _vgs(tn, CASCODE_N_L, vcm - fold, fold, top, group["M5"].w_total)
        fold = 0.5 * fold + 0.5 * max(run.nodes["vbn"] - vgs5, 0.02)

    # the share carries what the pair and the top source leave to it over the fixed part's mirror ratio
    fixed = sizes["fixed_units"] * BIASS_FEED * unit_p / BIASS_UNITS
    share = run.tail_ua * 1e-6 / 2 + top - fixed
    if share <= 0:
        raise SizingError(f"{corner}: the fixed part of the sinks carries more than the branch needs")
    vgs_share = _vgs(tn, SHARE_UNIT[1], fold, 0.0, share, group["M3C"].w_total)
    return {"top": top, "y": y, "vsg7": vsg7, "fold": fold, "vgs5": vgs5, "fixed": fixed, "share": share,
            "vgs_share": vgs_share, "unit_n": unit_n, "unit_p": unit_p}


def sink_groups(sizes, run, bias):
    """One side's fixed part and share, at the gates the sinks run holds them."""
    group = {device.name: device for device in devices(sizes) if isinstance(device, Mos)}
    return {"fixed": (group["M3"], run.nodes["biass"]), "share": (group["M3C"], bias["vgs_share"])}


def evaluate(ctx, corner, run, sizes, sink_run):
    """Budget and device operating points at one corner, with the reference's and the sinks' runs."""
    design = ctx.design
    tables = ctx.tables[corner]
    tn, tp, tl = tables["nfet_01v8"], tables["pfet_01v8"], tables["pfet_01v8_lvt"]
    group = {device.name: device for device in devices(sizes) if isinstance(device, Mos)}
    vdd, vcm = design.supply_v, design.vcm_v
    biasp, biasn = run.nodes["biasp"], run.nodes["biasn"]
    tail = run.tail_ua * 1e-6
    vsg_mirror = vdd - biasp
    bias = _bias(ctx, corner, run, sizes)
    unit_n, unit_p = bias["unit_n"], bias["unit_p"]
    top, y, vsg7, fold, vgs5 = bias["top"], bias["y"], bias["vsg7"], bias["fold"], bias["vgs5"]
    ops = {}

    # input pair
    half = tail / 2
    source = vcm + 0.5
    for _ in range(20):
        vsg1 = _vgs(tl, PAIR_L, source - fold, 0.0, half, group["M1"].w_total)
        source = vcm + vsg1

    # sinks: the fixed part as run, the share carries the rest
    fixed_run, share_run = sink_run["fixed"], sink_run["share"]
    fixed = fixed_run["id"]
    share = half + top - fixed
    if share <= 0:
        raise SizingError(f"{corner}: the fixed part of the sinks carries more than the branch needs")
    vgs_share = _vgs(tn, SHARE_UNIT[1], fold, 0.0, share, group["M3C"].w_total)

    # CMFB amplifier
    cmt = vcm - 0.5
    for _ in range(20):
        current_c = (tn.at(l=group["MC0"].l, vds=max(cmt, 0.05), vsb=0, vgs=biasn)["id_w"]
                     * group["MC0"].w_total)
        vsg_c3 = _diode(tp, CMFB_LOAD[1], CMFB_LOAD[0], current_c / 2)
        vgs_c = _vgs(tn, group["MC1"].l, vdd - vsg_c3 - cmt, cmt, current_c / 2, group["MC1"].w_total)
        cmt = vcm - vgs_c
    diode_current = CMFB_MIRROR * current_c / 2
    vgs6 = _diode(tn, group["MC6"].l, group["MC6"].w_total, diode_current)
    nominal_share = (diode_current * group["M3C"].units / group["MC6"].units
                     * _ratio_clm(tn, group["MC6"].l, vgs6, fold, vgs6))

    # operating points from the tables; M3, MS0, MB1 and MB3 are longer than they hold
    current_bn = VBN_FEED * unit_p
    current_bp = VBP_FEED_W / reference.UNIT_N[0] * unit_n
    current_bs = BIASS_FEED * unit_p
    ops["M0"] = _op(tp, "M0", group["M0"], vdd - source, 0.0, vsg_mirror, current=tail)
    ops["M1"] = _op(tl, "M1", group["M1"], source - fold, 0.0, vsg1, current=half)
    ops["M3C"] = _op(tn, "M3C", group["M3C"], fold, 0.0, vgs_share, current=share)
    ops["M5"] = _op(tn, "M5", group["M5"], vcm - fold, fold, vgs5, current=top)
    ops["M7"] = _op(tl, "M7", group["M7"], y - vcm, 0.0, vsg7, current=top)
    ops["M9"] = _op(tp, "M9", group["M9"], vdd - y, 0.0, vsg_mirror, current=top)
    ops["MC0"] = _op(tn, "MC0", group["MC0"], cmt, 0.0, biasn, current=current_c)
    ops["MC1"] = _op(tn, "MC1", group["MC1"], vdd - vsg_c3 - cmt, cmt, vgs_c, current=current_c / 2)
    ops["MC3"] = _op(tp, "MC3", group["MC3"], vsg_c3, 0.0, vsg_c3, current=current_c / 2)
    ops["MC5"] = _op(tp, "MC5", group["MC5"], vdd - vgs6, 0.0, vsg_c3, current=diode_current)
    ops["MC6"] = _op(tn, "MC6", group["MC6"], vgs6, 0.0, vgs6, current=diode_current)
    ops["MS1"] = _op(tp, "MS1", group["MS1"], vdd - run.nodes["biass"], 0.0, vsg_mirror, current=current_bs)
    ops["MB0"] = _op(tp, "MB0", group["MB0"], vdd - run.nodes["vbn"], 0.0, vsg_mirror, current=current_bn)
    ops["MB5"] = _op(tn, "MB5", group["MB5"], run.nodes["vbp"], 0.0, biasn, current=current_bp)
    refx, refa = run.nodes["refx"], run.nodes["refa"]
    ops["REF1"] = _op(tp, "REF1", group["REF1"], vdd - refx, 0.0, vdd - refa, current=2 * unit_n)
    ops["REF2"] = _op(tp, "REF2", group["REF2"], refx - refa, vdd - refx, refx - refa, current=unit_n)
    ops["REF3"] = _op(tp, "REF3", group["REF3"], refx - biasn, vdd - refx, refx - biasp, current=unit_n)
    ops["REF4"] = _op(tp, "REF4", group["REF4"], vsg_mirror, 0.0, vsg_mirror, current=unit_n)
    ops["REF5"] = _op(tn, "REF5", group["REF5"], biasn, 0.0, biasn, current=unit_n)
    ops["REF6"] = _op(tn, "REF6", group["REF6"], refa, 0.0, biasn, current=unit_n)
    ops["REF7"] = _op(tn, "REF7", group["REF7"], biasp, 0.0, biasn, current=unit_n)

    # load
    end = SEGMENT_END_F
    sections = [value * 1e-15 for value in design.bypass_ff]
    # the ladder in series loads each output, SENSE being the differential ground
    bypass = 1 / sum(1 / value for value in sections)
    load = (design.load_pf * 1e-12 + bypass + design.wiring_pf * 1e-12 + end
            + ops["M1"]["cgg"] + ops["M5"]["cdd"] + ops["M7"]["cdd"])
    slew_load = load - ops["M1"]["cgg"] + SLEW_EXTRA_F

    # speed
    gm1 = ops["M1"]["gm"]
    ugb = gm1 / (2 * math.pi * load)
    slew = tail / slew_load
    gmb5 = _gmb(tn, group["M5"], vcm - fold, fold, vgs5, top)
    junction = (JUNCTION_F_PER_UM["p"] * group["M1"].w_total
                + JUNCTION_F_PER_UM["n"] * (group["M3"].w_total + group["M3C"].w_total + group["M5"].w_total))
    fold_cap = ops["M1"]["cdd"] + ops["M3C"]["cdd"] + ops["M5"]["cgg"] + junction + NODE_WIRING_F
    fold_pole = (ops["M5"]["gm"] + gmb5) / (2 * math.pi * fold_cap)
    pm = 90 - math.degrees(math.atan(ugb / fold_pole))

    # gain
    g_fold = ops["M1"]["gds"] + fixed_run["gds"] + ops["M3C"]["gds"]
    g_in = ops["M5"]["gm"] + gmb5 + ops["M5"]["gds"]
    r_down = (1 + g_in / g_fold) / ops["M5"]["gds"]
    r_up = (1 + (ops["M7"]["gm"] + ops["M7"]["gds"]) / ops["M9"]["gds"]) / ops["M7"]["gds"]
    r_out = 1 / (1 / r_down + 1 / r_up)
    gm_eff = gm1 * g_in / (g_fold + g_in)
    sense = sizes["sense_segments"] * SEGMENT_OHM
    gain = 20 * math.log10(gm_eff / (1 / r_out + 1 / sense))
    delta = tn.temp - 25
    silicon = 1 + RESISTOR_TC[0] * delta + RESISTOR_TC[1] * delta ** 2
    gain_tc = 20 * math.log10(gm_eff / (1 / r_out + 1 / (sense * silicon)))

    # swing: each output stops where its cascode runs out of headroom
    thermal = BOLTZMANN * (tn.temp + 273.15) / CHARGE
    headroom5 = ops["M5"]["vdsat"] + CASCODE_UT * thermal
    headroom7 = ops["M7"]["vdsat"] + CASCODE_UT * thermal
    out_low, out_high = fold + headroom5, y - headroom7
    swing = 2 * (out_high - out_low)

    # supply; the reference run's supply holds the bias branches too
    reference_ua = run.supply_ua - run.tail_ua
    overhead = reference_ua * 1e-6 + current_c + diode_current
    divider = design.supply_v / (2 * sizes["divider_segments"] * SEGMENT_OHM)
    startup = run.startup_na * 1e-9
    supply = tail + 2 * top + overhead + divider + startup
    supply_tc = supply - divider + divider / silicon

    # tail window
    margins = design.margins
    slew_min = ctx.limits.bound("step_large.sr_vus", "min") * 1e6
    ugb_min = ctx.limits.bound("loop_dm.ugb_mhz", "min") * 1e6
    supply_max = ctx.limits.bound("op.idd_ua", "max") * 1e-6
    floor_slew = slew_min * (1 + margins.slew_pct / 100) * slew_load
    floor_ugb = 2 * 2 * math.pi * ugb_min * (1 + margins.bandwidth_pct / 100) * load / ops["M1"]["gm_id"]
    ceiling = ((supply_max - margins.supply_current_ua * 1e-6 - divider - startup)
               / (1 + (2 * top + overhead) / tail))

    # CMFB loop
    gm_c = ops["MC1"]["gm"]
    clm_share = nominal_share / (diode_current * group["M3C"].units / group["MC6"].units)
    transconductance_cm = gm_c / 2 * CMFB_MIRROR * group["M3C"].units / group["MC6"].units * clm_share
    out_cap = ops["MC6"]["cgg"] + 2 * ops["M3C"]["cgg"] + ops["MC6"]["cdd"] + ops["MC5"]["cdd"]
    pole_out = ops["MC6"]["gm"] / (2 * math.pi * out_cap)
    load_cap = ops["MC3"]["cgg"] + ops["MC5"]["cgg"] + ops["MC1"]["cdd"] + ops["MC3"]["cdd"]
    pole_load = ops["MC3"]["gm"] / (2 * math.pi * load_cap)
    # both sides in parallel: each carries half of SENSE's load, and two segment ends at each tap
    sense_cap = ops["MC1"]["cgg"] + 2 * end
    divider_hf = ladder_gain(sections, 2 * end, sense_cap / 2)
    cm_load = design.load_pf * 1e-12 + design.wiring_pf * 1e-12 + end + ops["M5"]["cdd"] + ops["M7"]["cdd"]
    ugb_cm = transconductance_cm * divider_hf / (2 * math.pi * cm_load)
    pm_cm = 90 - math.degrees(math.atan(ugb_cm / pole_out)) - math.degrees(math.atan(ugb_cm / pole_load))
    vocm_error = (nominal_share - share) / transconductance_cm

    # noise at 100 kHz, referred to the differential input; the share's run noise scales with its current
    kt = BOLTZMANN * (tn.temp + 273.15)
    noise_parts = {
        "M1": _noise(tl, group["M1"], source - fold, 0.0, vsg1, half),
        "M3": fixed_run["noise"],
        "M3C": share_run["noise"] * share / share_run["id"],
        "M9": _noise(tp, group["M9"], vdd - y, 0.0, vsg_mirror, top),
        "RS": 4 * kt / sense,
    }
    noise = math.sqrt(2 * sum(noise_parts.values()) / gm1 ** 2)

    # tripled tail: the CMFB raises the sinks as far as the steered pair allows
    share_max = CMFB_MIRROR * current_c * group["M3C"].units / group["MC6"].units * clm_share
    core_wanted = 3 * tail + 2 * top
    core_max = 2 * (fixed + share_max)
    if core_wanted <= core_max:
        diode_patched = (core_wanted / 2 - fixed) / share_max * CMFB_MIRROR * current_c
        core = core_wanted
    else:
        diode_patched = CMFB_MIRROR * current_c
        core = core_max
    patched = core + overhead - diode_current + diode_patched + divider + startup

    return {
        "corner": corner,
        "tail_ua": tail * 1e6, "tail_op_ua": run.tail_op_ua, "reference_ua": reference_ua,
        "startup_na": run.startup_na, "top_ua": top * 1e6, "fixed_ua": fixed * 1e6, "share_ua": share * 1e6,
        "floor_slew_ua": floor_slew * 1e6, "floor_ugb_ua": floor_ugb * 1e6, "ceiling_ua": ceiling * 1e6,
        "load_pf": load * 1e12, "slew_load_pf": slew_load * 1e12, "gate_ff": ops["M1"]["cgg"] * 1e15,
        "end_ff": end * 1e15, "slew_vus": slew * 1e-6, "ugb_mhz": ugb * 1e-6, "gm_id_pair": ops["M1"]["gm_id"],
        "supply_ua": supply * 1e6, "supply_tc_ua": supply_tc * 1e6, "overhead_ua": overhead * 1e6,
        "r_out_mohm": r_out * 1e-6, "r_down_mohm": r_down * 1e-6, "r_up_mohm": r_up * 1e-6,
        "gain_db": gain, "gain_tc_db": gain_tc, "resistor_tc": silicon, "fold_pole_mhz": fold_pole * 1e-6, "pm_deg": pm,
        "noise_nv": noise * 1e9, "noise_parts": {key: value for key, value in noise_parts.items()},
        "swing_vpp": swing, "out_low_v": out_low, "out_high_v": out_high,
        "sinks": {name: {"id_ua": figures["id"] * 1e6, "gm_us": figures["gm"] * 1e6, "gds_ns": figures["gds"] * 1e9,
                         "noise_nv": math.sqrt(figures["noise"]) / gm1 * 1e9} for name, figures in sink_run.items()},
        "cm_pole_mhz": pole_out * 1e-6, "cm_load_pole_mhz": pole_load * 1e-6, "cm_ugb_mhz": ugb_cm * 1e-6,
        "cm_pm_deg": pm_cm, "vocm_error_mv": vocm_error * 1e3, "tripled_ua": patched * 1e6,
        "nodes": {"TAIL": source, "FOLD": fold, "TOP": y, "VBN": run.nodes["vbn"], "VBP": run.nodes["vbp"],
                  "BIASS": run.nodes["biass"], "BIASP": biasp, "BIASN": biasn, "REFX": refx, "REFA": refa,
                  "CMT": cmt, "CM1": vdd - vsg_c3, "CMFB_OUT": vgs6, "TAIL_RUN": run.nodes["tail"]},
        "ops": ops,
    }


# sizes at the design corner

def _pair_budget_mv(limits):
    """The sigma of the pair's difference that the offset row leaves to it, in mV."""
    return math.sqrt(PAIR_OFFSET_VARIANCE) * limits.statistic("op.vos_mv", "max", "sigma")


def pair_fingers(limits, coefficient):
    """Fewest pair fingers whose threshold mismatch keeps the pair inside its share of the offset
    row: the difference of the two devices has sqrt(2) times the sigma of one."""
    sigma = _pair_budget_mv(limits) * 1e-3 / math.sqrt(2)
    area = (coefficient / sigma) ** 2
    return math.ceil(area / (PAIR_FINGER * PAIR_L) - 1e-9)


def pair_offset(limits, coefficient, fingers):
    """The pair's difference sigma in mV with its budget from the offset row."""
    sigma = math.sqrt(2) * mismatch.group_sigma(coefficient, "pfet_01v8_lvt", PAIR_FINGER, PAIR_L, fingers)
    return {"finger_w": PAIR_FINGER, "finger_l": PAIR_L, "pair_sigma_mv": sigma * 1e3,
            "budget_mv": _pair_budget_mv(limits)}


def share_nominal_units():
    """The share's nominal current in PMOS units: the CMFB diode takes the mirrored half of the
    CMFB tail, and the share is SHARE_UNITS to CMFB_DIODE_UNITS of it."""
    diode = CMFB_MIRROR * CMFB_TAIL_UNITS * reference.PAIR_UNITS / 2
    return diode * SHARE_UNITS / CMFB_DIODE_UNITS


def choose(ctx, run, tail_units):
    design = ctx.design
    tables = ctx.tables[DESIGN_CORNER]
    tn, tl = tables["nfet_01v8"], tables["pfet_01v8_lvt"]
    unit_n = run.branch_ua * 1e-6
    unit_p = unit_n / reference.PAIR_UNITS
    top = tail_units // 2 * unit_p

    ncas = tn.at(l=CASCODE_N_L, vds=0.4, vsb=0.4, gm_id=CASCODE_N_GM_ID)
    ncas_fingers = max(1, round(top / ncas["id_w"] / FINGER))
    pcas = tl.at(l=CASCODE_P_L, vds=0.4, vsb=0.4, gm_id=CASCODE_P_GM_ID)
    pcas_fingers = max(1, round(top / pcas["id_w"] / LVT_FINGER))

    # each sink takes tail_units PMOS units (half the tail and a top source); a fixed unit takes
    # BIASS_FEED / BIASS_UNITS of them
    per_unit = BIASS_FEED / BIASS_UNITS
    fixed_units = round((tail_units - share_nominal_units()) / per_unit)

    return {
        "tail_units": tail_units, "pair_fingers": pair_fingers(ctx.limits, ctx.coefficients["pfet_01v8_lvt"]),
        "cascode_n_fingers": ncas_fingers, "cascode_p_fingers": pcas_fingers,
        "fixed_units": fixed_units, "share_units": SHARE_UNITS, "cmfb_diode_units": CMFB_DIODE_UNITS,
        "cmfb_pair_w": CMFB_PAIR[0], "cmfb_pair_l": CMFB_PAIR[1],
        "sense_segments": ctx.sense_segments, "divider_segments": _divider_segments(design),
        "bypass_sides": [round(math.sqrt(value * 1e-15 / MIM_F_PER_UM2) / 0.005) * 0.005 for value in design.bypass_ff],
    }


def _divider_segments(design):
    total = design.supply_v / (design.divider_na * 1e-9)
    return max(1, round(total / 2 / SEGMENT_OHM))


def _sense_segments(ctx, budgets):
    """Fewest segments that keep the gain margin at every corner, from each corner's Rout."""
    need = 10 ** ((ctx.limits.bound("loop_dm.gain_db", "min") + ctx.design.margins.dc_gain_db) / 20)
    worst = 0.0
    for budget in budgets.values():
        gm_eff = 10 ** (budget["gain_db"] / 20) * (1 / (budget["r_out_mohm"] * 1e6)
                                                   + 1 / (ctx.sense_segments * SEGMENT_OHM))
        spare = gm_eff / need - 1 / (budget["r_out_mohm"] * 1e6)
        if spare <= 0:
            return GAIN_SEGMENTS_MAX
        worst = max(worst, 1 / spare)
    sections = len(ctx.design.bypass_ff)
    return min(GAIN_SEGMENTS_MAX, math.ceil(worst / SEGMENT_OHM / sections) * sections)


def _runs(ctx, folder, tail_units, pair_fingers, jobs):
    pair = (PAIR_FINGER, PAIR_L, pair_fingers)
    return reference.run_all(ctx.corners, folder, tail_units, pair, ctx.design.supply_v, ctx.design.vcm_v,
                             FOLD_HOT, jobs, bias_branches(), BIAS_PROBES)


def _budgets(ctx, folder, runs, sizes, jobs):
    biases = {c["name"]: _bias(ctx, c["name"], runs[c["name"]], sizes) for c in ctx.corners}
    sink_runs = sinks.run_all(ctx.corners, folder, lambda corner: sink_groups(sizes, runs[corner], biases[corner]),
                              {corner: bias["fold"] for corner, bias in biases.items()}, jobs)
    return {c["name"]: evaluate(ctx, c["name"], runs[c["name"]], sizes, sink_runs[c["name"]]) for c in ctx.corners}


def _tail_units(budgets, tail_units):
    """Fewest units, in steps of TAIL_STEP, that put every corner's tail over both floors."""
    scale = max(max(b["floor_slew_ua"], b["floor_ugb_ua"]) / b["tail_ua"] for b in budgets.values())
    return max(TAIL_STEP, math.ceil(tail_units * scale / TAIL_STEP) * TAIL_STEP)


def size(design, limits, lut_folder, run_folder, jobs):
    corners = limits.corners
    ctx = Context(design, limits, _tables(corners, lut_folder), corners)
    ctx.coefficients = mismatch.coefficients()
    ctx.sense_segments = 450
    tail_units = 44
    pair_count = pair_fingers(limits, ctx.coefficients["pfet_01v8_lvt"])
    history = []
    for attempt in range(PASSES):
        runs = _runs(ctx, run_folder, tail_units, pair_count, jobs)
        sizes = choose(ctx, runs[DESIGN_CORNER], tail_units)
        budgets = _budgets(ctx, run_folder, runs, sizes, jobs)
        ctx.sense_segments = _sense_segments(ctx, budgets)
        sizes["sense_segments"] = ctx.sense_segments
        budgets = _budgets(ctx, run_folder, runs, sizes, jobs)
        wanted = _tail_units(budgets, tail_units)
        history.append({"tail_units": tail_units, "pair_fingers": sizes["pair_fingers"], "wanted": wanted})
        if wanted == tail_units:
            break
        tail_units = wanted
    else:
        raise SizingError(f"the tail did not settle in {PASSES} passes: {history}")
    return {"design_corner": DESIGN_CORNER, "sizes": sizes, "budgets": budgets, "passes": history,
            "offset": pair_offset(limits, ctx.coefficients["pfet_01v8_lvt"], sizes["pair_fingers"]),
            "area": area(sizes),
            "devices": [record(device) for device in devices(sizes)]}


def area(sizes):
    """Area estimate in um2: gates with their surroundings, resistor chains, bypass capacitors."""
    found = {"mos": 0.0, "resistors": 0.0, "capacitors": 0.0}
    for device in devices(sizes):
        if isinstance(device, Mos):
            found["mos"] += AREA_FACTOR * device.gate_area
        elif isinstance(device, Chain):
            found["resistors"] += RESISTOR_UM2_PER_MOHM * device.segments * SEGMENT_OHM * 1e-6
        else:
            found["capacitors"] += (device.w + 2) * (device.l + 2)
    found["total"] = sum(found.values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.sizing",
                                     description="Size fc_ota from the gm/ID tables.")
    parser.add_argument("--spec", type=Path, default=Path("specs/fc_ota.yaml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/fc_ota.limits.toml"))
    parser.add_argument("--lut", type=Path, default=Path("build/lut"))
    parser.add_argument("--out", type=Path, default=Path("build/size"))
    parser.add_argument("--report", type=Path, default=None)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)
    try:
        limits = spec.load_limits(args.limits)
        design = spec.load_design(args.spec, limits)
        result = size(design, limits, args.lut, args.out / "run", args.jobs)
    except (spec.SpecError, lut.LutError, mismatch.MismatchError, ngspice.SimError, SizingError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "fc_ota.json").write_text(json.dumps(result, indent=1, default=float) + "\n")
    text = report.render(result, design, limits)
    (args.out / "fc_ota_sizing.rst").write_text(text)
    if args.report:
        args.report.write_text(text)
    print(report.summary(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
