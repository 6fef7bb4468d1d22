#!/usr/bin/env python3
# ----------------------------------------------------------------------
# crossings.py   shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import dataclasses
import pathlib
import re
import subprocess
import sys
import tomllib

DEFAULT_CONFIG = "signoff/bausteinsram.toml"
DEFAULT_BENCHES = ("column", "hold", "standby", "offset")
DEFAULT_OUT = "build/crossings"
MOST_JOBS = 8

# name, corner it starts from, what changes
CROSSINGS = (
    ("ss_cold_1v98", "ss_cold", {"vdd": 1.98}),
    ("ff_hot_1v62", "ff_hot", {"vdd": 1.62}),
    ("ss_cold_rc_low", "ss_cold", {"res": "low", "cap": "low"}),
    ("ff_hot_rc_high", "ff_hot", {"res": "high", "cap": "high"}),
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"(\w+)=(none|{NUMBER}\.\.{NUMBER}|{NUMBER})")
MORE = re.compile(r" and \d+ more$")
NOTHING_PRINTED = "no line 'name = number' was printed"


class CrossingError(Exception):
    pass


@dataclasses.dataclass
class Run:
    bench: str
    crossing: str
    figures: dict = dataclasses.field(default_factory=dict)
    truncated: bool = False
    fault: str = ""


@dataclasses.dataclass
class Verdict:
    bench: str
    crossing: str
    row: str
    limit: str
    value: str
    passed: bool
    held: str
    note: str
    measured: bool = True

    @property
    def word(self):
        return "pass" if self.passed else "FAIL" if self.measured else "NO VALUE"


# ----------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------

def read_chain(path, root, seen=None):
    """Every table of a configuration and the files that it includes, included first."""
    seen = [] if seen is None else seen
    resolved = (root / path).resolve()
    if resolved in seen:
        return []
    seen.append(resolved)
    try:
        data = tomllib.loads(resolved.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    included = data.get("include", [])
    tables = []
    for other in [included] if isinstance(included, str) else included:
        tables += read_chain(other, root, seen)
    return tables + [data]


def entries(tables, key):
    return [entry for table in tables for entry in table.get(key, [])]


def crossing_corners(tables):
    """The [[corner]] entries of the crossings, each from its own starting corner."""
    corners = {entry["name"]: entry for entry in entries(tables, "corner")}
    made = []
    for name, base, changes in CROSSINGS:
        if base not in corners:
            raise CrossingError(f"crossing {name} starts from corner {base}, which the configuration lacks")
        corner = {key: corners[base][key] for key in ("process", "vdd", "temp", "res", "cap") if key in corners[base]}
        made.append({"name": name, **corner, **changes, "from": base})
    return made


def toml_value(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def crossing_config(config, tables, benches, root):
    """Text of a configuration that includes the project's and adds the crossings as corners."""
    declared = {entry["name"] for entry in entries(tables, "bench")}
    lines = ["# " + "-" * 70, "# written by scripts/crossings.py, kept out of signoff/ so CI never runs it",
             "# " + "-" * 70, "", f"include = {toml_value(config)}", ""]
    for bench in benches:
        if bench not in declared:
            deck = f"benches/{bench}.sp"
            if not (root / deck).exists():
                raise CrossingError(f"bench {bench} is neither in {config} nor a deck {deck}")
            lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{deck}"', ""]
    for corner in crossing_corners(tables):
        for key, value in corner.items():
            if key != "from":
                lines.append(("[[corner]]\n" if key == "name" else "") + f"{key:<7} = {toml_value(value)}")
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# signoff's summary line
# ----------------------------------------------------------------------

def parse_summary(text, bench, crossing):
    """The figures of one run from the output of signoff sim. A fault is never a pass."""
    run = Run(bench, crossing)
    prefix = f"{bench} {crossing}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        run.fault = f"signoff printed {len(lines)} result lines for this run ({last})"
        return run
    rest = lines[0][len(prefix):].strip()
    if MORE.search(rest):
        run.truncated = True
        rest = MORE.sub("", rest)
    words = rest.split(", ") if rest and rest != NOTHING_PRINTED else []
    found = [FIGURE.fullmatch(word) for word in words]
    if not words or not all(found):
        run.fault = rest or "empty result line"
        return run
    for match in found:
        name, value = match[1].lower(), match[2]
        if value == "none":
            run.figures[name] = None
        else:
            numbers = [float(part) for part in value.split("..")] if ".." in value else [float(value)] * 2
            run.figures[name] = (numbers[0], numbers[1])
    return run


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = [f"{words} {row[key]:g}{unit}" for key, words in (("min", "at least"), ("max", "at most")) if key in row]
    return ", ".join(parts) or "no limit"


def value_text(value):
    if value is None:
        return "none"
    low, high = value
    return f"{low:.5g}" if low == high else f"{low:.5g}..{high:.5g}"


def judge(run, row, base):
    """Whether a row would pass on the nominal figure of one crossing."""
    quantity = row["figure"].rpartition(".")[2].lower()
    corners = row.get("corners", [])
    held = "stretch" if row.get("stretch") else "yes" if not corners or base in corners else f"no, set at {', '.join(corners)}"
    notes = []
    if row.get("samples"):
        statistic = row.get("statistic", "worst")
        taken = f"every one of {row['samples']}" if statistic == "worst" else f"the {statistic} of {row['samples']}"
        notes.append(f"nominal only; the row takes {taken} samples")
    passed, shown, measured = False, "", False
    if run.fault:
        notes.insert(0, "run failed")
    elif quantity not in run.figures:
        notes.insert(0, "not in signoff's summary" if run.truncated else "not printed")
    elif run.figures[quantity] is None:
        shown = "none"
        notes.insert(0, "no value")
    else:
        value = run.figures[quantity]
        shown, measured = value_text(value), True
        passed = all(("min" not in row or number >= row["min"]) and ("max" not in row or number <= row["max"])
                     for number in value)
    return Verdict(run.bench, run.crossing, row["name"], limit_text(row), shown, passed, held, "; ".join(notes), measured)


def verdicts(runs, rows, corners):
    bases = {corner["name"]: corner["from"] for corner in corners}
    found = []
    for run in runs:
        carried = [row for row in rows if row.get("figure", "").rpartition(".")[0] == run.bench]
        found += [judge(run, row, bases[run.crossing]) for row in carried]
    return found


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def write_tables(out, runs, judged, corners, config):
    lines = ["# Crossings", "",
             f"Nominal runs of the shortest benches at the crossings of the ranges, through "
             f"`signoff sim {out}/bausteinsram.crossings.toml BENCH --corner CROSSING --samples 0 -j 1`. "
             f"That configuration includes {config} and adds the crossings as corners. "
             f"Figures are as signoff prints them, to five significant digits.", "",
             "The crossings are listed below.", "",
             "| Crossing | From | Process | Supply (V) | Temperature (C) | Passives |", "|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['from']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {corner.get('res', 'typical')} |")
    lines += ["", "Each run and the figures that it printed are listed below.", "",
              "| Bench | Crossing | Run | Figures |", "|---|---|---|---|"]
    for run in runs:
        shown = ", ".join(f"{name}={value_text(value)}" for name, value in run.figures.items())
        shown += " (summary cut short by signoff)" * run.truncated
        status = "failed" if run.fault else "ran"
        lines.append(f"| {run.bench} | {run.crossing} | {status} | {escape(run.fault or shown)} |")
    lines += ["", "Each row that a bench carries is judged below on the nominal figure of its crossing.", "",
              "| Bench | Crossing | Row | Limit | Value | Verdict | Held there | Note |", "|---|---|---|---|---|---|---|---|"]
    for verdict in judged:
        lines.append(f"| {verdict.bench} | {verdict.crossing} | {verdict.row} | {verdict.limit} | {verdict.value} | "
                     f"{verdict.word} | {verdict.held} | {escape(verdict.note)} |")
    bare = [bench for bench in dict.fromkeys(run.bench for run in runs) if bench not in {verdict.bench for verdict in judged}]
    lines += [""] + [f"No row of {config} carries a figure of {', '.join(bare)}.", ""] * bool(bare)
    lines += [summary(runs, judged), ""]
    (out / "table.md").write_text("\n".join(lines))

    with open(out / "table.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["kind", "bench", "crossing", "name", "value", "limit", "verdict", "held", "note"])
        for run in runs:
            table.writerow(["run", run.bench, run.crossing, "", "", "", "failed" if run.fault else "ran", "", run.fault])
            for name, value in run.figures.items():
                table.writerow(["figure", run.bench, run.crossing, name, value_text(value), "", "", "", ""])
        for verdict in judged:
            table.writerow(["row", verdict.bench, verdict.crossing, verdict.row, verdict.value, verdict.limit,
                            verdict.word.lower(), verdict.held, verdict.note])


def escape(text):
    return text.replace("|", r"\|").replace("\n", " ")


def failures(runs, judged):
    """Failed runs, rows with no value at any crossing, and rows held there that miss their limit."""
    broken = [run for run in runs if run.fault]
    empty = [verdict for verdict in judged if not verdict.measured]
    missed = [verdict for verdict in judged if verdict.measured and not verdict.passed and verdict.held == "yes"]
    return broken, empty, missed


def summary(runs, judged):
    broken, empty, missed = failures(runs, judged)
    other = sum(verdict.measured and not verdict.passed and verdict.held != "yes" for verdict in judged)
    held = sum(verdict.measured and verdict.held == "yes" for verdict in judged)
    return (f"{len(broken)} of {len(runs)} runs failed. {len(empty)} of {len(judged)} rows have no value. "
            f"{len(missed)} of {held} measured rows held at their crossing miss their limit, "
            f"and {other} rows set at other corners or stretch miss it there.")


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_folder(out, bench, crossing):
    return out / "runs" / f"{bench}.{crossing}"


def simulate(config, bench, crossing, out):
    folder = run_folder(out, bench, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--samples", "0", "-j", "1",
               "--out", str(folder / "signoff")]
    with open(folder / "sim.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    (folder / "exit_code").write_text(f"{done.returncode}\n")


def collect(out, bench, crossing):
    folder = run_folder(out, bench, crossing)
    try:
        text = (folder / "sim.log").read_text()
        code = int((folder / "exit_code").read_text())
    except (OSError, ValueError) as error:
        return Run(bench, crossing, fault=f"no finished run in {folder} ({error.__class__.__name__})")
    run = parse_summary(text, bench, crossing)
    if code not in (0, 1) and not run.fault:
        run.fault = f"signoff exited with {code}"
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--benches", nargs="+", default=list(DEFAULT_BENCHES))
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--table-only", action="store_true", help="judge the runs already in OUT")
    args = parser.parse_args(argv)

    root, out = pathlib.Path.cwd(), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        tables = read_chain(args.config, root)
        corners = crossing_corners(tables)
        crossing_file = out / "bausteinsram.crossings.toml"
        if not args.table_only:
            crossing_file.write_text(crossing_config(args.config, tables, args.benches, root))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    pairs = [(bench, corner["name"]) for bench in args.benches for corner in corners]
    if not args.table_only:
        jobs = max(1, min(args.jobs, MOST_JOBS))
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            list(pool.map(lambda pair: simulate(crossing_file, *pair, out), pairs))

    runs = [collect(out, *pair) for pair in pairs]
    judged = verdicts(runs, entries(tables, "spec"), corners)
    write_tables(out, runs, judged, corners, args.config)
    print(summary(runs, judged))
    print(f"tables in {out}/table.md and {out}/table.csv")
    return 1 if any(failures(runs, judged)) else 0


if __name__ == "__main__":
    sys.exit(main())
