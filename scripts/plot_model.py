#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_model.py   datasheet figures from the model sweep
# ----------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt    # noqa: E402

COLOURS = {1.62: "tab:blue", 1.8: "tab:green", 1.98: "tab:red"}
TEMPERATURE_COLOURS = {-40.0: "tab:blue", 25.0: "tab:green", 85.0: "tab:red"}


def read(path, column):
    """Rows of a sweep table with column as their value; the model curve must be there."""
    rows = []
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            rows.append({"kind": row["kind"], "celsius": float(row["celsius"]),
                         "supply": float(row["supply"]), "value": float(row[column])})
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"plot_model: {path}: unreadable row {row}: {error}")
    if not any(row["kind"] == "model" for row in rows):
        raise SystemExit(f"plot_model: {path} holds no model curve")
    return rows


def leakage_figure(rows, out):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    for supply, colour in COLOURS.items():
        curve = sorted((r for r in rows if r["kind"] == "model" and abs(r["supply"] - supply) < 1e-6),
                       key=lambda r: r["celsius"])
        points = [r for r in rows if r["kind"] == "slice" and abs(r["supply"] - supply) < 1e-6]
        axes.semilogy([r["celsius"] for r in curve], [r["value"] for r in curve], color=colour,
                      label=f"model, {supply:.2f} V")
        axes.semilogy([r["celsius"] for r in points], [r["value"] for r in points], "o", color=colour,
                      markerfacecolor="none", label=f"extracted slice, {supply:.2f} V")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Core standby leakage (nA)")
    axes.set_title("Standby core leakage, typical process, worse latched data", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def access_figure(rows, out):
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=120)
    for celsius, colour in TEMPERATURE_COLOURS.items():
        curve = sorted((r for r in rows if r["kind"] == "model" and r["celsius"] == celsius),
                       key=lambda r: r["supply"])
        points = [r for r in rows if r["kind"] == "macro" and r["celsius"] == celsius]
        if curve:
            axes.plot([r["supply"] for r in curve], [r["value"] for r in curve], color=colour,
                      label=f"model, {celsius:.0f} C")
        if points:
            axes.plot([r["supply"] for r in points], [r["value"] for r in points], "o", color=colour,
                      markerfacecolor="none", label=f"macro, extracted slices, {celsius:.0f} C")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Read access (ns)")
    axes.set_title("Read access, typical process", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures")
    parser.add_argument("sweep", help="sweep.csv written by model/sweep.py")
    parser.add_argument("--leakage", default="doc/model_leakage.png")
    parser.add_argument("--access-data", help="access.csv written by model/sweep.py")
    parser.add_argument("--access", default="doc/model_access.png")
    arguments = parser.parse_args(argv)
    rows = read(arguments.sweep, "core_leakage_na")
    leakage_figure(rows, arguments.leakage)
    if arguments.access_data:
        access_figure(read(arguments.access_data, "access_ns"), arguments.access)
    return 0


if __name__ == "__main__":
    sys.exit(main())
