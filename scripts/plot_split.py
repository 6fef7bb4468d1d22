#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_split.py   bitline split at sae against corner
# ----------------------------------------------------------------------

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("ss_cold", "sf_cold", "tt", "fs_hot", "ff_hot")
ROWS = ("split_at_sae_smallest", "split_at_sae_largest")
FLOOR_MV = 60
CEILING_MV = 600


def read_splits(path):
    """Smallest and largest split of each corner from a sign-off values.csv."""
    found = {row: {} for row in ROWS}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") in found and record.get("where") in CORNERS:
                try:
                    found[record["row"]][record["where"]] = float(record["value"])
                except ValueError:
                    raise SystemExit(f"{path}: {record['row']} at {record['where']} is not a number")
    for row in ROWS:
        missing = [corner for corner in CORNERS if corner not in found[row]]
        if missing:
            raise SystemExit(f"{path}: {row} has no value at {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--run", required=True, help="name of the run, printed under the plot")
    args = parser.parse_args(argv)
    splits = read_splits(args.values)

    # plot
    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    positions = range(len(CORNERS))
    low = [splits[ROWS[0]][corner] for corner in CORNERS]
    high = [splits[ROWS[1]][corner] for corner in CORNERS]
    axes.vlines(positions, low, high, colors="tab:blue", linewidth=6, label="function bench, every read")
    axes.axhline(FLOOR_MV, color="tab:red", linestyle="--", linewidth=1, label="3 x 20 mV offset budget")
    axes.axhline(CEILING_MV, color="tab:gray", linestyle=":", linewidth=1, label="600 mV ceiling")
    axes.set_xticks(list(positions), CORNERS)
    axes.set_ylabel("split at sae (mV)")
    axes.set_ylim(0, 650)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title(f"Bitline split at sae, {args.run}", fontsize=9)
    figure.tight_layout()
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
