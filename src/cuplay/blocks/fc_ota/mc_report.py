"""The mismatch report, doc/fc_ota_mc.rst with one histogram a figure, from the mismatch benches at
tt_27 over fixed-seed samples through signoff sim."""

import argparse
import csv
import json
import math
import re
import statistics
import subprocess
import sys
import textwrap
import time
from pathlib import Path

from . import spec

CONFIG = "signoff/fc_ota.toml"
LIMITS = Path("signoff/fc_ota.limits.toml")
CORNER = "tt_27"
SAMPLES = 500
CI_SAMPLES = 30
RUNS = Path("build/mc")
RECORD = "mc_run.json"
VALUES = "values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
CLOSING = re.compile(r"Not a sign-off\. .*; runs in (\S+)")
# values.csv holds the doubles read from the logs, so only the last bit may differ
CSV_TOLERANCE = 1e-12
# the logs print ten digits; a flipped last digit between two runs is no disagreement
AGREEMENT_TOLERANCE = 1e-9
PNG_DPI = 100


class ReportError(Exception):
    pass


class VoidRun(ReportError):
    pass


# rows

def load_rows(path):
    try:
        return spec.load_limits(path).rows
    except spec.SpecError as error:
        raise ReportError(str(error)) from error


def bench_of(row):
    return row["figure"].partition(".")[0]


def applies(row):
    return CORNER in row.get("corners", [CORNER])


def pick_figures(rows):
    """Each figure with a row of the benches that have mismatch rows, held to its mismatch row where
    one exists and to its corner row otherwise."""
    benches = list(dict.fromkeys(bench_of(row) for row in rows if row.get("samples") and applies(row)))
    if not benches:
        raise ReportError(f"no row with samples applies at {CORNER}")
    figures = []
    for bench in benches:
        names = dict.fromkeys(row["figure"].partition(".")[2] for row in rows
                              if bench_of(row) == bench and applies(row))
        for name in names:
            candidates = [row for row in rows if row["figure"] == f"{bench}.{name}" and applies(row)]
            chosen = [row for row in candidates if row.get("samples")] or candidates
            if len(chosen) != 1:
                raise ReportError(f"{bench}.{name} has {len(chosen)} rows of one kind at {CORNER}: "
                                  f"{', '.join(row['name'] for row in chosen)}")
            row = chosen[0]
            if "min" not in row and "max" not in row:
                raise ReportError(f"row {row['name']} has neither min nor max")
            statistic = row.get("statistic", "worst")
            if statistic not in ("worst", "sigma"):
                raise ReportError(f"row {row['name']}: no rule for the statistic {statistic!r}")
            figures.append({"bench": bench, "name": name, "row": row, "statistic": statistic})
    return figures


def bench_rows(rows, figures):
    benches = {figure["bench"] for figure in figures}
    return [row for row in rows if bench_of(row) in benches and applies(row)]


# runs

def command(benches, samples, jobs, folder):
    return ["signoff", "sim", CONFIG, *benches, "--schematic", "--corner", CORNER, "--samples", str(samples),
            "-j", str(jobs), "--out", str(folder)]


def run_signoff(benches, samples, jobs, folder, root=Path(".")):
    """Run the benches through signoff sim into `folder` and write its record there."""
    line = command(benches, samples, jobs, folder)
    shown = " ".join(line)
    if not (Path(root) / CONFIG).is_file():
        raise ReportError(f"no {CONFIG} under {root}; run from the project root")
    start = time.monotonic()
    try:
        result = subprocess.run(line, cwd=root, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ReportError("signoff is not on PATH") from error
    seconds = time.monotonic() - start
    output = result.stdout.strip().splitlines()
    # Sign-off exits 1 when a binding row misses in a sample or a run faults. Both are read from the
    # run folders, as a yield under 100 % or a voided sample, so only a run that could not start stops here.
    if result.returncode not in (0, 1):
        tail = "; ".join((result.stdout + result.stderr).strip().splitlines()[-3:])
        raise ReportError(f"{shown} exited with {result.returncode}: {tail}")
    found = CLOSING.fullmatch(output[-1].strip()) if output else None
    if not found:
        raise ReportError(f"{shown} did not end by naming its run folder")
    if (Path(root) / found.group(1)).resolve() != (Path(root) / folder / "spec").resolve():
        raise ReportError(f"{shown} ran in {found.group(1)}, not in {Path(folder) / 'spec'}")
    if not (Path(root) / folder / "spec").is_dir():
        raise ReportError(f"{shown} left no run folder {Path(folder) / 'spec'}")
    record = {"command": shown, "samples": samples, "cores": jobs, "seconds": round(seconds, 1),
              "exit": result.returncode, "output": output}
    (Path(root) / folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(folder, samples):
    path = Path(folder) / RECORD
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"no run record {path} ({error.strerror}); run without --read first") from error
    except ValueError as error:
        raise ReportError(f"{path}: garbled run record: {error}") from error
    if not isinstance(record, dict):
        raise ReportError(f"{path}: garbled run record")
    kinds = {"command": str, "samples": int, "cores": int, "seconds": (int, float)}
    for key, kind in kinds.items():
        if not isinstance(record.get(key), kind) or isinstance(record.get(key), bool):
            raise ReportError(f"{path}: the run record has no usable {key}")
    if record["samples"] != samples:
        raise ReportError(f"{path}: the run drew {record['samples']} samples, not {samples}")
    return record


# run folders

def read_log(path, names):
    """Each figure printed once as a finite number; None where the bench withheld it with a note."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    voided = [line.strip() for line in lines if line.lstrip().lower().startswith("error")]
    if voided:
        raise VoidRun(f"{path}: the run was voided: {voided[0]}")
    figures = {}
    for name in names:
        printed = [line for line in lines if re.match(rf"\s*{name}\b", line)]
        if not printed:
            if not any(line.lstrip().startswith("Note:") and re.search(rf"\b{name}\b", line) for line in lines):
                raise ReportError(f"{path}: no {name} line")
            figures[name] = None
            continue
        if len(printed) > 1:
            raise ReportError(f"{path}: {name} is printed {len(printed)} times")
        found = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", printed[0])
        if not found:
            raise ReportError(f"{path}: garbled line {printed[0].strip()!r}")
        try:
            value = float(found.group(1))
        except ValueError:
            raise ReportError(f"{path}: {name} = {found.group(1)} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {name} = {found.group(1)} is not finite")
        figures[name] = value
    return figures


def read_seed(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    seeds = re.findall(r"(?im)^\.option\s+seed\s*=\s*(\d+)\b", text)
    if len(seeds) != 1:
        raise ReportError(f"{path}: expected one '.option seed=N' line, found {len(seeds)}")
    return int(seeds[0])


def read_values(path):
    """{row: {where: value}} of sign-off's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    except csv.Error as error:
        raise ReportError(f"{path}: garbled: {error}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise ReportError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    table = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise ReportError(f"{path}:{number}: garbled line {','.join(fields)!r}")
        name, where, text = fields[:3]
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: {name} at {where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {name} at {where} is not finite")
        if where in table.setdefault(name, {}):
            raise ReportError(f"{path}:{number}: {name} at {where} is repeated")
        table[name][where] = value
    return table


def read_run(folder, rows, figures, samples):
    """The figures and seeds of every sample, and of the run without mismatch where a corner row needs one."""
    place = Path(folder) / "spec"
    if not place.is_dir():
        raise ReportError(f"no run folder {place}")
    chosen = bench_rows(rows, figures)
    names = {}
    for row in chosen:
        names.setdefault(bench_of(row), {})[row["figure"].partition(".")[2]] = None
    plain = {bench_of(row) for row in chosen if not row.get("samples")}
    run = {"folder": place, "samples": {}, "nominal": {}, "voided": {}}
    for bench, wanted in names.items():
        runs = place / bench
        if not runs.is_dir():
            raise ReportError(f"no run folder {runs}")
        drawn = [int(found.group(1)) for child in runs.iterdir()
                 if (found := re.fullmatch(rf"{CORNER}_sample_(\d+)", child.name))]
        extra = sorted(number for number in drawn if not 1 <= number <= samples)
        if extra:
            raise ReportError(f"{runs} holds sample {extra[0]}, past the {samples} of this run")
        entries = []
        for number in range(1, samples + 1):
            sample = runs / f"{CORNER}_sample_{number}"
            if not sample.is_dir():
                raise ReportError(f"no folder of sample {number}: {sample}")
            entry = {"sample": number, "seed": read_seed(sample / "run.sp")}
            try:
                entry["values"] = read_log(sample / "run.log", wanted)
            except VoidRun as error:
                entry["values"] = dict.fromkeys(wanted)
                run["voided"].setdefault(bench, []).append((number, str(error)))
            entries.append(entry)
        run["samples"][bench] = entries
        if bench in plain:
            if not (runs / CORNER).is_dir():
                raise ReportError(f"no run folder without mismatch {runs / CORNER}")
            run["nominal"][bench] = read_log(runs / CORNER / "run.log", wanted)
    run["values"] = read_values(place / VALUES)
    return run


def cross_check(run, rows, figures, samples):
    """Every row of the mismatch benches in values.csv against the figures of the logs."""
    path = run["folder"] / VALUES
    for row in bench_rows(rows, figures):
        bench, _, name = row["figure"].partition(".")
        if row.get("samples"):
            entries = run["samples"][bench]
            wheres = [f"{CORNER} sample {entry['sample']}" for entry in entries]
            printed = [entry["values"][name] for entry in entries]
        else:
            wheres, printed = [CORNER], [run["nominal"][bench][name]]
        written = run["values"].get(row["name"], {})

        # sign-off writes no value of a row that one of its runs left without one
        if None in printed:
            if written:
                where = next(iter(written))
                raise ReportError(f"{path}: {row['name']} at {where} is written, where a log withholds {name}")
            continue

        if row.get("statistic") == "sigma":
            expected = {f"{CORNER}, sigma of {samples} samples": statistics.stdev(printed)}
        else:
            expected = dict(zip(wheres, printed))
        for where in expected.keys() - written.keys():
            raise ReportError(f"{path}: no {row['name']} row at {where}")
        for where in written.keys() - expected.keys():
            raise ReportError(f"{path}: {row['name']} at {where} is no run of this folder")
        for where, value in expected.items():
            if not math.isclose(written[where], value, rel_tol=CSV_TOLERANCE):
                raise ReportError(f"{path}: {row['name']} at {where} is {written[where]!r}, "
                                  f"where the logs give {value!r}")


# figures

def margin(value, row):
    sides = [(1, row.get("min")), (-1, row.get("max"))]
    return min(sign * (value - bar) for sign, bar in sides if bar is not None)


def inside(value, row):
    return margin(value, row) >= 0


def entries_of(run, figure):
    return [(entry["sample"], entry["seed"], entry["values"][figure["name"]])
            for entry in run["samples"][figure["bench"]]]


def worst(entries, figure):
    """(sample, seed, value) of the worst sample; a withheld figure is worse than any value."""
    withheld = [entry for entry in entries if entry[2] is None]
    if withheld:
        return withheld[0]
    if figure["statistic"] == "sigma":
        return max(entries, key=lambda entry: abs(entry[2]))
    return min(entries, key=lambda entry: margin(entry[2], figure["row"]))


def summarise(figure, entries, nominal=None, plain=False):
    """Mean, sigma, worst sample and yield; `plain` says the bench ran without mismatch, giving `nominal`."""
    label = f"{figure['bench']}.{figure['name']}"
    values = [value for _, _, value in entries if value is not None]
    if len(values) < 2:
        raise ReportError(f"{label}: {len(values)} of {len(entries)} samples printed it, too few for a sigma")
    sigma = statistics.stdev(values)
    withheld = [sample for sample, _, value in entries if value is None]
    summary = {"figure": figure, "count": len(entries), "values": values, "mean": statistics.fmean(values),
               "sigma": sigma, "worst": worst(entries, figure), "withheld": withheld, "nominal": nominal,
               "plain": plain}
    if figure["statistic"] == "sigma":
        summary["inside"] = None
        summary["met"] = inside(sigma, figure["row"]) and not withheld
    else:
        summary["inside"] = sum(value is not None and inside(value, figure["row"]) for _, _, value in entries)
        summary["met"] = summary["inside"] == len(entries)
    return summary


def same(first, second):
    if first is None or second is None:
        return first is second
    return math.isclose(first, second, rel_tol=AGREEMENT_TOLERANCE)


def compare(figure, long_entries, short_entries):
    """The first samples of the long run against the short run: their summaries and the samples
    whose seed or value differ."""
    if len(long_entries) < len(short_entries):
        raise ReportError(f"the long run has {len(long_entries)} samples, fewer than {len(short_entries)}")
    head = long_entries[:len(short_entries)]
    differ = [first[0] for first, second in zip(head, short_entries)
              if first[1] != second[1] or not same(first[2], second[2])]
    return {"figure": figure, "long": summarise(figure, head), "short": summarise(figure, short_entries),
            "differ": differ}


# histograms

def histogram(path, summary):
    """One PNG histogram of the samples, with the limit and the figure without mismatch where they
    fall near the samples."""
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure
    from matplotlib.ticker import MaxNLocator

    figure, row, values = summary["figure"], summary["figure"]["row"], summary["values"]
    unit = row.get("unit", "")
    low, high = min(values), max(values)
    span = (high - low) or abs(high) or 1.0

    def near(value):
        return low - span <= value <= high + span

    plot = Figure(figsize=(6.4, 3.6), dpi=PNG_DPI)
    FigureCanvasAgg(plot)
    axes = plot.add_subplot()
    axes.hist(values, bins="sqrt", color="#1f5fa8", edgecolor="white")
    notes = []
    if figure["statistic"] == "sigma":
        notes.append(f"sigma {summary['sigma']:.4g} {unit}, held to {_limit(row, 'sigma')}")
    else:
        notes.append(f"{summary['inside']} of {summary['count']} inside")
        for side in ("min", "max"):
            if side in row:
                if near(row[side]):
                    axes.axvline(row[side], color="#c0392b", linestyle="--", label=f"{side} {row[side]:g}")
                else:
                    notes.append(f"{side} {row[side]:g} {unit} off the axis")
    if summary["nominal"] is not None and near(summary["nominal"]):
        axes.axvline(summary["nominal"], color="black", linestyle=":", label="without mismatch")
    if summary["withheld"]:
        notes.append(f"{len(summary['withheld'])} withheld")
    axes.set_title(f"{figure['bench']}.{figure['name']}, {summary['count']} samples at {CORNER}\n"
                   + ", ".join(notes), fontsize=10)
    axes.set_xlabel(f"{figure['name']} ({unit})" if unit else figure["name"])
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    if axes.get_legend_handles_labels()[0]:
        axes.legend(loc="upper right", fontsize=9)
    plot.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # no Software entry, so a new matplotlib alone does not change the committed PNG
    plot.savefig(path, format="png", metadata={"Software": None})


# document

def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in row[1:]]
    lines.append("")
    return lines


def _number(value):
    return "withheld" if value is None else f"{value:.4g}"


def _limit(row, statistic):
    unit = f" {row['unit']}" if row.get("unit") else ""
    sides = [f"at {word} {row[side]:g}{unit}" for side, word in (("min", "least"), ("max", "most")) if side in row]
    text = ("sigma " if statistic == "sigma" else "") + " and ".join(sides)
    return text + (", stretch" if row.get("stretch") else "")


def _worst(entry):
    sample, seed, value = entry
    return f"{_number(value)} (sample {sample}, seed {seed})"


def _yield(summary):
    if summary["inside"] is None:
        return f"not defined; sigma {'met' if summary['met'] else 'missed'}"
    share = 100 * summary["inside"] / summary["count"]
    return f"{summary['inside']} of {summary['count']} ({share:.1f} %)"


def _samples(numbers):
    return ", ".join(str(number) for number in numbers)


def _wrap(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False) + [""]


def _title(text, mark="="):
    return [text, mark * len(text), ""]


def render(summaries, comparisons, records, folders, pictures, read=False, voided=None):
    long_count, short_count = sorted(records, reverse=True)
    benches = [f"``{bench}``" for bench in dict.fromkeys(summary["figure"]["bench"] for summary in summaries)]
    named = ", ".join(benches[:-1]) + " and " + benches[-1] if len(benches) > 1 else benches[0]
    lines = [".. Generated by cuplay.blocks.fc_ota.mc_report (make mc); do not edit.", "",
             "=======================", "fc_ota mismatch samples", "=======================", ""]
    lines += _wrap(f"The {named} benches on the schematic at {CORNER} over {long_count} mismatch samples "
                   "through ``signoff sim``, each sample drawn with its number as the seed. These are the "
                   "benches of the rows with samples in the locked limits. Each figure is held to its mismatch "
                   "row or, where it has none, to its corner row applied to every sample. Sigma is the sample "
                   "standard deviation (n - 1 in the denominator), which is how sign-off computes the sigma of "
                   "a row. A figure that a bench withheld, or a sample whose run was voided, counts outside its limit "
                   "and as the worst sample.")

    rows = []
    for summary in summaries:
        figure, row = summary["figure"], summary["figure"]["row"]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        kind = "" if row.get("samples") else ", corner row"
        rows.append([f"``{figure['name']}``{unit}", f"``{row['name']}``{kind}", _limit(row, figure["statistic"]),
                     _number(summary["nominal"]) if summary["plain"] else "", f"{summary['mean']:.4g}",
                     f"{summary['sigma']:.4g}", _worst(summary["worst"]), _yield(summary),
                     f"``{pictures[_key(figure)].name}``"])
    lines += _table(["Figure", "Row", "Limit", "Without mismatch", "Mean", "Sigma", "Worst", "Yield",
                     "Histogram"], rows)

    for summary in summaries:
        figure, row = summary["figure"], summary["figure"]["row"]
        if figure["statistic"] == "sigma":
            lines += _wrap(f"``{row['name']}`` judges the sigma of ``{figure['name']}`` and not each sample, "
                           f"so its yield is not defined; the sigma of {summary['sigma']:.4g} "
                           f"{row.get('unit', '')} {'meets' if summary['met'] else 'misses'} the limit. Its "
                           "worst sample is the one of greatest magnitude.")
        if summary["withheld"]:
            lines += _wrap(f"The ``{figure['bench']}`` bench withheld ``{figure['name']}`` in samples "
                           f"{_samples(summary['withheld'])}; its mean and sigma are of the other samples.")
    for bench, runs in (voided or {}).items():
        lines += _wrap(f"The ``{bench}`` run of samples {_samples(number for number, _ in runs)} was voided by an "
                       "Error line, so each of its figures counts as withheld there. The first: "
                       f"{runs[0][1]}")
    if any(summary["plain"] for summary in summaries):
        lines += _wrap(f"The column without mismatch is the bench's run at {CORNER} with mismatch off, which "
                       "sign-off makes only for a bench with a corner row.")

    lines += _title(f"Samples 1 to {short_count} against CI's run")
    lines += _wrap(f"CI's sign-off runs {short_count} samples. The seeds are the sample numbers, so the first "
                   f"{short_count} of the {long_count} are the same draws and should give the same figures.")
    rows = []
    for comparison in comparisons:
        rows.append([f"``{comparison['figure']['name']}``", f"{comparison['long']['sigma']:.6g}",
                     f"{comparison['short']['sigma']:.6g}", _worst(comparison["long"]["worst"]),
                     _worst(comparison["short"]["worst"]),
                     f"**no**, samples {_samples(comparison['differ'])}" if comparison["differ"] else "yes"])
    lines += _table(["Figure", f"Sigma, 1 to {short_count} of {long_count}", f"Sigma, run of {short_count}",
                     f"Worst, 1 to {short_count} of {long_count}", f"Worst, run of {short_count}",
                     "Same samples"], rows)
    differ = [f"``{comparison['figure']['name']}``" for comparison in comparisons if comparison["differ"]]
    if differ:
        lines += _wrap(f"**The two runs disagree** in {', '.join(differ)}: a sample of the same number gave "
                       f"another seed or value, so CI's samples are not the first {short_count} drawn here.")
    else:
        lines += _wrap(f"Every sample agrees in its seed and, to {AGREEMENT_TOLERANCE:g} relative, in every figure.")

    lines += _title("Runs")
    lines += _wrap("Each bench's samples lie in ``BENCH/tt_27_sample_K`` under the run folder and its run "
                   "without mismatch in ``BENCH/tt_27``; sign-off gives each run one ngspice thread."
                   + (" This copy was rendered again from those folders with ``--read``." if read else ""))
    rows = [[str(count), f"``{records[count]['command']}``", f"``{folders[count] / 'spec'}``",
             f"{records[count]['seconds'] / 60:.1f} min", str(records[count]["cores"])] for count in records]
    lines += _table(["Samples", "Command", "Run folder", "Time", "Cores"], rows)

    lines += _title("Histograms")
    for summary in summaries:
        figure = summary["figure"]
        lines += [f".. image:: {pictures[_key(figure)].name}",
                  f"   :alt: {figure['name']} over {summary['count']} samples", ""]
    return "\n".join(lines)


def _key(figure):
    return figure["bench"], figure["name"]


def picture_paths(out, figures):
    return {_key(figure): out.parent / f"{out.stem}_{figure['bench']}_{figure['name']}.png" for figure in figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cuplay.blocks.fc_ota.mc_report",
                                     description="Run the mismatch benches over fixed-seed samples at tt_27 "
                                                 "through signoff sim and write the report with its histograms.")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--runs", type=Path, default=RUNS, help="run folders go in RUNS/SAMPLES")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--ci-samples", type=int, default=CI_SAMPLES, help="the samples of CI's sign-off")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--read", action="store_true", help="read the runs already in --runs")
    args = parser.parse_args(argv)
    try:
        if not 2 <= args.ci_samples < args.samples:
            raise ReportError("--ci-samples must be at least 2 and fewer than --samples")
        if args.jobs < 1:
            raise ReportError("--jobs must be at least 1")
        rows = load_rows(args.limits)
        figures = pick_figures(rows)
        benches = list(dict.fromkeys(figure["bench"] for figure in figures))
        folders = {count: args.runs / str(count) for count in (args.samples, args.ci_samples)}

        records = {}
        for count, folder in folders.items():
            if args.read:
                records[count] = read_record(folder, count)
            else:
                records[count] = run_signoff(benches, count, args.jobs, folder)

        runs = {}
        for count, folder in folders.items():
            runs[count] = read_run(folder, rows, figures, count)
            cross_check(runs[count], rows, figures, count)

        long_run, short_run = runs[args.samples], runs[args.ci_samples]
        summaries = []
        for figure in figures:
            plain = long_run["nominal"].get(figure["bench"])
            nominal = None if plain is None else plain[figure["name"]]
            summaries.append(summarise(figure, entries_of(long_run, figure), nominal, plain is not None))
        comparisons = [compare(figure, entries_of(long_run, figure), entries_of(short_run, figure))
                       for figure in figures]
        pictures = picture_paths(args.out, figures)
        text = render(summaries, comparisons, records, folders, pictures, args.read, long_run["voided"])
    except ReportError as error:
        print(f"mc_report: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for summary in summaries:
        histogram(pictures[_key(summary["figure"])], summary)
    for summary in summaries:
        figure = summary["figure"]
        print(f"mc_report: {figure['bench']}.{figure['name']} ({figure['row']['name']}): sigma {summary['sigma']:.4g}, "
              f"worst {_worst(summary['worst'])}, yield {_yield(summary)}")
    differ = [comparison for comparison in comparisons if comparison["differ"]]
    for comparison in differ:
        print(f"mc_report: {comparison['figure']['name']} differs between the runs of {args.samples} and "
              f"{args.ci_samples} samples at samples {_samples(comparison['differ'])}", file=sys.stderr)
    print(f"mc_report: written to {args.out} with {len(pictures)} histograms")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
