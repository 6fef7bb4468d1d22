#!/usr/bin/env python3
# ----------------------------------------------------------------------
# netlist_from_json.py   SPICE subcircuit from mapped Yosys JSON
# ----------------------------------------------------------------------

import argparse
import json
import os
import re
import sys

KIT_PREFIX = "sky130_fd_sc_hd__"
VIEW_PREFIX = "bsram_hd_"
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------
# Kit subcircuits
# ----------------------------------------------------------------------

def spice_lines(text, error=NetlistError):
    """Statements of a SPICE text, continuation lines joined, comments
    dropped (whole lines and the rest of a line after ' $')."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise error("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_kit(path):
    """Return {cell: {"pins": [...], "body": [[...], ...]}} from a SPICE file."""
    if not os.path.isfile(path):
        raise NetlistError(f"kit SPICE not found: {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()

    cells = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {path}: {words[1]}")
            if len(words) < 2:
                raise NetlistError(f"bare .subckt line in {path}")
            pins = [word for word in words[2:] if "=" not in word]
            current = {"pins": pins, "body": []}
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            current["body"].append(words)
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def transistor_count(kit, cell, stack=()):
    """MOS devices in a kit cell, expanding nested cell instances."""
    if cell in stack:
        raise NetlistError(f"recursive subcircuit {cell}")
    total = 0
    for words in kit[cell]["body"]:
        model = next((word for word in reversed(words) if "=" not in word), "")
        if model.startswith("sky130_fd_pr__"):
            total += "fet" in model
        elif model in kit:
            total += transistor_count(kit, model, stack + (cell,))
        else:
            raise NetlistError(f"{cell}: unknown device {model}")
    return total


# ----------------------------------------------------------------------
# Extracted views
# ----------------------------------------------------------------------
# The views carry names of their own because sign-off replaces every
# instance of a kit cell with the kit's SPICE, which has neither junction
# areas nor wiring.

def view_name(cell):
    if not cell.startswith(KIT_PREFIX):
        raise NetlistError(f"{cell} is not a kit cell")
    return VIEW_PREFIX + cell[len(KIT_PREFIX):]


def read_views(path):
    """Return {view: {"pins": [...], "text": "...", "transistors": n}} from the extracted library."""
    if not os.path.isfile(path):
        raise NetlistError(f"cell views not found: {path}")
    with open(path, encoding="utf-8") as handle:
        text = handle.read()

    views = {}
    pattern = r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b[^\n]*$"
    for match in re.finditer(pattern, text, re.I | re.M | re.S):
        name, pins, body = match.group(1), match.group(2).split(), match.group(3)
        if not name.startswith(VIEW_PREFIX) or name in views:
            raise NetlistError(f"{path}: unexpected or repeated subcircuit {name}")
        if KIT_PREFIX in match.group(0):
            raise NetlistError(f"{path}: view {name} refers to a kit cell")
        transistors = sum(1 for line in body.splitlines()
                          if line[:1].upper() == "X" and re.search(r"\bsky130_fd_pr__\w*fet", line))
        if not transistors:
            raise NetlistError(f"{path}: view {name} holds no transistors")
        views[name] = {"pins": pins, "text": match.group(0), "transistors": transistors}
    if not views:
        raise NetlistError(f"no views in {path}")
    return views


# ----------------------------------------------------------------------
# Wire loads
# ----------------------------------------------------------------------
# Nets between cells get the wire of the kit Liberty's default wire-load
# table (sky130_fd_sc_hd at tt, "Small": 0.0142 fF/um, 23 um at fanout 1).

UNITS = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}


def read_wire_load(path):
    """The default wire-load table of a Liberty file, capacitance in F per um."""
    if not os.path.isfile(path):
        raise NetlistError(f"Liberty not found: {path}")
    with open(path, encoding="utf-8", errors="replace") as handle:
        text = handle.read()

    default = re.search(r"^\s*default_wire_load\s*:\s*\"?([\w.]+)\"?\s*;", text, re.M)
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    if not default or not unit or unit.group(2).lower() not in UNITS:
        raise NetlistError(f"{path}: no default_wire_load or capacitive_load_unit")
    name = default.group(1)
    block = re.search(r"wire_load\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{([^{}]*)\}", text)
    if not block:
        raise NetlistError(f"{path}: no wire_load table {name}")

    table = {"name": name, "lengths": {}}
    for statement in filter(None, (part.strip() for part in block.group(1).split(";"))):
        simple = re.fullmatch(r"(\w+)\s*:\s*([-+\d.eE]+)", statement)
        pair = re.fullmatch(r"fanout_length\s*\(\s*(\d+)\s*,\s*([-+\d.eE]+)\s*\)", statement)
        try:
            if simple:
                table[simple.group(1)] = float(simple.group(2))
            elif pair and int(pair.group(1)) not in table["lengths"]:
                table["lengths"][int(pair.group(1))] = float(pair.group(2))
            else:
                raise ValueError
        except ValueError:
            raise NetlistError(f"{path}: unreadable line in wire_load {name}: {statement}") from None

    lengths = table["lengths"]
    if "capacitance" not in table or "slope" not in table or not lengths:
        raise NetlistError(f"{path}: wire_load {name} lacks capacitance, slope or fanout_length")
    if table["capacitance"] <= 0 or min(lengths) < 1 or min(lengths.values()) <= 0:
        raise NetlistError(f"{path}: wire_load {name} holds a value that is not positive")
    table["capacitance"] *= float(unit.group(1)) * UNITS[unit.group(2).lower()]
    return table


def wire_capacitance(table, fanout):
    """Wire capacitance of a net with fanout loads, in F.

    As in Liberty, fanouts between the table's rows are interpolated and
    those past its last row follow the slope."""
    lengths = table["lengths"]
    if fanout < 1:
        raise NetlistError(f"no wire load for fanout {fanout}")
    if fanout in lengths:
        length = lengths[fanout]
    elif fanout > max(lengths):
        length = lengths[max(lengths)] + table["slope"] * (fanout - max(lengths))
    else:
        below = max((row for row in lengths if row < fanout), default=None)
        above = min(row for row in lengths if row > fanout)
        if below is None:
            length = lengths[above] * fanout / above
        else:
            length = lengths[below] + (lengths[above] - lengths[below]) * (fanout - below) / (above - below)
    return table["capacitance"] * length


def fanouts(module):
    """Cell inputs on each net that runs between cells, by bit.

    Nets from the block's inputs count, because their wire to the cells
    lies inside the block. The outputs to the array are left out, because
    the macro netlist and the drawn slices already load them."""
    outward = {bit for port in module.get("ports", {}).values() if port.get("direction") != "input"
               for bit in port["bits"]}
    count = {}
    for cell in module.get("cells", {}).values():
        directions = cell.get("port_directions", {})
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) != "input":
                continue
            for bit in bits:
                if not isinstance(bit, str) and bit not in outward:
                    count[bit] = count.get(bit, 0) + 1
    return count


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

def safe_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    return name or "net"


def bit_names(name, port):
    width = len(port["bits"])
    if port.get("upto"):
        raise NetlistError(f"port {name} is declared [low:high], which is not handled")
    if width == 1:
        return [name]
    offset = port.get("offset", 0)
    return [f"{name}{offset + index}" for index in range(width)]


def read_design(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise NetlistError(f"design JSON not found: {path}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None


def pick_top(design, top):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("JSON holds no modules")
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not in JSON")
        return top, modules[top]
    tops = [name for name, module in modules.items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return tops[0], modules[tops[0]]


def cone(module, keep):
    """The module cut down to the cells that drive the output pins in keep, and the port pins they use."""
    pins = {pin: (bit, port["direction"]) for name, port in module.get("ports", {}).items()
            for bit, pin in zip(port["bits"], bit_names(name, port))}
    unknown = [pin for pin in keep if pins.get(pin, (None, ""))[1] != "output"]
    if unknown:
        raise NetlistError(f"--keep names no output pin: {', '.join(unknown)}")
    drivers = {}
    for cell_name, cell in module.get("cells", {}).items():
        directions = cell.get("port_directions", {})
        for pin, bits in cell.get("connections", {}).items():
            if directions.get(pin) == "output":
                drivers.update((bit, cell_name) for bit in bits)

    needed = {pins[pin][0] for pin in keep}
    cells, todo = {}, list(needed)
    while todo:
        cell_name = drivers.get(todo.pop())
        if cell_name is None or cell_name in cells:
            continue
        cell = cells[cell_name] = module["cells"][cell_name]
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if directions.get(pin) != "output":
                fresh = {bit for bit in bits if not isinstance(bit, str)} - needed
                needed |= fresh
                todo += fresh
    dropped = {pin for pin, (bit, direction) in pins.items()
               if pin not in keep and (direction == "output" or bit not in needed)}
    kept = {cell_name: cell for cell_name, cell in module["cells"].items() if cell_name in cells}
    return dict(module, cells=kept), dropped


def net_names(module, dropped=frozenset()):
    """Map every bit number of the module to a SPICE node name."""
    names = {}
    used = {"vdd", "vss"}
    ports = []

    for name, port in module.get("ports", {}).items():
        for bit, pin in zip(port["bits"], bit_names(name, port)):
            if pin in dropped:
                continue
            if pin.lower() in used:
                raise NetlistError(f"port name {pin} clashes with another port or supply")
            if isinstance(bit, str):
                raise NetlistError(f"port {pin} is tied to constant {bit}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {pin} share one net")
            names[bit] = pin
            used.add(pin.lower())
            ports.append(pin)

    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name", 1):
            continue
        base = safe_name(name)
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            candidate = base if width == 1 else f"{base}{net.get('offset', 0) + index}"
            if candidate.lower() in used:
                continue
            names[bit] = candidate
            used.add(candidate.lower())

    return ports, names, used


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def build(design, kit, views, wire_load, top=None, source="design JSON", keep=None, name=None):
    top, module = pick_top(design, top)

    # A net cut short by keep still has the wire of the whole sequencer
    loads = fanouts(module)
    dropped = frozenset()
    if keep:
        module, dropped = cone(module, keep)
    ports, names, used = net_names(module, dropped)

    def node(bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is driven by undefined constant {bit!r}")
        if bit not in names:
            fresh = f"n{bit}"
            while fresh.lower() in used:
                fresh += "_"
            names[bit] = fresh
            used.add(fresh.lower())
            generated.add(fresh)
        connected.add(bit)
        return names[bit]

    generated = set()
    connected = set()
    instances = []
    instance_names = set()
    used_views = set()
    hidden = 0
    transistors = 0

    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if not kind.startswith(KIT_PREFIX) or kind not in kit:
            raise NetlistError(f"cell {cell_name} has unknown type {kind}")
        connections = cell.get("connections", {})
        pins = kit[kind]["pins"]

        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins the kit lacks: {sorted(extra)}")
        view = view_name(kind)
        if view not in views:
            raise NetlistError(f"cell {cell_name} ({kind}) has no extracted view {view}")
        if views[view]["pins"] != pins:
            raise NetlistError(f"view {view} has ports {' '.join(views[view]['pins'])}, "
                               f"the kit {' '.join(pins)}")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"cell {cell_name} connects supply pin {pin}")
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"cell {cell_name} ({kind}) has no connection on {pin}")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
            nodes.append(node(bits[0], f"{cell_name}.{pin}"))

        # Unnamed cells take the name of the one net they drive
        if cell_name.startswith("$") or cell.get("hide_name", 0):
            directions = cell.get("port_directions", {})
            driven = [node(connections[pin][0], cell_name) for pin in pins
                      if directions.get(pin) == "output"]
            if len(driven) == 1 and driven[0] not in generated:
                label = driven[0]
            else:
                hidden += 1
                label = f"g{hidden}"
        else:
            label = safe_name(cell_name)
        while label.lower() in instance_names:
            label += "_"
        instance_names.add(label.lower())

        instances.append(f"X{label} {' '.join(nodes)} {view}")
        if views[view]["transistors"] != transistor_count(kit, kind):
            raise NetlistError(f"view {view} holds {views[view]['transistors']} transistors, "
                               f"the kit's {kind} {transistor_count(kit, kind)}")
        used_views.add(view)
        transistors += views[view]["transistors"]

    if not instances:
        raise NetlistError(f"module {top} holds no cells")

    wires = sorted((names[bit], wire_capacitance(wire_load, loads[bit])) for bit in connected if bit in loads)
    wire_total = sum(value for _, value in wires)

    subckt = name or top
    header = [
        f"* {subckt} generated by scripts/netlist_from_json.py from {source}, do not edit",
        f"* {len(instances)} cells, {transistors} transistors, extracted from the kit's layouts",
        f"* {len(wires)} nets with {wire_total * 1e15:.1f} fF of wire from wire_load {wire_load['name']}",
        *([f"* only the cells that drive {' '.join(keep)}"] if keep else []),
        "",
    ]
    body = [".subckt " + subckt] + wrap(ports + ["vdd", "vss"]) + [""] + instances
    body += ["", "* wire loads"] + [f"Cwire_{net} {net} vss {value * 1e15:.4g}f" for net, value in wires]
    body += ["", f".ends {subckt}", "", "* cells extracted from the kit's layouts", ""]
    body += [views[view]["text"] + "\n" for view in sorted(used_views)]
    summary = {"top": top, "cells": len(instances), "transistors": transistors, "wires": len(wires),
               "wire_ff": round(wire_total * 1e15, 3)}
    return "\n".join(header + body), summary


def wrap(words, width=76):
    lines, line = [], "+"
    for word in words:
        if len(line) + 1 + len(word) > width and line != "+":
            lines.append(line)
            line = "+"
        line += " " + word
    if line != "+":
        lines.append(line)
    return lines


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def kit_file(*parts):
    """A file of the kit's sky130_fd_sc_hd library, or None without PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


def default_kit():
    return kit_file("spice", "sky130_fd_sc_hd.spice")


def default_liberty():
    return kit_file("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a SPICE subcircuit of extracted kit cells from Yosys JSON.")
    parser.add_argument("design", help="Yosys JSON after mapping")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--kit-spice", default=default_kit(), help="kit standard-cell SPICE, for port order")
    parser.add_argument("--views", required=True, help="kit cells extracted by scripts/extract_cells.py")
    parser.add_argument("--liberty", default=default_liberty(), help="kit Liberty with the wire-load table")
    parser.add_argument("--keep", nargs="+", help="write only the cells that drive these output pins")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    args = parser.parse_args(argv)

    try:
        if not args.kit_spice or not args.liberty:
            raise NetlistError("no kit SPICE or Liberty: set PDK_ROOT or give --kit-spice and --liberty")
        kit = read_kit(args.kit_spice)
        views = read_views(args.views)
        wire_load = read_wire_load(args.liberty)
        design = read_design(args.design)
        text, summary = build(design, kit, views, wire_load, args.top, source=args.design, keep=args.keep,
                              name=args.name)
    except NetlistError as error:
        print(f"netlist_from_json: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"{summary['top']}: {summary['cells']} cells, {summary['transistors']} transistors, "
          f"{summary['wires']} wire loads of {summary['wire_ff']:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
