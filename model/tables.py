#!/usr/bin/env python3
# ----------------------------------------------------------------------
# tables.py   device tables for sizing, from the kit's models
# ----------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

# name: (model section, vdd, temperature)
CORNERS = {
    "tt":      ("tt", 1.80, 25),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot":  ("ff", 1.98, 85),
    "fs_hot":  ("fs", 1.62, 85),
    "sf_cold": ("sf", 1.62, -40),
}

GM_LENGTHS = (0.15, 0.25, 0.5, 1.0)
OFF_LENGTHS = (0.15, 0.25, 0.35, 0.5, 1.0)
FO4_CORNERS = ("tt", "ss_cold")
FO4_PFET_LENGTHS = (0.15, 0.35)
GATE_STEP = 0.005
DEVICES = ("nfet_01v8", "pfet_01v8")

# signoff runs ngspice with the kit's start-up settings, so the tables do too
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such vector", re.I)


class TableError(Exception):
    pass


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise TableError(f"{path}: no data")
    names = lines[0]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise TableError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: value that is not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def gm_over_id(gate_voltage, drain_current):
    """Transconductance and gm/ID from a gate sweep; current in the drain's own sign."""
    gate_voltage = np.asarray(gate_voltage, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    if gate_voltage.shape != drain_current.shape or gate_voltage.size < 3:
        raise TableError("gate sweep needs at least three points of equal length")
    if np.any(np.diff(gate_voltage) <= 0):
        raise TableError("gate voltage must rise monotonically")
    if np.any(drain_current <= 0):
        raise TableError("drain current must be positive over the sweep")
    gm = np.gradient(drain_current, gate_voltage)
    return gm, gm / drain_current


def crossings(time, voltage, level, direction):
    """Times where voltage crosses level, rising (+1) or falling (-1), interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float) - level
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    before, after = voltage[:-1], voltage[1:]
    if direction > 0:
        found = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        found = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[found] / (before[found] - after[found])
    return time[found] + share * (time[found + 1] - time[found])


def inverter_delays(time, vin, vout, level, settle=0.0):
    """Mean high-to-low and low-to-high delays of an inverting stage after settle."""
    delays = {}
    for edge, (in_dir, out_dir) in (("tphl", (1, -1)), ("tplh", (-1, 1))):
        inputs = crossings(time, vin, level, in_dir)
        outputs = crossings(time, vout, level, out_dir)
        values = []
        for start in inputs[inputs >= settle]:
            later = outputs[outputs > start]
            if later.size:
                values.append(later[0] - start)
        if not values:
            raise TableError(f"no {edge} edge after {settle:g} s")
        delays[edge] = float(np.mean(values))
    return delays["tphl"], delays["tplh"]


def largest(rows, key):
    """Row with the largest value of key."""
    if not rows:
        raise TableError("no rows")
    return max(rows, key=lambda row: row[key])


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def device(name, drain, gate, source, body, model, width, length):
    diffusion = 0.29
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"W={width:g} L={length:g} nf=1 ad={width * diffusion:.4g} as={width * diffusion:.4g} "
            f"pd={2 * (width + diffusion):.4g} ps={2 * (width + diffusion):.4g}")


def length_tag(length):
    return f"{length:g}".replace(".", "p")


def off_points(vdd):
    """(device, length, |Vds|) for every off-current point of a corner."""
    points = []
    for length in OFF_LENGTHS:
        points += [("nfet_01v8", length, 0.3), ("nfet_01v8", length, vdd)]
        points += [("pfet_01v8", length, round(vdd - 0.3, 3)), ("pfet_01v8", length, vdd)]
    return points


def write_deck(folder, corner, library):
    section, vdd, temperature = CORNERS[corner]
    lines = [
        f"device tables at {corner}",
        f'.lib "{library}" {section}',
        f".temp {temperature}",
        ".option gmin=1e-18",
        f"Vsup sup 0 {vdd}",
        "",
        "* off current",
    ]
    saved = []
    for index, (model, length, vds) in enumerate(off_points(vdd)):
        node = f"off{index}"
        if model.startswith("n"):
            lines.append(device(node, node, "0", "0", "0", model, 1.0, length))
            lines.append(f"Voff{index} {node} 0 {vds:g}")
        else:
            lines.append(device(node, node, "sup", "sup", "sup", model, 1.0, length))
            lines.append(f"Voff{index} {node} 0 {vdd - vds:.4g}")
        saved.append(f"i(Voff{index})")

    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "op",
        "wrdata off.txt " + " ".join(saved),
    ]

    if corner == "tt":
        lines += ["", "* gate sweeps", "Vgn gn 0 0", "Vsg sup gp 0"]
        for length in GM_LENGTHS:
            tag = length_tag(length)
            lines.append(device(f"gmn{tag}", f"gmn{tag}", "gn", "0", "0", "nfet_01v8", 1.0, length))
            lines.append(f"Vgmn{tag} gmn{tag} 0 {vdd / 2:g}")
            lines.append(device(f"gmp{tag}", f"gmp{tag}", "gp", "sup", "sup", "pfet_01v8", 1.0, length))
            lines.append(f"Vgmp{tag} gmp{tag} 0 {vdd / 2:g}")
        control += [
            f"dc Vgn 0 {vdd:g} {GATE_STEP:g}",
            "wrdata gm_nfet.txt " + " ".join(f"i(Vgmn{length_tag(length)})" for length in GM_LENGTHS),
            f"dc Vsg 0 {vdd:g} {GATE_STEP:g}",
            "wrdata gm_pfet.txt " + " ".join(f"i(Vgmp{length_tag(length)})" for length in GM_LENGTHS),
        ]

    if corner in FO4_CORNERS:
        lines += [
            "",
            "* fan-out-of-4 chains",
            ".subckt fo4_inverter in out sup pl=0.15",
            "Xn out in 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            "Xp out in sup sup sky130_fd_pr__pfet_01v8 W=0.84 L={pl} nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            ".ends fo4_inverter",
            f"Vin in 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)",
        ]
        saved = []
        for length in FO4_PFET_LENGTHS:
            tag = length_tag(length)
            lines.append(f"xdrive{tag} in a{tag} sup fo4_inverter pl={length:g}")
            for stage, (source, target) in enumerate((("a", "b"), ("b", "c"), ("c", "d"))):
                for copy in range(4):
                    output = f"{target}{tag}" if copy == 0 else f"{target}{tag}_{copy}"
                    lines.append(f"x{target}{copy}_{tag} {source}{tag} {output} sup fo4_inverter pl={length:g}")
            saved += [f"v(a{tag})", f"v(b{tag})"]
        control += [
            "tran 1p 8.5n",
            "wrdata fo4.txt " + " ".join(saved),
        ]

    control += ["quit", ".endc"]
    deck = folder / f"tables_{corner}.sp"
    deck.write_text("\n".join(lines + ["", *control, ".end", ""]))
    return deck


def run_corner(corner, library, scratch):
    folder = pathlib.Path(scratch) / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = write_deck(folder, corner, library)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise TableError(f"{corner}: ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise TableError(f"{corner}: ngspice failed ({detail}); see {folder / 'ngspice.log'}")
    return folder


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def off_rows(corner, folder):
    section, vdd, temperature = CORNERS[corner]
    data = read_wrdata(folder / "off.txt")
    rows = []
    for index, (model, length, vds) in enumerate(off_points(vdd)):
        name = f"i(voff{index})"
        if name not in data:
            raise TableError(f"{corner}: {name} missing from off.txt")
        current = data[name][0]
        # drain current into the nfet, out of the pfet
        current = -current if model.startswith("n") else current
        rows.append({"corner": corner, "process": section, "vdd_v": vdd, "temp_c": temperature,
                     "device": model, "l_um": length, "vds_v": vds, "ioff_a_per_um": current})
    return rows


def gm_rows(folder):
    rows = []
    vdd = CORNERS["tt"][1]
    for model, file, prefix, sign in (("nfet_01v8", "gm_nfet.txt", "vgmn", -1),
                                      ("pfet_01v8", "gm_pfet.txt", "vgmp", 1)):
        data = read_wrdata(folder / file)
        sweep = next(iter(data.values()))
        for length in GM_LENGTHS:
            name = f"i({prefix}{length_tag(length)})"
            if name not in data:
                raise TableError(f"{name} missing from {file}")
            current = sign * data[name]
            gm, ratio = gm_over_id(sweep, current)
            for vgs, drain, conductance, value in zip(sweep, current, gm, ratio):
                rows.append({"device": model, "l_um": length, "w_um": 1.0, "vds_v": vdd / 2,
                             "vgs_v": round(float(vgs), 4), "id_a": drain, "gm_s": conductance,
                             "gm_id_per_v": value})
    return rows


def fo4_rows(corner, folder):
    vdd = CORNERS[corner][1]
    data = read_wrdata(folder / "fo4.txt")
    time = data.get("time")
    if time is None:
        raise TableError(f"{corner}: fo4.txt has no time column")
    rows = []
    for length in FO4_PFET_LENGTHS:
        tag = length_tag(length)
        vin, vout = data.get(f"v(a{tag})"), data.get(f"v(b{tag})")
        if vin is None or vout is None:
            raise TableError(f"{corner}: fo4.txt lacks the chain with pfet L={length:g}")
        tphl, tplh = inverter_delays(time, vin, vout, vdd / 2, settle=2e-9)
        rows.append({"corner": corner, "pfet_l_um": length, "tphl_ps": tphl * 1e12,
                     "tplh_ps": tplh * 1e12, "fo4_ps": (tphl + tplh) / 2 * 1e12})
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    root = os.environ.get("PDK_ROOT")
    if not root:
        print("tables: PDK_ROOT is not set", file=sys.stderr)
        return 1
    library = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        print(f"tables: {library} not found", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    scratch = args.out / "runs"
    shutil.rmtree(scratch, ignore_errors=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            folders = dict(zip(CORNERS, pool.map(lambda corner: run_corner(corner, library, scratch), CORNERS)))

        off = [row for corner in CORNERS for row in off_rows(corner, folders[corner])]
        gm = gm_rows(folders["tt"])
        fo4 = [row for corner in FO4_CORNERS for row in fo4_rows(corner, folders[corner])]
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1

    write_csv(args.out / "off_current.csv", off)
    write_csv(args.out / "gm_id.csv", gm)
    write_csv(args.out / "fo4_delay.csv", fo4)

    # summaries
    peaks = []
    for model in DEVICES:
        for length in (GM_LENGTHS[0], GM_LENGTHS[-1]):
            rows = [row for row in gm if row["device"] == model and row["l_um"] == length
                    and row["vgs_v"] >= 0.2]
            peaks.append(f"{model} L={length:g} {largest(rows, 'gm_id_per_v')['gm_id_per_v']:.1f}/V")
    print(f"gm_id.csv: {len(gm)} rows at tt, peak gm/ID " + ", ".join(peaks))
    worst = largest([row for row in off if row["device"] == "pfet_01v8"
                     and row["vds_v"] == row["vdd_v"]], "ioff_a_per_um")
    print(f"off_current.csv: {len(off)} rows over {len(CORNERS)} corners, largest pfet_01v8 "
          f"{worst['ioff_a_per_um'] * 1e12:.3g} pA/um at L={worst['l_um']:g} {worst['corner']}")
    print("fo4_delay.csv: " + ", ".join(
        f"{row['corner']} pfet L={row['pfet_l_um']:g} {row['fo4_ps']:.1f} ps" for row in fo4))
    return 0


if __name__ == "__main__":
    sys.exit(main())
