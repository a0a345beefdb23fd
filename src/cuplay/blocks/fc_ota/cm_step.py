"""The common-mode step report, doc/fc_ota_cm_step.rst with its plot: the cm_step bench at the 15
corners on the schematic, beside the loop_cm bench's probe margin.

cm_step holds VCM at half the supply over the divider and steps it by 10 mV, with the op bench's
unity-gain feedback. It prints the outputs' common-mode change, its peak over that change, the
settling times to 1 % and 0.1 % of it, and the phase dip of the sense node's transfer from the
outputs' common mode. A single doublet (1 + s/wz) / (1 + s/wp) with the same dip has its pole and
zero at the dip's frequency over and times r, where r - 1/r is twice the tangent of the dip.
No row of the specification judges these figures; the runs are plain ngspice, outside sign-off."""

import argparse
import functools
import importlib.util
import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...sizing import ngspice
from . import spec
from .report import _table

BENCH = Path("benches/fc_ota_cm_step.sp")
PROBE = Path("benches/fc_ota_loop_cm.sp")
PM_GAP = Path("benches/post/pm_gap.py")
LIMITS = Path("signoff/fc_ota.limits.toml")
NETLISTS = Path("build/spice")
CELLS = ("fc_ota", "fc_ota_rsense", "fc_ota_rdiv")
FIGURES = ("change_mv", "peak_ratio", "settle_1_us", "settle_01_us", "phase_min_deg", "f_min_hz", "sense_min")
PROBE_FIGURES = ("pm_deg",)
WAVE = "cm_step.txt"
TYPICAL = "tt_27"
# a hang guard only; the slowest corner ran 150 s
TIMEOUT_SECONDS = 1800
# an overshoot of 100 % or more is past any second-order loop
REACH_PCT = 100.0
PLOT_POINTS = 400


class StepError(Exception):
    pass


@functools.cache
def _second_order():
    """The step_small post script, for its overshoot-to-margin relation and its log reader."""
    loader = importlib.util.spec_from_file_location("pm_gap", PM_GAP)
    if loader is None or not PM_GAP.is_file():
        raise StepError(f"cannot read {PM_GAP}")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


# runs

def deck(bench, corner, library, cells, params=()):
    """The bench as sign-off assembles it: models, temperature, cells, then the deck without its
    title and .end. Without a library (a stand-in of ideal elements) no .lib line is written."""
    try:
        body = Path(bench).read_text().splitlines()[1:]
    except OSError as error:
        raise StepError(f"cannot read {bench}: {error.strerror}") from error
    lines = [f"* {Path(bench).stem} at {corner['name']}"]
    if library is not None:
        lines.append(f".lib {library} {corner['process']}")
    lines.append(f".temp {corner['temp']}")
    lines += [f".include {Path(cell).resolve()}" for cell in cells]
    lines += [f".param {name}={value}" for name, value in params]
    try:
        body = [ngspice.included(bench, line) for line in body if line.strip().lower() != ".end"]
    except ngspice.SimError as error:
        raise StepError(str(error)) from None
    return lines + body + [".end"]


def parse(text, name, figures):
    """Each figure printed exactly once, as a finite number (the post script's reader)."""
    try:
        return _second_order().figures(text, figures, name)
    except ValueError as error:
        raise StepError(str(error)) from None


def read_wave(path):
    """(time in us, common-mode change over its final value) from the bench's wrdata file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StepError(f"cannot read {path}: {error.strerror}") from error
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise StepError(f"{path}:{number}: expected time and value, read {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)) or (points and time * 1e6 < points[-1][0]):
            raise StepError(f"{path}:{number}: {line!r} is not a later finite point")
        points.append((time * 1e6, value))
    if len(points) < 2:
        raise StepError(f"{path}: no waveform")
    return points


def read_corner(folder, name):
    """Figures of one corner's two runs, already on disk."""
    folder = Path(folder)
    figures = {}
    for run, wanted in (("step", FIGURES), ("probe", PROBE_FIGURES)):
        log = folder / run / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise StepError(f"{name}: cannot read {log}: {error.strerror}") from error
        if re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
            raise StepError(f"{name}: {log} holds an Error line")
        found = parse(text, f"{name} {run}", wanted)
        figures.update(found if run == "step" else {"probe_pm_deg": found["pm_deg"]})
    figures["wave"] = read_wave(folder / "step" / WAVE)
    return figures


def run_corner(corner, folder, library, cells, params=()):
    folder = Path(folder) / corner["name"]
    for run, bench in (("step", BENCH), ("probe", PROBE)):
        name = f"{bench.stem} {corner['name']}"
        try:
            ngspice.run(folder / run, deck(bench, corner, library, cells, params), name, TIMEOUT_SECONDS,
                        stale=(WAVE,))
        except ngspice.SimError as error:
            raise StepError(str(error)) from error
    return read_corner(folder, corner["name"])


def run_all(corners, folder, library, cells, jobs, params=()):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: run_corner(corner, folder, library, cells, params), corners))
    return {corner["name"]: figures for corner, figures in zip(corners, found)}


# figures

def doublet(phase_min_deg, f_min_hz):
    """Pole and zero in Hz of the single doublet whose phase dip has this depth and frequency."""
    depth = math.tan(math.radians(abs(phase_min_deg)))
    if phase_min_deg >= 0 or f_min_hz <= 0:
        raise StepError(f"no phase dip ({phase_min_deg:g} degrees at {f_min_hz:g} Hz)")
    ratio = depth + math.sqrt(depth ** 2 + 1)
    return f_min_hz / ratio, f_min_hz * ratio


def implied(peak_ratio, second_order):
    """(margin in degrees or None, note): the margin of the two-pole loop with this overshoot."""
    overshoot = 100 * (peak_ratio - 1)
    if overshoot < second_order.FLAT_PCT:
        return None, f"at least {second_order.FLAT_DEG:g}"
    if overshoot >= REACH_PCT:
        return None, "none (overshoot past 100 %)"
    margin = second_order.implied_margin(overshoot)
    return margin, f"{margin:.1f}"


def worst(results):
    """The corner with the longest settling time to 0.1 %."""
    if not results:
        raise StepError("no corner")
    return max(results, key=lambda name: results[name]["settle_01_us"])


# document

def render(results, second_order, command, plot_name):
    slow = worst(results)
    lines = [f".. Generated by cuplay.blocks.fc_ota.cm_step ({command}); do not edit.", "",
             "==========================", "fc_ota common-mode step", "==========================", "",
             "The ``cm_step`` bench on the schematic: VCM held at half the supply over the divider and",
             "stepped by 10 mV at 1 us, with the op bench's unity-gain differential feedback and 1 pF on",
             "each output. The peak is the outputs' common-mode change at its largest over its value at",
             "the end of the 400 us run; the settling times count from the step. The implied margin is",
             "that of a two-pole loop with the same overshoot, beside the ``loop_cm`` probe's margin.",
             "The doublet is the single pole and zero with the phase dip of the sense node's transfer from",
             "the outputs' common mode; the last column is that transfer's size at the dip, which a single",
             "doublet would put at the root of the pole over the zero. The runs are plain ngspice, one per",
             "corner and bench, with the kit's library; no row of the specification judges them. ngspice",
             "drops the sense resistors' temperature coefficient (design review, finding 2), so the chains",
             "keep their 27 C value at every corner; on silicon they are 1.18 times that at -40 C and 0.78",
             "times at 125 C, and the settling times follow them.", "",
             *_wrap(f"The slowest corner is ``{slow}``: {_summary(results[slow])}."
                    + (f" At ``{TYPICAL}``: {_summary(results[TYPICAL])}." if TYPICAL in results else "")), ""]
    rows = []
    for name, figures in results.items():
        pole, zero = doublet(figures["phase_min_deg"], figures["f_min_hz"])
        rows.append([f"``{name}``", f"{figures['change_mv']:.3f}", f"{figures['peak_ratio']:.3f}",
                     f"{figures['settle_1_us']:.1f}", f"{figures['settle_01_us']:.1f}",
                     implied(figures["peak_ratio"], second_order)[1], f"{figures['probe_pm_deg']:.1f}",
                     f"{pole / 1e3:.2f}", f"{zero / 1e3:.2f}", f"{figures['sense_min']:.3f}"])
    lines += _table(["Corner", "Change (mV)", "Peak ratio", "1 % (us)", "0.1 % (us)", "Implied PM (deg)",
                     "Probe PM (deg)", "Pole (kHz)", "Zero (kHz)", "Sense at dip"], rows)
    lines += [f".. image:: {plot_name}", f"   :alt: common-mode step at {TYPICAL} and {slow}", ""]
    return "\n".join(lines)


def _wrap(text):
    """Lines of at most 100 characters, never breaking between a figure and its per cent sign."""
    return [line.replace("\0", " ") for line in textwrap.wrap(text.replace(" %", "\0%"), 100)]


def _summary(figures):
    return (f"peak {figures['peak_ratio']:.2f} times the final change, within 1 % after "
            f"{figures['settle_1_us']:.1f} us and 0.1 % after {figures['settle_01_us']:.1f} us")


def plot(curves, run_us):
    """An SVG of each (label, points) curve: change over final value against time in us."""
    width, height, left, bottom, top, right = 640, 360, 60, 40, 20, 20
    values = [value for _, points in curves for _, value in points]
    low, high = min(min(values), 0.0), max(max(values), 1.0)
    span = (high - low) or 1.0
    low, high = low - 0.05 * span, high + 0.05 * span

    def x(time):
        return left + (width - left - right) * time / run_us

    def y(value):
        return height - bottom - (height - top - bottom) * (value - low) / (high - low)

    parts = ["<!-- Generated by cuplay.blocks.fc_ota.cm_step (make cm-step); do not edit. -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             f'font-size="11">', '<rect width="100%" height="100%" fill="white"/>',
             f'<path d="M{left},{top} V{height - bottom} H{width - right}" fill="none" stroke="black"/>']
    for tick in range(0, int(run_us) + 1, 50):
        parts.append(f'<text x="{x(tick):.1f}" y="{height - bottom + 15}" text-anchor="middle">{tick}</text>')
    step = 0.5 if high - low > 2 else 0.25
    tick = math.ceil(low / step) * step
    while tick <= high:
        parts.append(f'<path d="M{left},{y(tick):.1f} H{width - right}" stroke="#ddd"/>')
        parts.append(f'<text x="{left - 5}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick:g}</text>')
        tick += step
    parts.append(f'<text x="{(width + left) / 2}" y="{height - 8}" text-anchor="middle">time (us)</text>')
    parts.append(f'<text x="14" y="{(height - bottom + top) / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 14 {(height - bottom + top) / 2})">change over final change</text>')
    for index, (label, points) in enumerate(curves):
        colour = ("#1f5fa8", "#c0392b", "#2e8b57")[index % 3]
        every = max(1, len(points) // PLOT_POINTS)
        kept = points[::every] + ([points[-1]] if (len(points) - 1) % every else [])
        path = " ".join(f"{x(time):.1f},{y(value):.2f}" for time, value in kept)
        parts.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        parts.append(f'<text x="{width - right - 5}" y="{top + 15 + 15 * index}" text-anchor="end" '
                     f'fill="{colour}">{label}</text>')
    return "\n".join(parts + ["</svg>"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.cm_step",
                                     description="Run cm_step and loop_cm at every corner and write the report.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    parser.add_argument("--runs", type=Path, default=Path("build/cm_step"))
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--read", action="store_true", help="read the runs already in --runs")
    args = parser.parse_args(argv)
    try:
        second_order = _second_order()
        corners = spec.load_limits(args.limits).corners
        if args.read:
            results = {corner["name"]: read_corner(args.runs / corner["name"], corner["name"]) for corner in corners}
        else:
            cells = [args.netlists / f"{cell}.spice" for cell in CELLS]
            missing = [str(cell) for cell in cells if not cell.is_file()]
            if missing:
                raise StepError(f"missing netlist {missing[0]}")
            results = run_all(corners, args.runs, ngspice.kit_library(), cells, args.jobs)
        slow = worst(results)
        shown = [(name, results[name]["wave"]) for name in dict.fromkeys([TYPICAL, slow]) if name in results]
        run_us = max(points[-1][0] for _, points in shown)
        svg = plot(shown, run_us)
        text = render(results, second_order, "make cm-step", args.plot.name)
    except (StepError, spec.SpecError, ngspice.SimError) as error:
        print(f"cm_step: {error}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    args.plot.write_text(svg)
    figures = results[slow]
    print(f"cm_step: slowest {slow}, peak {figures['peak_ratio']:.3f}, 1 % {figures['settle_1_us']:.1f} us, "
          f"0.1 % {figures['settle_01_us']:.1f} us; written to {args.out} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
