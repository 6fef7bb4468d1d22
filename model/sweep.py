#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sweep.py   datasheet curves of the model at typical process
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import access_runs, leakage                      # noqa: E402
from model.fit import FitError                            # noqa: E402
from model.parameters import ZERO_CELSIUS, design         # noqa: E402

TEMPERATURES = (-40, 25, 85)
SUPPLIES = (1.62, 1.8, 1.98)
CURVE_TEMPERATURES = np.linspace(-40, 85, 26)
CURVE_SUPPLIES = np.linspace(1.62, 1.98, 19)
ACCESS_TERMS = ("clock_to_wordline", "wordline_rise", "bitline_delay", "sense_to_dout")


def run_point(config, out, celsius, supply):
    """One model bench run at tt, with the macro's read beside the access model."""
    folder = out / f"t{celsius}_v{supply}"
    command = ["signoff", "sim", str(config), "model", "--corner", "tt",
               "--at", f"temp={celsius}", "--at", f"vdd={supply}", "--out", str(folder)]
    environment = dict(os.environ, **{access_runs.SWITCH: "1"})
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    (out / f"t{celsius}_v{supply}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not list(folder.glob("spec/model/*/model.json")):
        reasons = [line.split("model: ", 1)[1] for line in (result.stdout + result.stderr).splitlines()
                   if "model: " in line]
        return f"{celsius} C {supply} V: {reasons[-1] if reasons else 'exit ' + str(result.returncode)}"
    return None


def run_points(config, out, jobs):
    """Every temperature and supply of the grid, jobs runs at a time."""
    grid = [(celsius, supply) for celsius in TEMPERATURES for supply in SUPPLIES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda point: run_point(config, out, *point), grid))
    return [failure for failure in results if failure]


def records(out):
    found = []
    for path in sorted(out.glob("t*_v*/spec/model/*/model.json")):
        found.append(json.loads(path.read_text()))
    if not found:
        raise FitError(f"no model run under {out}")
    return found


SCALE_TERMS = ("i0", "j0", "g0")


def carried(temperatures, values, celsius, scale):
    """A term at celsius from its values at the fitted temperatures, through every point."""
    order = np.argsort(temperatures)
    temperatures = np.asarray(temperatures, dtype=float)[order]
    values = np.asarray(values, dtype=float)[order]
    if scale:
        if np.all(values == 0):
            return 0.0
        if np.any(values < 0):
            raise FitError(f"scale term {list(values)} is negative")
        if np.any(values == 0):
            # a GIDL term that the fit finds at one temperature only
            return float(np.interp(celsius, temperatures, values))
        inverse = 1 / (temperatures + ZERO_CELSIUS)
        return float(np.exp(np.interp(1 / (celsius + ZERO_CELSIUS), inverse[::-1], np.log(values)[::-1])))
    return float(np.interp(celsius, temperatures, values))


def curve_rows(found):
    """Model curves between the fitted points, and the points themselves."""
    rows = []
    for record in found:
        rows.append({"kind": "slice", "celsius": record["celsius"], "supply": record["supply"],
                     "core_leakage_na": record["figures"]["slice_leakage_na"]})
        rows.append({"kind": "model_point", "celsius": record["celsius"], "supply": record["supply"],
                     "core_leakage_na": record["figures"]["model_leakage_na"]})

    # Every term is carried between neighbouring fitted temperatures: a
    # scale term (current) as log against 1/T, the others linear in T. A
    # single activation energy missed the 25 C points by a factor of two,
    # because the periphery's share changes with temperature, and a
    # parabola in 1/T through all three points dipped below the -40 C
    # point where the periphery is mostly GIDL.
    for supply in SUPPLIES:
        at_supply = sorted((r for r in found if abs(r["supply"] - supply) < 1e-6), key=lambda r: r["celsius"])
        if len(at_supply) < 2:
            continue
        temperatures = [r["celsius"] for r in at_supply]
        for celsius in CURVE_TEMPERATURES:
            terms = {}
            for kind, base in at_supply[0]["terms"].items():
                terms[kind] = {name: carried(temperatures, [r["terms"][kind][name] for r in at_supply],
                                             float(celsius), name in SCALE_TERMS)
                               for name in base}
            # the latched data state that leaks more, as at the points
            slices = []
            for data in at_supply[0]["predicted"]:
                periphery = carried(temperatures, [r["predicted"][data]["periphery"] for r in at_supply],
                                    float(celsius), True)
                slices.append(leakage.slice_leakage(terms, supply, float(celsius), periphery)["slice"])
            rows.append({"kind": "model", "celsius": round(float(celsius), 3), "supply": supply,
                         "core_leakage_na": design("columns") * max(slices) * 1e9})
    return rows


# ----------------------------------------------------------------------
# Access against supply
# ----------------------------------------------------------------------
# A run whose leakage half fails still leaves its access record, which is
# written first.

def access_records(out):
    found = [json.loads(path.read_text()) for path in sorted(out.glob("t*_v*/spec/model/*/access.json"))]
    if not found:
        raise FitError(f"no access record under {out}")
    return found


def access_rows(found):
    """Model points, macro points, and model curves whose terms are carried between the fitted supplies."""
    rows = []
    for record in found:
        terms = {name: record["terms"].get(name, record["predicted"].get(name)) for name in ACCESS_TERMS}
        rows.append({"kind": "model_point", "celsius": record["celsius"], "supply": record["supply"],
                     "access_ns": 1e9 * record["predicted"]["access"],
                     **{f"{name}_ns": 1e9 * value for name, value in terms.items()}})
        if record.get("reference"):
            rows.append({"kind": "macro", "celsius": record["celsius"], "supply": record["supply"],
                         "access_ns": record["reference"]["access_ns"]})

    # each term is a parabola in supply through its three fitted points
    for celsius in TEMPERATURES:
        points = sorted((row for row in rows if row["kind"] == "model_point" and row["celsius"] == celsius),
                        key=lambda row: row["supply"])
        if len(points) < len(SUPPLIES):
            continue
        supplies = [row["supply"] for row in points]
        curve = np.zeros_like(CURVE_SUPPLIES)
        for name in ACCESS_TERMS:
            curve += np.polyval(np.polyfit(supplies, [row[f"{name}_ns"] for row in points], 2), CURVE_SUPPLIES)
        rows += [{"kind": "model", "celsius": celsius, "supply": round(float(supply), 4), "access_ns": float(value)}
                 for supply, value in zip(CURVE_SUPPLIES, curve)]
    return rows


def write_access(out, found):
    fields = ["kind", "celsius", "supply", "access_ns"] + [f"{name}_ns" for name in ACCESS_TERMS]
    with open(out / "access.csv", "w", newline="") as handle:
        handle.write("# generated by model/sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        writer.writerows(access_rows(found))


def main(argv=None):
    parser = argparse.ArgumentParser(description="model sweep at typical process")
    parser.add_argument("--config", default="signoff/bausteinsram.toml")
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--collect-only", action="store_true")
    parser.add_argument("--jobs", type=int, default=1, help="model bench runs at a time")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    runs = out / "runs"
    runs.mkdir(parents=True, exist_ok=True)

    failures = []
    if not arguments.collect_only:
        failures = run_points(arguments.config, runs, max(1, arguments.jobs))
        (out / "failures.txt").write_text("".join(f"{failure}\n" for failure in failures) or "none\n")
    write_access(out, access_records(runs))
    rows = curve_rows(records(runs))
    with open(out / "sweep.csv", "w", newline="") as handle:
        handle.write("# generated by model/sweep.py\n")
        writer = csv.DictWriter(handle, fieldnames=["kind", "celsius", "supply", "core_leakage_na"])
        writer.writeheader()
        writer.writerows(rows)
    if failures:
        print("model sweep: runs failed at " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, OSError, ValueError, KeyError) as error:
        print(f"model sweep: {error}", file=sys.stderr)
        sys.exit(1)
