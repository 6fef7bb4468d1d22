# ----------------------------------------------------------------------
# decks.py   device, block and slice decks of the model bench
# ----------------------------------------------------------------------

import pathlib
import re

from model import crossing
from model.parameters import design
from model.spice import SimulationError, figures

GRID_GATE = (-0.2, -0.1, 0.0)           # V, own polarity, 0 is off at zero bias
GRID_SOURCE = (0.0, 0.2, 0.4, 0.6, 0.8)  # V, source-body reverse bias
GRID_DRAIN_STEP = 0.3                   # V, second drain point below the standby one
FOOTER_DRAIN = (0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0)
REVERSE_STEPS = 12

# The slice and periphery runs use gmin = 1e-19 S, ten times below the
# usual leakage setting, because at ss_cold the 1e-18 S across the
# slice's junctions adds 5% to its counted current.
GMIN = 1e-19

CURRENT_LINE = re.compile(r"^\s*(?:i\((v\w+)\)|@m\.x(\w+)\.m\w+\[id\])\s*=\s*(\S+)", re.I)

# kind: (polarity, width, length, fingers)
DEVICES = {
    "footer":    ("n", "footer_width",    "footer_length",    "footer_fingers"),
    "pull_down": ("n", "pull_down_width", "pull_down_length", None),
    "access":    ("n", "access_width",    "access_length",    None),
    "pull_up":   ("p", "pull_up_width",   "pull_up_length",   None),
}


def _device(name, drain, gate, source, body, kind, area=0.0):
    polarity, width, length, fingers = DEVICES[kind]
    model = "sky130_fd_pr__nfet_01v8" if polarity == "n" else "sky130_fd_pr__pfet_01v8"
    count = int(design(fingers)) if fingers else 1
    perimeter = 2 * (area / design(width) * count + design(width) / count) if area else 0.0
    return (f"X{name} {drain} {gate} {source} {body} {model} W={design(width):g} L={design(length):g} "
            f"nf={count} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


# ----------------------------------------------------------------------
# Device run
# ----------------------------------------------------------------------
# Channel points read the model's own drain current of each device (its
# [id]), which leaves out junction and GIDL currents. Terminal currents
# will not do, because the source junction of a device without diffusion
# area still leaks 10 fA in this kit, the model's floor for a zero area.

def channel_grid(kind, supply):
    points = []
    if kind == "footer":
        for vgs in GRID_GATE[1:]:
            for vsb in GRID_SOURCE[:2]:
                points += [(vgs, vds, vsb) for vds in FOOTER_DRAIN if vds < supply]
        return points
    for vgs in GRID_GATE:
        for vsb in GRID_SOURCE:
            for drop in (0.0, GRID_DRAIN_STEP):
                vds = round(supply - vsb - drop, 4)
                if vds > 0.05:
                    points.append((vgs, vds, vsb))
    return points


def reverse_grid(supply):
    return [round(supply * (step + 1) / REVERSE_STEPS, 4) for step in range(REVERSE_STEPS)]


def device_deck(header, supply):
    lines = ["model device run", f".include {header}", ".option gmin=1e-18", ""]
    plan = []

    # channel
    for kind, (polarity, *_rest) in DEVICES.items():
        lines.append(f"* {kind} channel")
        for index, (vgs, vds, vsb) in enumerate(channel_grid(kind, supply)):
            tag = f"{kind}{index}"
            if polarity == "n":
                source, gate, drain, body = vsb, vsb + vgs, vsb + vds, 0.0
            else:
                source, gate, drain, body = supply - vsb, supply - vsb - vgs, supply - vsb - vds, supply
            area = design("footer_drain_area" if kind == "footer" else f"{kind}_area")
            lines += [_device(tag, f"d_{tag}", f"g_{tag}", f"s_{tag}", f"b_{tag}", kind, area),
                      f"Vd_{tag} d_{tag} 0 {drain:.4f}", f"Vg_{tag} g_{tag} 0 {gate:.4f}",
                      f"Vs_{tag} s_{tag} 0 {source:.4f}", f"Vb_{tag} b_{tag} 0 {body:.4f}"]
            model = "nfet" if polarity == "n" else "pfet"
            plan.append(("channel", kind, polarity, f"@m.x{tag}.msky130_fd_pr__{model}_01v8[id]",
                         {"vgs": vgs, "vds": vds, "vsb": vsb}))
        lines.append("")

    # drain-body
    # The n side uses the pull-down with its gate low and the p side the
    # pull-up with its gate tied to its source, as each sits in standby.
    # The p device is shifted down by the supply, so that its body source
    # sits at 0 V. A source at the supply reads its branch current only to
    # about 1e-17 A, which is more than a junction leaks at -40 C.
    for kind, polarity in (("pull_down", "n"), ("pull_up", "p")):
        area = design(f"{kind}_area")
        lines.append(f"* {polarity} drain-body leakage")
        for index, reverse in enumerate(reverse_grid(supply)):
            tag = f"{polarity}junction{index}"
            if polarity == "n":
                drain, gate, source, body = reverse, 0.0, 0.0, 0.0
            else:
                drain, gate, source, body = -reverse, 0.0, 0.0, 0.0
            lines += [_device(tag, f"d_{tag}", f"g_{tag}", f"s_{tag}", f"b_{tag}", kind, area),
                      f"Vd_{tag} d_{tag} 0 {drain:.4f}", f"Vg_{tag} g_{tag} 0 {gate:.4f}",
                      f"Vs_{tag} s_{tag} 0 {source:.4f}", f"Vb_{tag} b_{tag} 0 {body:.4f}"]
            plan.append(("drain_body", f"{polarity}_drain_body", polarity, f"i(vb_{tag})",
                         {"reverse": reverse, "area": area}))
        lines.append("")

    probes = [entry[3] for entry in plan]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), plan


def device_points(log, plan):
    """Fit inputs from a device run: channel columns per kind and drain-body columns per polarity."""
    printed = {}
    for line in log.splitlines():
        match = CURRENT_LINE.match(line)
        if match:
            key = f"i({match.group(1)})" if match.group(1) else f"@m.x{match.group(2)}[id]"
            try:
                printed[key.lower()] = float(match.group(3))
            except ValueError:
                raise SimulationError(f"unreadable current: {line.strip()}") from None
    points = {}
    for group, kind, polarity, probe, bias in plan:
        key = probe.lower() if probe.startswith("i(") else probe.lower().split(".m")[0] + "[id]"
        if key not in printed:
            raise SimulationError(f"device run printed no {probe}")
        # the p body current leaves its body source
        current = -printed[key] if group == "drain_body" and polarity == "p" else printed[key]
        if group == "drain_body":
            current = current / bias["area"]
            bias = {"reverse": bias["reverse"]}
        else:
            current = current / design(DEVICES[kind][1])
        table = points.setdefault(kind, {name: [] for name in list(bias) + ["current"]})
        for name, value in bias.items():
            table[name].append(value)
        table["current"].append(current)
    return points


# ----------------------------------------------------------------------
# Latched write data
# ----------------------------------------------------------------------
# The data latches hold din_q through standby, so each slice's write
# driver sits with din at 0 or at 1 for as long as standby lasts. The
# two states leave different devices of its data inverter off at full
# Vds, so every standby run is made in both.

DATA_STATES = (0, 1)


def data_net(data):
    """Net that the slice's din is tied to in a standby run."""
    if data not in DATA_STATES:
        raise SimulationError(f"latched data {data!r} is neither 0 nor 1")
    return "vdd" if data else "din"


# ----------------------------------------------------------------------
# Periphery block run
# ----------------------------------------------------------------------
# Precharge on, write driver idle with din at the latched data, amplifier
# off with its output latch holding 1, as the standby bench leaves them.
# The operating point is checked for that latch state, since a failed
# one falls back to a transient start that can leave the latch anywhere.

PERIPHERY = (("bsram_precharge", "xprecharge", ["bl", "blb", "pre_n", "vdd"]),
             ("bsram_write_driver", "xwrite", ["bl", "blb", "din", "write_en", "vdd", "vss"]),
             ("bsram_sense_amp", "xsense", ["bl", "blb", "sae", "dout", "vdd", "vss"]))
PERIPHERY_GROUND = ("vss", "pre_n", "write_en", "din", "sae", "0")


def periphery_blocks(data):
    return [(cell, instance, [data_net(data) if net == "din" else net for net in nets])
            for cell, instance, nets in PERIPHERY]

# Inner nodes of the amplifier with sae low and the output latch holding
# 1, as shares of the supply. The keeper's stack nodes, the input pair's
# drains and the tail sit between off devices at the first iteration,
# and without a start they make the matrix singular at a gmin of 1e-19 S.
# The drains and the tail float about a threshold below the supply.
# The output latch's held node is pinned at the supply in the standby
# operating points. With only nodesets the solver settled the latch
# flipped or at its metastable point at ss_cold for several amplifier
# sizings, although it holds through the wake testbench's 10 s standby
# at ss_cold. Held sits within nanovolts of vdd through Xhold_p, so the
# pin takes over Xhold_p's share and carries only the leakage that held
# passes on below it, which the count through the devices includes
# either way.
PIN_SHARE = 0.1

# At ss_cold the default 100 Newton iterations ended in gmin and source
# stepping and a transient start once the amplifier's p latch was at
# L = 0.15 um; 20000 converge directly.
PERIPHERY_ITERATIONS = 20000

LATCH_HOLDING_ONE = (("out_t", 1), ("out_c", 1), ("set", 0), ("held", 1), ("held_n", 0),
                     ("keep_p", 0), ("keep_n", 0), ("x_t", 0.6), ("x_c", 0.6), ("tail", 0.6))


def periphery_devices(netlist, data=0):
    text = pathlib.Path(netlist).read_text()
    return [device for cell, instance, nets in periphery_blocks(data)
            for device in crossing.flatten(text, cell, nets, prefix=instance)]


def periphery_deck(header, netlist, supply, gmin=GMIN, data=0):
    vectors = crossing.probes(periphery_devices(netlist, data))
    lines = [
        "model periphery run",
        f".include {header}",
        f".include {netlist}",
        f".option gmin={gmin:g} abstol=1e-18 itl1={PERIPHERY_ITERATIONS}",
        "",
        "Vdd   vdd      0 {vdd}",
        "Vss   vss      0 0",
        "Vpre  pre_n    0 0",
        "Vwe   write_en 0 0",
        "Vdin  din      0 0",
        "Vsae  sae      0 0",
        "Vheld xsense.held 0 {vdd}",
    ]
    lines += [f"X{instance[1:]:<10} {' '.join(nets)} {cell}" for cell, instance, nets in periphery_blocks(data)]
    lines += [
        ".nodeset " + " ".join(f"v(xsense.{name})={level * supply:g}" for name, level in LATCH_HOLDING_ONE)
        + f" v(dout)={supply:g}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let held_split = v(xsense.held) - v(xsense.held_n)",
        "let held_branch = i(Vheld)",
        'echo "held_branch = $&held_branch"',
        "let ground_branch = i(Vss) + i(Vpre) + i(Vwe) + i(Vdin) + i(Vsae)",
        'echo "held_split = $&held_split"',
        'echo "ground_branch = $&ground_branch"',
    ]
    lines += ["print " + " ".join(vectors[index:index + PRINTS_PER_LINE])
              for index in range(0, len(vectors), PRINTS_PER_LINE)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def periphery_state(log, devices, supply):
    """Latch split, the supply current counted through the devices and the grounded sources' return."""
    if any(FALLBACK_LINE.search(line) for line in log.splitlines()):
        raise SimulationError("the periphery operating point fell back to gmin, source or transient stepping")
    values = figures(log, ("held_split", "ground_branch", "held_branch"))
    sources = {"vdd": ("supply", supply)}
    sources.update({node: ("ground", 0.0) for node in PERIPHERY_GROUND})
    inflow = crossing.inflows(devices, crossing.printed(log), sources)
    pinned(values["held_branch"], -inflow["supply"])
    return dict(values, periphery_current=-inflow["supply"], ground_count=inflow["ground"],
                stray_current=inflow[None])


def pinned(branch, current):
    """The held pin must carry no more than the leakage that held passes on below it."""
    if abs(branch) > PIN_SHARE * abs(current):
        raise SimulationError(f"the output latch's held pin carries {branch:.3g} A against "
                              f"{current:.3g} A of standby current, so the latch is not where it holds")


# ----------------------------------------------------------------------
# Extracted slice in standby
# ----------------------------------------------------------------------

# footered slices of the standby testbench with din at 0 and at 1
STANDBY_SOURCES = ("Vdd", "Vdd3")


def standby_deck(header, netlist, cells_text, standby_text):
    """The standby testbench's own deck, with the signoff models and cells in place of its include."""
    body = [line for line in standby_text.splitlines()
            if not re.match(r"^\s*\.include\b", line, re.I)]

    # An extracted slice is flat, so its inner nets are named xcell0_q
    # where the schematic has xcell0.q, as signoff renames them in decks.
    if "xcell0_q" in pathlib.Path(netlist).read_text():
        body = [re.sub(r"\b(xdut2?)\.(x\w+)\.(\w+)", r"\1.\2_\3", line) for line in body]
    if not body or not any(re.match(r"^\s*\.endc\b", line, re.I) for line in body):
        raise SimulationError("the standby testbench has no .control block")

    # The slice's current is read as a mean over the second half of the
    # hold. At -40 C it is a few fA a slice, and the value at one time
    # point is then set by the solver's step-to-step charge, not by leakage.
    end = max(index for index, line in enumerate(body) if re.match(r"^\s*\.endc\b", line, re.I))
    averages = []
    for data, source in zip(DATA_STATES, STANDBY_SOURCES):
        averages += [
            f"meas tran model_early{data} avg i({source}) from=2.5 to=5",
            f"meas tran model_late{data}  avg i({source}) from=5 to=10",
            f"let model_slice{data}_na = -16e9 * model_late{data}",
            f"let model_drift{data}_pct = 100 * (model_late{data} - model_early{data}) / model_late{data}",
            f'echo "model_slice{data}_na = $&model_slice{data}_na"',
            f'echo "model_drift{data}_pct = $&model_drift{data}_pct"',
        ]
    body = body[:end] + averages + body[end:]

    # The default abstol of 1 pA is more than a cold slice leaks in all,
    # so the solver is held to 1e-18 A to make a few fA readable.
    body.insert(1, ".option abstol=1e-18")
    return "\n".join([body[0], f".include {header}", f".include {netlist}", cells_text] + body[1:]) + "\n"


# ----------------------------------------------------------------------
# Extracted slice in standby, as an operating point
# ----------------------------------------------------------------------
# Standby is a DC state (footer off, wordlines low, precharge on, sae and
# write_en low), so the slice's current is taken from operating points
# and not from a hold transient, whose floating vgnd needs tens of
# seconds of simulated time to settle at -40 C.
#
# vgnd is held by a source at a trial voltage, and the bench searches for
# the voltage at which that source carries no current. There the deck is
# exactly the floating slice. A floating vgnd is not solved directly,
# because at ss_cold ngspice then falls back to a transient start or
# lands on the metastable point with q = qb.
#
# The currents are counted through the devices between the supply, vgnd
# and ground nodes (see crossing.py) and not read from the sources. At
# -40 C the supply source's branch current is wrong by some 2 fA, more
# than half of what the slice leaks. The grounded sources sit at 0 V,
# where their branch currents stay exact, so they check the count.

ROWS = 16
PORTS = ["low"] * 21 + ["dout", "vdd", "vss"]
DIN_PORT = 18
PRINTS_PER_LINE = 8
STATE_LINE = re.compile(r"^\s*(state_\w+|supply_branch|ground_branch|vgnd_branch|held_branch|vgnd)\s*=\s*(\S+)",
                        re.I)
FALLBACK_LINE = re.compile(r"transient op|gmin stepping failed|source stepping failed", re.I)
STEPPED_LINE = re.compile(r"starting (\w+ )?(gmin|source) stepping", re.I)
# Solver and Newton iterations of each try at a slice operating point.
SOLVERS = (("sparse", 20000), ("sparse", 5000), ("klu", 20000))
# vgnd offsets of the retries, V, each under a quarter of the balance
# search's resolution
NUDGES = (0.0, 1e-4, -1e-4, 2e-4, -2e-4)
STATE_NAMES = ("supply_branch", "ground_branch", "vgnd_branch", "held_branch", "vgnd", "state_latch",
               "state_dout") + tuple(
    f"state_cell{row}" for row in range(ROWS))


def inner_node(flat, block, node):
    """Deck name of a slice's inner net, xdut.xcell0_q once extracted."""
    return f"xdut.{block}_{node}" if flat else f"xdut.{block}.{node}"


def stored_bit(row):
    """Checkerboard of the standby testbench, even rows hold q = 0."""
    return row % 2


def slice_ports(data):
    """Nets on the slice's ports, every input low but din at the latched data."""
    return [data_net(data) if index == DIN_PORT and data else net for index, net in enumerate(PORTS)]


def slice_devices(netlist, data=0):
    return crossing.flatten(pathlib.Path(netlist).read_text(), "bsram_column", slice_ports(data))


def slice_op_deck(header, netlist, supply, vgnd, gmin=GMIN, solver="sparse", iterations=200000, data=0):
    flat = "xcell0_q" in pathlib.Path(netlist).read_text()
    node = lambda block, name: inner_node(flat, block, name)   # noqa: E731

    # the low node of every cell starts at vgnd, as it sits in standby
    nodesets = [f"v({node('xsense', name)})={level * supply:g}" for name, level in LATCH_HOLDING_ONE]
    nodesets.append(f"v(dout)={supply:g}")
    for row in range(ROWS):
        low, high = (vgnd, supply) if stored_bit(row) else (supply, vgnd)
        nodesets += [f"v({node(f'xcell{row}', 'q')})={high:.6g}",
                     f"v({node(f'xcell{row}', 'qb')})={low:.6g}"]

    checks = []
    for row in range(ROWS):
        q, qb = node(f"xcell{row}", "q"), node(f"xcell{row}", "qb")
        split = f"v({q}) - v({qb})" if stored_bit(row) else f"v({qb}) - v({q})"
        checks.append(f"let state_cell{row} = ({split}) / (v(vdd) - v(xdut.vgnd))")
    checks += [f"let state_latch = (v({node('xsense', 'held')}) - v({node('xsense', 'held_n')})) / v(vdd)",
               "let state_dout = v(dout) / v(vdd)"]
    names = [line.split()[1] for line in checks]
    vectors = crossing.probes(slice_devices(netlist, data))
    ports = slice_ports(data)

    # itl1 is raised because at ss_cold the default 100 iterations end
    # in gmin and source stepping failures. The amplifier's floating
    # drains and the keeper's stack nodes converge slowly. At ss_cold near
    # the balance some trials needed more than 20000 iterations, and gmin
    # stepping then left the cells at q = qb, while 200000 converged in
    # each. At sf_cold one trial did not converge in 200000 iterations
    # (185 s), which KLU solves at once.
    lines = [
        "model slice standby operating point",
        f".include {header}",
        f".include {netlist}",
        f".option gmin={gmin:g} abstol=1e-18 itl1={iterations}" + (" klu" if solver == "klu" else ""),
        "",
        f"Vdd    vdd      0 {supply:g}",
        "Vss    vss      0 0",
        "Vlow   low      0 0",
        f"Vgnd   xdut.vgnd 0 {vgnd:.6g}",
        f"Vheld  {node('xsense', 'held')} 0 {supply:g}",
        "Xdut " + " ".join(ports[:16]),
        "+     " + " ".join(ports[16:]) + " bsram_column",
        "Cdout  dout     0 10f",
        "",
    ]
    lines += [".nodeset " + " ".join(nodesets[index:index + 4]) for index in range(0, len(nodesets), 4)]
    lines += ["", ".control", "set num_threads=1", "op",
              "let supply_branch = -i(Vdd)",
              "let ground_branch = i(Vss) + i(Vlow)",
              "let vgnd_branch = i(Vgnd)",
              "let held_branch = i(Vheld)",
              "let vgnd = v(xdut.vgnd)"]
    lines += checks
    lines += [f'echo "{name} = $&{name}"' for name in ("supply_branch", "ground_branch", "vgnd_branch", "held_branch",
                                                        "vgnd")]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += ["print " + " ".join(vectors[index:index + PRINTS_PER_LINE])
              for index in range(0, len(vectors), PRINTS_PER_LINE)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def slice_op_state(log, devices, supply):
    """Counted currents, vgnd and the relative splits printed by an operating point run.

    slice_current is what leaves the supply's nodes and vgnd_current what
    vgnd's source takes in, both counted through the devices. ground_current
    is what the grounded sources return, as their branches give it, plus
    what vgnd's source takes in."""
    if any(FALLBACK_LINE.search(line) for line in log.splitlines()):
        raise SimulationError("the operating point fell back to gmin, source or transient stepping")
    values = {}
    for line in log.splitlines():
        match = STATE_LINE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"unreadable state: {line.strip()}") from None
    missing = [name for name in STATE_NAMES if name not in values]
    if missing:
        raise SimulationError("operating point printed no " + ", ".join(missing))

    sources = {"vdd": ("supply", supply), "xdut.vgnd": ("vgnd", values["vgnd"]),
               "vss": ("ground", 0.0), "low": ("ground", 0.0), "0": ("ground", 0.0)}
    inflow = crossing.inflows(devices, crossing.printed(log), sources)
    pinned(values["held_branch"], -inflow["supply"])
    values.update(slice_current=-inflow["supply"], vgnd_current=inflow["vgnd"],
                  ground_count=inflow["ground"], stray_current=inflow[None],
                  ground_current=values["ground_branch"] + inflow["vgnd"])
    return values


def stepped(log):
    """The operating point needed gmin or source stepping, which can end on the metastable point."""
    return any(STEPPED_LINE.search(line) for line in log.splitlines())


def holds_latch(values, least=0.5):
    """The output latch and dout hold the 1 that the standby testbench leaves in them."""
    return min(values["state_latch"], values["state_dout"]) >= least


def holds_state(values, least=0.5):
    """Every cell and the output latch hold the written state by half their supply."""
    splits = [values[f"state_cell{row}"] for row in range(ROWS)] + [values["state_latch"], values["state_dout"]]
    return min(splits) >= least
