#!/usr/bin/env python3
# ----------------------------------------------------------------------
# extract_cells.py   sequencer kit cells extracted from their layouts
# ----------------------------------------------------------------------

import argparse
import collections
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from netlist_from_json import (KIT_PREFIX, NetlistError, default_kit, read_design, spice_lines,  # noqa: E402
                               read_kit, view_name)

DEVICE_PREFIX = "sky130_fd_pr__"
JUNCTION = ("ad", "as", "pd", "ps")
INNER_NODE = re.compile(r"^[aw]_-?\d+_-?\d+#$")
MAGIC_TIMEOUT = 300
DONE = "extract_cells: done"
SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")
GROUND_PIN = "VGND"
COUPLING_FLOOR = 0.1e-15     # F

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class ExtractError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ExtractError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# ----------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------

def magic_script(cells, layouts, work):
    """Tcl for Magic: each cell extracted with capacitance and no resistance."""
    lines = ["drc off", "if {[catch {"]
    for cell in cells:
        lines += [
            f"  load {layouts / cell}",
            "  select top cell",
            f"  extract path {work}",
            "  extract do capacitance",
            "  extract do coupling",
            "  extract no resistance",
            "  extract all",
            "  ext2spice format ngspice",
            "  ext2spice subcircuit top on",
            "  ext2spice merge none",
            "  ext2spice cthresh 0",
            f"  ext2spice -p {work} -o {work / (cell + '.spice')}",
        ]
    # A Tcl error ends Magic's script with exit status 0, so the error is
    # caught here and turned into a status, and the last line is a marker.
    lines += ["} message]} {", "  puts stderr \"extract_cells: $message\"", "  exit 1", "}",
              f"puts \"{DONE}\"", "exit 0", ""]
    return "\n".join(lines)


def run_magic(cells, layouts, magicrc, work):
    missing = [cell for cell in cells if not (layouts / f"{cell}.mag").is_file()]
    if missing:
        raise ExtractError(f"no layout in {layouts} for {', '.join(missing)}")
    if not magicrc.is_file():
        raise ExtractError(f"Magic startup file not found: {magicrc}")
    if shutil.which("magic") is None:
        raise ExtractError("magic is not on PATH")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    script = work / "extract.tcl"
    script.write_text(magic_script(cells, layouts, work))

    environment = dict(os.environ, MAGTYPE="mag")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                                cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic ran longer than {MAGIC_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (work / "magic.log").write_text(log)

    # Magic creates an empty cell for a layout it cannot read, and goes on
    trouble = [line for line in log.splitlines()
               if re.search(r"couldn't be read|^Error|extract_cells: (?!done)", line)]
    if result.returncode != 0 or trouble or DONE not in log:
        detail = trouble[0] if trouble else f"exit {result.returncode}"
        raise ExtractError(f"Magic failed ({detail}), see {work / 'magic.log'}")

    texts = {}
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file() or path.stat().st_size == 0:
            raise ExtractError(f"Magic wrote no netlist of {cell}")
        texts[cell] = path.read_text()
    return texts


# ----------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------

def logical_lines(text):
    """Statements of a SPICE text, continuation lines joined, comments dropped."""
    return spice_lines(text, ExtractError)


def parse_extraction(text, cell):
    """Ports, devices and capacitors of one cell as Magic wrote it."""
    lines = logical_lines(text)
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise ExtractError(f"{cell}: the extraction does not start with .subckt")
    header = lines[0].split()
    if len(header) < 2 or header[1] != cell:
        raise ExtractError(f"{cell}: the extraction holds {header[1] if len(header) > 1 else 'no name'}")
    if len(lines) < 2 or not re.match(r"^\.ends\b", lines[-1], re.I):
        raise ExtractError(f"{cell}: the extraction has no .ends")

    devices, capacitors = [], []
    for line in lines[1:-1]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "X":
            devices.append(parse_device(words, cell))
        elif kind == "C":
            if len(words) != 4:
                raise ExtractError(f"{cell}: unreadable capacitor: {line}")
            value = spice_number(words[3])
            if value < 0:
                raise ExtractError(f"{cell}: negative capacitor: {line}")
            capacitors.append((words[1], words[2], value))
        else:
            raise ExtractError(f"{cell}: unexpected element in the extraction: {line}")
    if not devices:
        raise ExtractError(f"{cell}: the extraction holds no devices")
    return {"ports": header[2:], "devices": devices, "capacitors": capacitors}


def parse_device(words, cell):
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or not nodes[4].startswith(DEVICE_PREFIX):
        raise ExtractError(f"{cell}: unreadable device: {' '.join(words)}")
    missing = [key for key in ("w", "l") + JUNCTION if key not in values]
    if missing:
        raise ExtractError(f"{cell}: device {words[0]} lacks {', '.join(missing)}")
    sizes = {key: spice_number(value) for key, value in values.items()}
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise ExtractError(f"{cell}: device {words[0]} has no size")
    return {"name": words[0], "nodes": nodes[:4], "model": nodes[4], "values": values, "sizes": sizes}


def kit_devices(body):
    """(model, W, L) of each kit device, with W and L in um (the kit writes 0.42 um as 420000u)."""
    found = collections.Counter()
    for words in body:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model.startswith(DEVICE_PREFIX) and "fet" in model:
            found[(model, round(spice_number(values["w"]), 4), round(spice_number(values["l"]), 4))] += 1
    return found


def check(extracted, kit_cell, cell):
    """Ports by name, nodes, and devices against the kit's netlist of the cell."""
    ports, kit_ports = extracted["ports"], kit_cell["pins"]
    if len(set(ports)) != len(ports):
        raise ExtractError(f"{cell}: the extraction repeats a port: {' '.join(ports)}")
    missing, extra = sorted(set(kit_ports) - set(ports)), sorted(set(ports) - set(kit_ports))
    if missing or extra:
        raise ExtractError(f"{cell}: ports differ from the kit's, missing {missing or 'none'}, "
                           f"extra {extra or 'none'}")

    # Every node other than a port must be one that Magic named by position.
    # A substrate node of its own (VSUBS) or a global would leave the well
    # and substrate capacitance off VPB and VNB.
    nodes = {node for device in extracted["devices"] for node in device["nodes"]}
    nodes |= {node for capacitor in extracted["capacitors"] for node in capacitor[:2]}
    stray = sorted(node for node in nodes - set(ports) if not INNER_NODE.match(node))
    if stray:
        raise ExtractError(f"{cell}: nodes that are neither ports nor inner nets: {', '.join(stray)}")

    # The models' W and L are in um, as in the kit's SPICE, so both compare
    drawn = collections.Counter((device["model"], round(device["sizes"]["w"], 4), round(device["sizes"]["l"], 4))
                                for device in extracted["devices"])
    expected = kit_devices(kit_cell["body"])
    if drawn != expected:
        raise ExtractError(f"{cell}: devices differ from the kit's netlist, extracted only "
                           f"{dict(drawn - expected) or 'none'}, kit only {dict(expected - drawn) or 'none'}")


def view(extracted, kit_cell, cell):
    """The cell as a subcircuit under its view name, ports in the kit's order."""
    name = view_name(cell)
    lines = [f".subckt {name} {' '.join(kit_cell['pins'])}"]
    for device in extracted["devices"]:
        values = " ".join(f"{key}={device['values'][key]}" for key in ("w", "l") + JUNCTION)
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {values}")

    grounded, couplings = lumped(extracted["capacitors"])
    kept = [(node, GROUND_PIN, value) for node, value in grounded] + couplings
    for index, (first, second, value) in enumerate(kept):
        lines.append(f"C{index} {first} {second} {value * 1e15:.5g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def lumped(capacitors):
    """Each node's capacitance to the supplies as one capacitor, and the couplings worth keeping.

    Magic writes some 50 capacitors a cell, most under 0.1 fF, and with
    every one of them the column testbench ran 22% longer than on the
    kit's netlists. Capacitors to any supply pin are summed onto one to
    VGND, parallel couplings are summed, and a coupling under
    COUPLING_FLOOR moves whole onto each of its two nodes' own, so every
    node keeps its whole capacitance (5% longer).

    Magic lists a cell's capacitors in an order that changes from run to
    run, so every sum is math.fsum, which rounds the same in any order."""
    grounded, couplings = collections.defaultdict(list), collections.defaultdict(list)
    for first, second, value in capacitors:
        if first in SUPPLY_PINS and second in SUPPLY_PINS:
            continue
        if second in SUPPLY_PINS:
            grounded[first].append(value)
        elif first in SUPPLY_PINS:
            grounded[second].append(value)
        elif first != second:
            couplings[tuple(sorted((first, second)))].append(value)
    kept = []
    for (first, second), values in sorted(couplings.items()):
        value = math.fsum(values)
        if value >= COUPLING_FLOOR:
            kept.append((first, second, value))
        else:
            grounded[first] += values
            grounded[second] += values
    totals = ((node, math.fsum(values)) for node, values in sorted(grounded.items()))
    return [(node, value) for node, value in totals if value > 0], kept


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

def design_cells(design):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise ExtractError("the design JSON holds no modules")
    cells = {cell.get("type", "") for module in modules.values() for cell in module.get("cells", {}).values()}
    kit_cells = sorted(cell for cell in cells if cell.startswith(KIT_PREFIX))
    if not kit_cells:
        raise ExtractError("the design uses no kit cells")
    return kit_cells


def library(texts, kit, source):
    views, devices, capacitance = [], 0, 0.0
    for cell in sorted(texts):
        if cell not in kit:
            raise ExtractError(f"{cell} is not in the kit's SPICE")
        extracted = parse_extraction(texts[cell], cell)
        check(extracted, kit[cell], cell)
        views.append(view(extracted, kit[cell], cell))
        devices += len(extracted["devices"])
        capacitance += sum(value for _, _, value in extracted["capacitors"])
    header = [f"* bsram_sequencer_cells.sp generated by scripts/extract_cells.py from {source}, do not edit",
              f"* {len(views)} cells, {devices} transistors, {capacitance * 1e15:.1f} fF in all",
              "* capacitance only, W and L in um, junction areas in um2", ""]
    return "\n".join(header + ["\n\n".join(views), ""])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    root = os.environ.get("PDK_ROOT", "")
    parser = argparse.ArgumentParser(description="Extract the kit cells of a design from the kit's layouts.")
    parser.add_argument("design", help="Yosys JSON after mapping")
    parser.add_argument("-o", "--output", required=True, help="SPICE library to write")
    parser.add_argument("--kit-spice", default=default_kit(), help="kit standard-cell SPICE, for port order")
    parser.add_argument("--layouts", help="folder of the kit's .mag files")
    parser.add_argument("--magicrc", help="Magic startup file of the kit")
    parser.add_argument("--work", default="build/logic/extract", help="folder for Magic's files")
    args = parser.parse_args(argv)

    kit_ref = pathlib.Path(root, "sky130A", "libs.ref", "sky130_fd_sc_hd")
    layouts = pathlib.Path(args.layouts) if args.layouts else kit_ref / "mag"
    magicrc = pathlib.Path(args.magicrc) if args.magicrc else pathlib.Path(root, "sky130A", "libs.tech", "magic",
                                                                           "sky130A.magicrc")
    try:
        if not root and not (args.layouts and args.magicrc and args.kit_spice):
            raise ExtractError("PDK_ROOT is not set")
        cells = design_cells(read_design(args.design))
        kit = read_kit(args.kit_spice)
        unknown = [cell for cell in cells if cell not in kit]
        if unknown:
            raise ExtractError(f"not in the kit's SPICE: {', '.join(unknown)}")
        texts = run_magic(cells, layouts.resolve(), magicrc.resolve(), pathlib.Path(args.work).resolve())
        text = library(texts, kit, f"the kit's layouts of {len(cells)} cells")
    except (ExtractError, NetlistError) as error:
        print(f"extract_cells: error: {error}", file=sys.stderr)
        return 1

    pathlib.Path(args.output).write_text(text)
    print(f"extract_cells: {len(cells)} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
