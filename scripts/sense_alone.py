#!/usr/bin/env python3
# ----------------------------------------------------------------------
# sense_alone.py   runs the amplifier-alone testbench at one corner
# ----------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense_alone.sp"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1")

# Devices whose names start with these are the output latch and driver,
# and take their own supply in the testbench.
OUTPUT_GROUP = ("xbuf", "xset", "xrst", "xhold", "xkeep", "xout")

# ---- corners ---------------------------------------------------------
# name: process, vdd, temperature, resistors and capacitors
CORNERS = {
    "tt":      ("tt", 1.80,  25, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ff_hot":  ("ff", 1.98,  85, "low"),
    "fs_hot":  ("fs", 1.62,  85, "nom"),
    "sf_cold": ("sf", 1.62, -40, "nom"),
}


class BenchError(Exception):
    pass


def header(corner, pdk_root):
    process, vdd, temp, passives = CORNERS[corner]
    base = pathlib.Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    rescap = "res_typical__cap_typical" if passives == "nom" else f"res_{passives}__cap_{passives}"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{passives}.spice",
        f"continuous/parameters_cap_{passives}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{rescap}.spice",
        f"rescap/{rescap}__lin.spice",
    ]
    lines = [f"* {corner}: {process}, {vdd} V, {temp} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = base / name
        if not path.is_file():
            raise BenchError(f"kit model file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def kit_cells(library_text):
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends.*?$", library_text, re.M | re.S | re.I):
        if match.group(1) in KIT_CELLS:
            found[match.group(1)] = match.group(0)
    missing = [name for name in KIT_CELLS if name not in found]
    if missing:
        raise BenchError(f"kit cells not found: {', '.join(missing)}")
    return "\n\n".join(found[name] for name in KIT_CELLS) + "\n"


def split_supply(cell_text):
    """The amplifier with the output group's vdd moved to a port of its own."""
    out, moved, inside = [], 0, False
    for line in cell_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and fields[1] == "bsram_sense_amp":
            if fields[2:] != ["bl", "blb", "sae", "dout", "vdd", "vss"]:
                raise BenchError("bsram_sense_amp ports changed")
            line = ".subckt bsram_sense_amp_split bl blb sae dout vdd vss vdd_out"
            inside = True
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0].lower().startswith(OUTPUT_GROUP):
            nodes = ["vdd_out" if node == "vdd" else node for node in fields[1:5]]
            line = " ".join([fields[0], *nodes, *fields[5:]])
            moved += 1
        out.append(line)
    if moved == 0:
        raise BenchError("no output latch devices found in bsram_sense_amp")
    return "\n".join(out).replace(".ends bsram_sense_amp", ".ends bsram_sense_amp_split") + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--cell", default=str(ROOT / "cells" / "bsram_sense_amp.sp"))
    parser.add_argument("--out", default=None)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = pathlib.Path(args.out or ROOT / "build" / "sense_alone" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    library = pathlib.Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    (folder / "header.sp").write_text(header(args.corner, pdk_root))
    (folder / "kit.sp").write_text(kit_cells(library.read_text()))
    (folder / "amp.sp").write_text(split_supply(pathlib.Path(args.cell).read_text()))
    overrides = "".join(f".param {item}\n" for item in args.param)
    (folder / "overrides.sp").write_text(overrides or "* none\n")

    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = [line for line in result.stdout.splitlines() if re.match(r"^\w+ = ", line)]
    if result.returncode != 0 or not figures:
        raise BenchError(f"ngspice failed, see {folder / 'run.log'}")
    print(f"# sense_alone, {args.corner}, {args.cell}")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"sense_alone: {error}", file=sys.stderr)
        sys.exit(1)
