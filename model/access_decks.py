# ----------------------------------------------------------------------
# access_decks.py   block decks of the access model and their data
# ----------------------------------------------------------------------

import pathlib
import re

import numpy as np

from model.spice import SimulationError, extracted_sequencer, kit_cell_names as named_kit_cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
REPLICA = ROOT / "cells" / "bsram_replica.sp"
MACRO = ROOT / "cells" / "bausteinsram.sp"
SEQUENCER = ROOT / "build" / "bsram_sequencer.sp"
READ_BENCH = ROOT / "benches" / "read.sp"
READ_STIMULUS = ROOT / "build" / "stimulus" / "read.sp"

ROWS = 16
COLUMNS = 16
MEASURED_ROW = 0          # the read testbench measures word 0
BITLINE_SWEEP = 0.9       # V below the supply
RBL_FLOOR = 0.05          # V
BITLINE_STEP = 0.05       # V
RBL_STEP = 0.025          # V, finer for the detector's trip
WORDLINE_STEP = 0.05      # V
PERIOD = 10e-9            # s
HIGH = 5e-9               # s
EDGE = 0.1e-9             # s
FIXTURE_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")


def flat(netlist):
    """True when the slice in the netlist is extracted, whose inner nets read xcell0_q."""
    return "xcell0_q" in pathlib.Path(netlist).read_text()


def cell_node(is_flat, instance, node):
    return f"{instance}_{node}" if is_flat else f"{instance}.{node}"


def column_instance(name, wordlines, pre_n, sae, dout):
    ports = list(wordlines) + [pre_n, sae, "low", "low", "high", dout, "vdd", "0"]
    lines = [f"{name}"]
    for index in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[index:index + 12]))
    return "\n".join(lines) + " bsram_column"


def time_marks(start, stop, step=40e-12):
    """An unloaded source whose corners force solver steps between start and stop.

    Edges measured at 50% need points every few tens of ps, which a fine
    maximum step over the whole run would cost several times over. At
    ss_cold 40 ps moved the row path's delays by under 1 ps against 20 ps,
    and 80 ps by 5 ps."""
    count = int(round((stop - start) / step))
    points = [(start + index * step, 1e-3 * (index % 2)) for index in range(count + 1)]
    return [f"Vmarks marks 0 {pwl([(0, 0)] + points)}", "Rmarks marks 0 1meg"]


def pwl(points):
    body = " ".join(f"{time * 1e9:.5f}n {volts:.5f}" for time, volts in points)
    return f"PWL({body})"


def clean(points):
    """PWL points with strictly rising times, later points winning ties."""
    kept = []
    for time, volts in points:
        while kept and kept[-1][0] >= time - 1e-13:
            kept.pop()
        kept.append((time, volts))
    return kept


# ----------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path.name} holds fewer than two rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path.name}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise SimulationError(f"{path.name}: rows do not match the {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    table = {}
    for name in names:
        if name.lower() not in header:
            raise SimulationError(f"{path.name} has no column {name}")
        table[name] = rows[:, header.index(name.lower())]
    return table


def crossing(time, value, level, falling, start, what):
    """First time after start at which value crosses level in the given direction."""
    above = value >= level
    edges = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if at >= start:
            return float(at)
    raise SimulationError(f"{what} never crosses {level:.3f} V after {start * 1e9:.2f} ns")


def removed_charge(time, voltage, current, start, stop):
    """The line's charge above the bottom of a falling ramp, against its voltage, from what its source took out."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise SimulationError("the charge ramp holds fewer than four points")
    t, v, i = time[inside], voltage[inside], current[inside]
    removed = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)))
    order = np.argsort(v)
    v, removed = v[order], removed[order]
    keep = np.concatenate(([True], np.diff(v) > 1e-6))
    return v[keep], removed[keep].max() - removed[keep]


# ----------------------------------------------------------------------
# Lines: read current and load of a bitline and of the replica bitline
# ----------------------------------------------------------------------
# The extracted slice and the schematic replica are run side by side in
# one deck, each with a source on its line. A sweep of that source with
# the wordline high gives the cells' current against line voltage, and a
# ramp with every wordline low gives the charge that the line holds.

def lines_deck(header, netlist, supply, sweep):
    is_flat = flat(netlist)
    q, qb = (cell_node(is_flat, f"xdut.xcell{MEASURED_ROW}", node) for node in ("q", "qb"))
    wordlines = ["low"] * MEASURED_ROW + ["wl_read"] + ["low"] * (ROWS - MEASURED_ROW - 1)
    low_bitline = supply - BITLINE_SWEEP
    lines = [
        "model access lines" + (" sweep" if sweep else " charge"),
        f".include {header}",
        f".include {netlist}",
        f".include {REPLICA}",
        "",
        f"Vdd    vdd  0 {supply:g}",
        f"Vhigh  high 0 {supply:g}",
        "Vlow   low  0 0",
        "",
        "* slice, read cell storing 0 on the bl side",
        column_instance("Xdut", wordlines, "high", "sae" if not sweep else "low", "dout"),
        "Cdout  dout 0 10f",
        f"Vblb   xdut.blb 0 {supply:g}",
        "",
        "* replica column with its precharge off and sense low",
        "Xreplica replica_wl_en high high low wl_far replica_sae vdd 0 bsram_replica",
    ]
    if sweep:
        lines += [f"Vbl   xdut.bl 0 {supply:g}",
                  f"Vrbl  xreplica.rbl 0 {supply:g}",
                  f"Vrwl  replica_wl_en 0 {supply:g}",
                  f"Vwl   wl_read 0 {supply:g}",
                  # qb is held at the supply, because at -40 C the sweep
                  # found the read cell flipped despite a nodeset
                  f"Vqb   {qb} 0 {supply:g}",
                  f".nodeset v({q})=0",
                  "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"dc Vbl {supply:g} {low_bitline:.4f} -{BITLINE_STEP:g}",
                  "wrdata bitline_sweep.txt v(xdut.bl) i(Vbl)",
                  f"dc Vwl 0 {supply:g} {WORDLINE_STEP:g}",
                  "wrdata wordline_sweep.txt v(wl_read) i(Vbl)",
                  f"dc Vrbl {supply:g} {RBL_FLOOR:g} -{RBL_STEP:g}",
                  "wrdata replica_sweep.txt v(xreplica.rbl) i(Vrbl) v(xreplica.xsense_delay.rbl_low)",
                  ".endc"]
    else:
        # bitline, then the replica bitline, ramped down and back; then
        # the slice's wordline and sae pins ramped up for their charge
        lines += [f"Vbl   xdut.bl 0 {pwl([(0, supply), (1e-9, supply), (3e-9, low_bitline), (4e-9, low_bitline), (5e-9, supply)])}",
                  f"Vrbl  xreplica.rbl 0 {pwl([(0, supply), (1e-9, supply), (3e-9, RBL_FLOOR), (4e-9, RBL_FLOOR), (5e-9, supply)])}",
                  "Vrwl  replica_wl_en 0 0",
                  f"Vwl   wl_read 0 {pwl([(0, 0), (6e-9, 0), (7e-9, supply)])}",
                  f"Vsae  sae 0 {pwl([(0, 0), (9e-9, 0), (10e-9, supply)])}",
                  f".ic v({q})=0 v({qb})={supply:g}",
                  "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "tran 20p 12n",
                  "wrdata line_charge.txt v(xdut.bl) i(Vbl) v(xreplica.rbl) i(Vrbl) i(Vwl) i(Vsae)",
                  ".endc"]
    lines += [".end", ""]
    return "\n".join(lines)


def wordline_sweep(folder):
    """Read current against wordline voltage, as a share of the current with the wordline at the supply."""
    table = read_table(pathlib.Path(folder) / "wordline_sweep.txt", ("v(wl_read)", "i(vbl)"))
    current = -table["i(vbl)"]
    order = np.argsort(table["v(wl_read)"])
    if not current[order][-1] > 0:
        raise SimulationError("the read cell draws no current with its wordline at the supply")
    return {"voltage": table["v(wl_read)"][order], "share": np.clip(current[order] / current[order][-1], 0, None)}


def bitline_sweep(folder):
    table = read_table(pathlib.Path(folder) / "bitline_sweep.txt", ("v(xdut.bl)", "i(vbl)"))
    return {"voltage": table["v(xdut.bl)"], "current": -table["i(vbl)"]}


def replica_sweep(folder, supply):
    table = read_table(pathlib.Path(folder) / "replica_sweep.txt",
                       ("v(xreplica.rbl)", "i(vrbl)", "v(xreplica.xsense_delay.rbl_low)"))
    voltage, detector = table["v(xreplica.rbl)"], table["v(xreplica.xsense_delay.rbl_low)"]
    order = np.argsort(voltage)
    # the detector's output rises as rbl falls, so its trip is where it
    # crosses half the supply
    above = detector[order] >= supply / 2
    if above.all() or not above.any():
        raise SimulationError("the replica detector never trips over the rbl sweep")
    index = int(np.nonzero(~above)[0][0])
    if index == 0:
        raise SimulationError("the replica detector output is low at the bottom of the sweep")
    v0, v1 = voltage[order][index - 1], voltage[order][index]
    d0, d1 = detector[order][index - 1], detector[order][index]
    trip = v0 + (supply / 2 - d0) * (v1 - v0) / (d1 - d0)
    return {"voltage": voltage, "current": -table["i(vrbl)"], "trip": float(trip)}


def line_charges(folder, supply):
    names = ("time", "v(xdut.bl)", "i(vbl)", "v(xreplica.rbl)", "i(vrbl)", "i(vwl)", "i(vsae)")
    table = read_table(pathlib.Path(folder) / "line_charge.txt", names)
    time = table["time"]
    bitline = removed_charge(time, table["v(xdut.bl)"], table["i(vbl)"], 1e-9, 3e-9)
    replica = removed_charge(time, table["v(xreplica.rbl)"], table["i(vrbl)"], 1e-9, 3e-9)

    def pin_charge(current, start, stop):
        inside = (time >= start) & (time <= stop)
        t, i = time[inside], -current[inside]
        return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))

    return {"bitline": bitline, "replica": replica,
            "wordline_load": pin_charge(table["i(vwl)"], 5.5e-9, 9e-9) / supply,
            "sae_load": pin_charge(table["i(vsae)"], 8.5e-9, 12e-9) / supply}


# ----------------------------------------------------------------------
# Row path: sequencer, decoder and replica column
# ----------------------------------------------------------------------
# The sequencer, the predecoders, all 16 wordline drivers and the
# schematic replica column run a reset, an idle cycle and a read of word
# 0. After a read of word 15, as in the read testbench, every delay came
# out within 2 ps of this at ss_cold.
# Every wordline carries the wordline charge of 16 slices and sae the
# sae charge of 16 slices, from the line deck. Note that this wordline
# runs 40 to 50 mV ahead of the macro's between 1.2 and 1.5 V at
# ss_cold, and 16 schematic cells in place of part of the capacitor
# made that worse.

ROW_EDGES = (5e-9, 15e-9, 25e-9, 35e-9)
ROW_WORDS = {35e-9: MEASURED_ROW}
ROW_STEP = 2e-9


def clock_points(edges, supply, stop):
    points = [(0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + EDGE, supply), (edge + HIGH, supply), (edge + HIGH + EDGE, 0)]
    return clean([point for point in points if point[0] <= stop])


def step_points(changes, supply, start=0):
    points = [(0, start * supply)]
    level = start
    for time, value in changes:
        points += [(time, level * supply), (time + EDGE, value * supply)]
        level = value
    return points


def row_deck(header, netlist, cells_text, supply, wordline_load, sae_load):
    stop = ROW_EDGES[-1] + HIGH
    reads = sorted(ROW_WORDS.items())
    lines = [
        "model access row path",
        f".include {header}",
        f".include {netlist}",
        f".include {REPLICA}",
        f".include {extracted_sequencer(SEQUENCER)}",
        cells_text,
        f"Vdd    vdd  0 {supply:g}",
        f"Vfix   vfix 0 {supply:g}",
        "",
        "* inputs through kit buffers",
        f"Vclk   clk_src   0 {pwl(clock_points(ROW_EDGES, supply, stop))}",
        f"Vrst_n rst_n_src 0 {pwl(step_points([(ROW_EDGES[1] + 1e-9, 1)], supply))}",
        f"Vce    ce_src    0 {pwl(step_points([(reads[0][0] - 9e-9, 1)], supply))}",
    ]
    for bit in range(4):
        changes = [(edge - 9e-9, (word >> bit) & 1) for edge, word in reads]
        lines.append(f"Vaddr{bit} addr{bit}_src 0 {pwl(step_points(changes, supply))}")
    for name in ("clk", "rst_n", "ce") + tuple(f"addr{bit}" for bit in range(4)):
        lines.append(f"Xbuffer_{name} {name}_src 0 0 vfix vfix {name} sky130_fd_sc_hd__buf_2")
    din = " ".join(["0"] * 16)
    din_q = " ".join(f"din_q{bit}" for bit in range(16))
    lines += [
        "",
        "* sequencer and row decoder as in the macro",
        f"Xsequencer clk rst_n ce 0 0 addr0 addr1 addr2 addr3 {din} sae wl_far",
        f"+ addr_q0 addr_q1 addr_q2 addr_q3 {din_q} wl_en write_en pre_n sense awake vdd 0 bsram_sequencer",
        "Xpredecode_low  addr_q0 addr_q1 wl_en awake_far pa0 pa1 pa2 pa3 vdd 0 bsram_predecoder",
        "Xpredecode_high addr_q2 addr_q3 wl_en awake_far pb0 pb1 pb2 pb3 vdd 0 bsram_predecoder",
    ]
    for row in range(ROWS):
        lines.append(f"Xwordline{row} pa{row % 4} pb{row // 4} wl{row} vdd 0 bsram_wordline_driver")
        lines.append(f"Cwl{row} wl{row} 0 {COLUMNS * wordline_load:.5g}")
    lines += [
        "Xreplica wl_en awake_far pre_n sense wl_far sae vdd 0 bsram_replica",
        f"Csae   sae 0 {COLUMNS * sae_load:.5g}",
        f"Rawake awake awake_far {4 * (COLUMNS + 1)}",
        *time_marks(ROW_EDGES[-1] - 0.2e-9, stop),
        "",
        ".option method=trap",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {ROW_STEP * 1e9:g}n {stop * 1e9:g}n",
        f"wrdata row_path.txt v(clk) v(wl{MEASURED_ROW}) v(xreplica.replica_wl) v(sense) v(sae)",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def row_delays(folder, supply):
    names = ("time", "v(clk)", f"v(wl{MEASURED_ROW})", "v(xreplica.replica_wl)", "v(sense)", "v(sae)")
    table = read_table(pathlib.Path(folder) / "row_path.txt", names)
    time, half = table["time"], supply / 2
    edge = crossing(time, table["v(clk)"], half, False, ROW_EDGES[-1] - 1e-9, "clk")
    delays = {}
    for name, node in (("clock_to_wordline", f"v(wl{MEASURED_ROW})"),
                       ("clock_to_replica_wordline", "v(xreplica.replica_wl)"),
                       ("clock_to_sense", "v(sense)"), ("clock_to_sae", "v(sae)")):
        delays[name] = crossing(time, table[node], half, False, edge, node) - edge

    # each wordline from the edge to its peak, since sae ends the pulse
    waves = {}
    for name, node in (("wordline", f"v(wl{MEASURED_ROW})"), ("replica_wordline", "v(xreplica.replica_wl)")):
        inside = np.nonzero((time >= edge) & (time <= edge + HIGH))[0]
        peak = inside[int(np.argmax(table[node][inside]))]
        waves[name] = (time[inside[0]:peak + 1] - edge, table[node][inside[0]:peak + 1])
    return delays, waves


# ----------------------------------------------------------------------
# Sense path: detector, sae driver and two slices
# ----------------------------------------------------------------------
# rbl and the read bitlines follow the model's own discharge under the
# row path's wordlines, so the detector sees the replica that the model
# predicts. Two extracted slices read opposite values and
# carry sae with the sae charge of the other 14 slices. A first read of
# the complement sets each output latch against the measured read.

SENSE_EDGES = (1e-9, 1e-9 + PERIOD)
SENSE_STOP = SENSE_EDGES[-1] + PERIOD - 2e-9
RESTORE = 0.5e-9     # s after the falling clock edge
SENSE_SLICES = 2


def fall_points(edge, waveform, supply):
    """A line held at the supply that follows waveform, in time from edge, and is restored after the high phase."""
    restore = edge + HIGH + RESTORE
    points = [(edge + time, volts) for time, volts in waveform if edge + time < restore]
    last = points[-1][1]
    return [(edge, supply)] + points + [(restore, last), (restore + 0.2e-9, supply)]


def line_points(events, supply):
    points = [(0, supply)]
    for edge, waveform in events:
        if waveform is None:
            points += [(edge, supply)]
        else:
            points += fall_points(edge, waveform, supply)
    return clean(points)


def sense_deck(header, netlist, cells_text, supply, clock_to_sense, replica_wave, bitline_wave, sae_load):
    """The waves are (time from the clock edge, voltage) points of rbl and of a read bitline."""
    first, second = SENSE_EDGES
    rbl = line_points([(edge, replica_wave) for edge in SENSE_EDGES], supply)
    sense = [(0, 0)]
    for edge in SENSE_EDGES:
        sense += [(edge + clock_to_sense, 0), (edge + clock_to_sense + EDGE, supply),
                  (edge + HIGH, supply), (edge + HIGH + EDGE, 0)]
    lines = [
        "model access sense path",
        f".include {header}",
        f".include {netlist}",
        cells_text,
        f"Vdd    vdd  0 {supply:g}",
        f"Vfix   vfix 0 {supply:g}",
        f"Vhigh  high 0 {supply:g}",
        "Vlow   low  0 0",
        f"Vrbl   rbl   0 {pwl(rbl)}",
        f"Vsense sense 0 {pwl(clean(sense))}",
        "Xdetector sense rbl sae vdd 0 bsram_sense_delay",
        f"Csae   sae 0 {(COLUMNS - SENSE_SLICES) * sae_load:.5g}",
        *time_marks(second, second + HIGH),
    ]
    wordlines = ["low"] * ROWS
    for slice_index in range(SENSE_SLICES):
        # slice 0 reads 0 after a 1 and slice 1 reads 1 after a 0
        falls_first, falls_second = ("blb", "bl") if slice_index == 0 else ("bl", "blb")
        for side in ("bl", "blb"):
            events = [(first, bitline_wave if side == falls_first else None),
                      (second, bitline_wave if side == falls_second else None)]
            lines.append(f"V{side}{slice_index} xslice{slice_index}.{side} 0 {pwl(line_points(events, supply))}")
        lines += [column_instance(f"Xslice{slice_index}", wordlines, "high", "sae", f"dout{slice_index}"),
                  f"Cdout{slice_index} dout{slice_index} 0 10f",
                  f"Xload{slice_index} dout{slice_index} 0 0 vfix vfix dout{slice_index}_load sky130_fd_sc_hd__inv_1"]
    probes = ["v(rbl)", "v(sae)"]
    for index in range(SENSE_SLICES):
        probes += [f"v(dout{index})", f"v(xslice{index}.bl)", f"v(xslice{index}.blb)"]
    lines += [
        "",
        ".option method=trap",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {ROW_STEP * 1e9:g}n {SENSE_STOP * 1e9:g}n",
        "wrdata sense_path.txt " + " ".join(probes),
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


def sense_delays(folder, supply, trip):
    names = ["time", "v(rbl)", "v(sae)"]
    for index in range(SENSE_SLICES):
        names += [f"v(dout{index})", f"v(xslice{index}.bl)", f"v(xslice{index}.blb)"]
    table = read_table(pathlib.Path(folder) / "sense_path.txt", names)
    time, half, edge = table["time"], supply / 2, SENSE_EDGES[-1]
    tripped = crossing(time, table["v(rbl)"], trip, True, edge, "rbl")
    fired = crossing(time, table["v(sae)"], half, False, edge, "sae")
    outputs, splits = [], []
    for index in range(SENSE_SLICES):
        dout = table[f"v(dout{index})"]
        before = float(np.interp(edge, time, dout)) > half
        # slice 0 must fall from 1 and slice 1 rise from 0
        if before != (index == 0):
            raise SimulationError(f"dout{index} did not hold the complement before the measured read")
        outputs.append(crossing(time, dout, half, before, fired, f"dout{index}") - fired)
        splits.append(abs(float(np.interp(fired, time, table[f"v(xslice{index}.bl)"]))
                          - float(np.interp(fired, time, table[f"v(xslice{index}.blb)"]))))
    return {"detector_delay": fired - tripped, "sense_to_dout": max(outputs),
            "sense_to_rising_dout": outputs[1], "sense_to_falling_dout": outputs[0],
            "block_split": min(splits), "block_clock_to_sae": fired - edge}


# ----------------------------------------------------------------------
# Reference: the read testbench on the macro
# ----------------------------------------------------------------------

def macro_text():
    """The macro's subcircuit without its includes, which the deck supplies."""
    text = MACRO.read_text()
    return "\n".join(line for line in text.splitlines() if not re.match(r"^\s*\.include\b", line, re.I)) + "\n"


def read_deck(header, netlist, cells_text):
    bench = READ_BENCH.read_text().splitlines()
    if not bench or not any(re.match(r"^\s*\.endc\b", line, re.I) for line in bench):
        raise SimulationError("the read testbench has no .control block")
    body = [line for line in bench[1:] if not re.match(r"^\s*\.include\b", line, re.I)]
    return "\n".join([bench[0], f".include {header}", f".include {netlist}", f".include {REPLICA}",
                      f".include {extracted_sequencer(SEQUENCER)}", cells_text, macro_text(),
                      f".include {READ_STIMULUS}"] + body) + "\n"


def kit_cell_names(*paths):
    """Kit cells of the fixtures and of the stimulus files in paths."""
    names = set(FIXTURE_CELLS)
    for path in paths:
        names.update(named_kit_cells(pathlib.Path(path).read_text()))
    return sorted(names)
