"""pm_gap_deg of the step_small bench: the loop's phase margin against the margin that a
second-order closed loop with the 10 mV step's overshoot would have."""

import math
import os
import re
import sys
from pathlib import Path

# under this overshoot the implied margin is only known to be at least FLAT_DEG
FLAT_PCT = 1.0
FLAT_DEG = 70.0
FIGURES = ("pm_deg", "overshoot_small_pct", "overshoot_pct")


def implied_margin(overshoot_pct):
    """Phase margin of the two-pole loop whose unity-gain closed loop overshoots by this much."""
    log = math.log(overshoot_pct / 100)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def gap(pm_deg, overshoot_pct):
    if overshoot_pct < FLAT_PCT:
        return max(FLAT_DEG - pm_deg, 0.0)
    return abs(pm_deg - implied_margin(overshoot_pct))


def figures(text, names, where):
    """Each named figure, printed exactly once in the text as a finite number."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"{where}: expected one {name} line, found {len(values)}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ValueError(f"{where}: {name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{where}: {name} = {values[0]} is not finite")
    return found


def read(log_path):
    """The bench's figures from its log, each printed exactly once."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {log_path}: {error.strerror}") from error
    found = figures(text, FIGURES, log_path)
    for name, value in found.items():
        if name != "pm_deg" and value < 0:
            raise ValueError(f"{log_path}: {name} = {value:g} is out of range")
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("Error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = read(Path(folder) / "run.log")
    except ValueError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    pm = figures["pm_deg"]
    print(f"pm_gap_deg = {gap(pm, figures['overshoot_small_pct']):.4f}")
    for step, name in (("overshoot_small_pct", "pm_implied_deg"), ("overshoot_pct", "pm_implied_large_deg")):
        if figures[step] < FLAT_PCT:
            print(f"Note: {step} under {FLAT_PCT} %, so {name} is at least {FLAT_DEG} degrees")
        else:
            print(f"{name} = {implied_margin(figures[step]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
