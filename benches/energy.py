#!/usr/bin/env python3
# ----------------------------------------------------------------------
# energy.py   read energy of the macro, split by block
# ----------------------------------------------------------------------

import json
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

import measure                   # noqa: E402
from model import spice          # noqa: E402

BENCH = ROOT / "benches" / "energy.sp"
MACRO = ROOT / "cells" / "bausteinsram.sp"
REPLICA = ROOT / "cells" / "bsram_replica.sp"
SEQUENCER = ROOT / "build" / "bsram_sequencer.sp"
STIMULUS = ROOT / "build" / "stimulus" / "energy.sp"
TABLE = ROOT / "build" / "stimulus" / "energy.json"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

GROUPS = ("amplifier", "output_latch", "bitline", "cell", "write_driver", "sae", "decoder", "sequencer", "replica")
SUPPLY = "vdd"
SUPPLY_SOURCE = "Vdd"


class SplitError(Exception):
    pass


def supplies():
    return [f"{SUPPLY}_{group}" for group in GROUPS]


# ----------------------------------------------------------------------
# Net groups of the drawn slice
# ----------------------------------------------------------------------
# The extracted slice keeps the labelled names of its nets, so each
# element on vdd is metered by the net that it charges. Inner nets of the
# sense amplifier carry the prefix xsense_; those of its output latch and
# driver are listed here.

OUTPUT_LATCH_NETS = ("set", "held", "held_n", "keep_p", "keep_n")
# The write driver's restore rail feeds the bitlines through the
# cross-coupled pair, whose devices join the two nets, so the rail is
# metered with the bitlines.
RESTORE_NETS = ("restore",)
PORT_GROUPS = {"bl": "bitline", "blb": "bitline", "dout": "output_latch", "sae": "sae", "din": "sequencer",
               "write_en": "sequencer", "pre_n": "sequencer", "awake": "sequencer", "vgnd": "cell", "vss": "cell"}


def net_group(net):
    net = net.lower()
    if net in PORT_GROUPS:
        return PORT_GROUPS[net]
    if re.fullmatch(r"wl\d+", net):
        return "decoder"
    if net.startswith("xcell"):
        return "cell"
    if net.startswith("xwrite_"):
        return "bitline" if net[len("xwrite_"):] in RESTORE_NETS else "write_driver"
    if net.startswith("xprecharge_"):
        return "bitline"
    if net.startswith("xsense_"):
        return "output_latch" if net[len("xsense_"):] in OUTPUT_LATCH_NETS else "amplifier"
    raise SplitError(f"net {net} of the slice belongs to no energy group")


def logical_lines(text):
    """Lines of a netlist with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def element_group(tokens):
    """Energy group of a slice element with a terminal on vdd, from the nets that its current charges."""
    name = tokens[0].lower()
    if name.startswith("x"):
        drain, gate, source, body = (token.lower() for token in tokens[1:5])
        nets = [net for net in (drain, source) if net != SUPPLY] or [gate]
    elif name.startswith("c"):
        nets = [net.lower() for net in tokens[1:3] if net.lower() != SUPPLY]
    else:
        raise SplitError(f"element {tokens[0]} on vdd is neither a device nor a capacitor")
    if not nets:
        raise SplitError(f"element {tokens[0]} has every terminal on vdd")
    groups = {net_group(net) for net in nets}
    if len(groups) > 1:
        raise SplitError(f"element {tokens[0]} joins nets of the groups {', '.join(sorted(groups))}")
    return groups.pop()


def metered_slice(netlist_text, name="bsram_column"):
    """The extracted slice with every element on vdd moved to the supply of its group."""
    lines = logical_lines(netlist_text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"^\.subckt\s+{name}\s", line, re.I)]
    if len(starts) != 1:
        raise SplitError(f"the netlist holds {len(starts)} subcircuits {name}")
    start = starts[0]
    ends = [index for index in range(start, len(lines)) if re.match(r"^\.ends\b", lines[index], re.I)]
    if not ends:
        raise SplitError(f"subcircuit {name} has no .ends")
    header = lines[start].split()
    ports = [port.lower() for port in header[2:]]
    if SUPPLY not in ports:
        raise SplitError(f"subcircuit {name} has no port {SUPPLY}")
    index = ports.index(SUPPLY)
    out = [" ".join(header[:2 + index] + supplies() + header[3 + index:]).replace(name, f"{name}_metered", 1)]
    for line in lines[start + 1:ends[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or SUPPLY not in (token.lower() for token in tokens):
            out.append(line)
            continue
        group = element_group(tokens)
        count = 5 if tokens[0].lower().startswith("x") else 3
        out.append(" ".join(f"{SUPPLY}_{group}" if position < count and token.lower() == SUPPLY else token
                            for position, token in enumerate(tokens)))
    out.append(f".ends {name}_metered")
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------
# Blocks around the slice
# ----------------------------------------------------------------------
# Instances are metered by their names in the generated netlists.

def rewire(text, name, rules, default=None):
    """Subcircuit name of text as name_metered, its vdd port as every supply, and each instance's vdd by rule."""
    out, inside = [], False
    for line in logical_lines(text):
        tokens = line.split()
        if re.match(rf"^\.subckt\s+{name}\s", line, re.I):
            inside = True
            out.append(" ".join(" ".join(supplies()) if token.lower() == SUPPLY else token
                                for token in [tokens[0], f"{name}_metered"] + tokens[2:]))
            continue
        if re.match(rf"^\.ends\b", line, re.I) and inside:
            out.append(f".ends {name}_metered")
            inside = False
            continue
        if not inside or not tokens or tokens[0].startswith("*"):
            continue
        if SUPPLY in (token.lower() for token in tokens):
            replacement = next((value for pattern, value in rules if re.match(pattern, tokens[0], re.I)), default)
            if replacement is None:
                raise SplitError(f"instance {tokens[0]} of {name} has no energy group")
            tokens = [replacement if token.lower() == SUPPLY else token for token in tokens]
        out.append(" ".join(tokens))
    if not out:
        raise SplitError(f"no subcircuit {name}")
    return "\n".join(out) + "\n"


def metered_macro(macro_text, replica_text):
    every = " ".join(supplies())
    replica = rewire(replica_text, "bsram_replica", [(r"xsense_delay$", f"{SUPPLY}_sae")], f"{SUPPLY}_replica")
    macro = rewire(macro_text, "bausteinsram", [(r"xsequencer$", f"{SUPPLY}_sequencer"),
                                                (r"x(predecode|wordline)", f"{SUPPLY}_decoder"),
                                                (r"xreplica$", every), (r"xcolumn\d+$", every)])
    macro = re.sub(r"\bbsram_replica\s*$", "bsram_replica_metered", macro, flags=re.M)
    macro = re.sub(r"\bbsram_column\s*$", "bsram_column_metered", macro, flags=re.M)
    return replica + "\n" + macro


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def group_sources(stimulus_text):
    """A supply source for each group, with the waveform of the stimulus's vdd source."""
    found = re.findall(rf"^{SUPPLY_SOURCE}\s+{SUPPLY}\s+0\s+(.+)$", stimulus_text, re.I | re.M)
    if len(found) != 1:
        raise SplitError(f"the stimulus has {len(found)} sources on {SUPPLY}")
    return "\n".join(f"Vsupply_{group} {SUPPLY}_{group} 0 {found[0]}" for group in GROUPS) + "\n"


def deck(header, netlist, cells_text):
    bench = BENCH.read_text().splitlines()
    body = [line for line in bench[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    return "\n".join([bench[0], f".include {header}", f".include {netlist}", f".include {SEQUENCER}", cells_text,
                      metered_slice(pathlib.Path(netlist).read_text()),
                      metered_macro(MACRO.read_text(), REPLICA.read_text()),
                      f".include {STIMULUS}", group_sources(STIMULUS.read_text())] + body) + "\n"


def split(data, table, vdd):
    """The read energy with the share of each group, over the read cycle that costs most.

    The stimulus's own vdd source must be left with no load, so that the
    groups together carry all that the macro draws."""
    drawn = sum(measure.trace(data, f"i(vsupply_{group})") for group in GROUPS)
    left = measure.trace(data, f"i({SUPPLY})")
    if numpy.max(numpy.abs(left)) > 1e-6 * numpy.max(numpy.abs(drawn)):
        raise SplitError(f"the stimulus's {SUPPLY} source still carries current, so a block is not metered")
    macro = dict(data)
    macro[f"i({SUPPLY})"] = drawn
    figures = measure.energy(macro, table, vdd)
    reads = [cycle for cycle in table["cycles"] if cycle["kind"] == "read"]
    windows = [(cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9) for cycle in reads]
    worst = max(windows, key=lambda window: measure.supply_energy(macro, *window, vdd))
    for group in GROUPS:
        figures[f"read_{group}_pj"] = 1e12 * measure.supply_energy(data, *worst, vdd, current=f"i(vsupply_{group})")
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError("not set: " + ", ".join(missing))
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS

    # The input buffers and dout loads are fixtures and stay kit cells. The
    # sequencer brings its own cells, extracted from the kit's layouts.
    spice.extracted_sequencer(SEQUENCER)
    cells = spice.standard_cells(spice.kit_cell_names(STIMULUS.read_text()), kit)
    spice.run(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], cells), folder, "energy",
              timeout=1800)
    figures = split(measure.load(folder / "energy.txt"), json.loads(TABLE.read_text()), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, SplitError, OSError, ValueError) as error:
        print(f"energy: {error}", file=sys.stderr)
        sys.exit(1)
