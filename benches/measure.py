#!/usr/bin/env python3
# ----------------------------------------------------------------------
# measure.py   figures of the macro testbenches from ngspice data
# ----------------------------------------------------------------------
"""Usage: measure.py BENCH [RUN_FOLDER]

Reads BENCH.txt, written by the deck's wrdata in the run folder, and
build/stimulus/BENCH.json, and prints figures as 'name = number'."""

import json
import os
import pathlib
import sys

import numpy

BITS = 16
COLUMNS = 16


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------

def load(path):
    """wrdata output with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = numpy.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if numpy.any(numpy.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def trace(data, name):
    try:
        return data[name.lower()]
    except KeyError:
        raise MeasureError(f"no trace {name}") from None


# ----------------------------------------------------------------------
# waveform primitives
# ----------------------------------------------------------------------

def crossings(time, value, level, rising=True, start=-numpy.inf, stop=numpy.inf):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    edges = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    found = []
    for index in edges:
        v0, v1 = value[index], value[index + 1]
        t0, t1 = time[index], time[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= at <= stop:
            found.append(at)
    return found


def sample(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"sample at {at:g} s lies outside the run")
    return float(numpy.interp(at, time, value))


def first_crossing(time, value, level, rising, start, stop, what):
    found = crossings(time, value, level, rising, start, stop)
    if not found:
        raise MeasureError(f"{what} never crosses {level:.3f} V between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return found[0]


# ----------------------------------------------------------------------
# macro figures
# ----------------------------------------------------------------------

def read_word(data, at, vdd, bits=BITS):
    time = trace(data, "time")
    word = 0
    for bit in range(bits):
        if sample(time, trace(data, f"v(dout{bit})"), at) > vdd / 2:
            word |= 1 << bit
    return word


def bit_errors(data, cycles, vdd, bits=BITS, settle_ns=0.2):
    """Wrong dout bits, sampled just before the end of each read cycle."""
    errors, mask = 0, (1 << bits) - 1
    for cycle in cycles:
        if cycle["kind"] == "read":
            got = read_word(data, (cycle["end_ns"] - settle_ns) * 1e-9, vdd, bits)
            errors += bin((got ^ cycle["data"]) & mask).count("1")
    return errors


def bitline_split(data, column, at):
    time = trace(data, "time")
    return abs(sample(time, trace(data, f"v(xdut.xcolumn{column}.bl)"), at)
               - sample(time, trace(data, f"v(xdut.xcolumn{column}.blb)"), at))


def splits_at_sae(data, cycles, vdd, columns=COLUMNS):
    """|bl - blb| of every column at the rising sae of each read, one list a read."""
    time, sae = trace(data, "time"), trace(data, "v(xdut.sae)")
    splits = []
    for cycle in cycles:
        if cycle["kind"] == "read":
            fire = first_crossing(time, sae, vdd / 2, True, cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9, "sae")
            splits.append([bitline_split(data, column, fire) for column in range(columns)])
    if not splits:
        raise MeasureError("no read cycle")
    return splits


def outputs_moved(data, cycles, vdd, kind="write", share=0.1):
    """dout bits that leave their level at the cycle's edge by more than share of vdd, counted once a cycle."""
    time = trace(data, "time")
    moved, seen = 0, False
    for cycle in cycles:
        if cycle["kind"] != kind:
            continue
        seen = True
        start, stop = cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9
        inside = (time > start) & (time <= stop)
        for bit in range(BITS):
            value = trace(data, f"v(dout{bit})")
            level = sample(time, value, start)
            if inside.any() and numpy.abs(value[inside] - level).max() > share * vdd:
                moved += 1
    if not seen:
        raise MeasureError(f"no {kind} cycle")
    return moved


def longest_run(mask, step):
    """The longest stretch of True in a mask sampled every step."""
    if not mask.any():
        return 0.0
    edges = numpy.diff(numpy.concatenate(([0], mask.astype(numpy.int8), [0])))
    return float((numpy.nonzero(edges == -1)[0] - numpy.nonzero(edges == 1)[0]).max()) * step


def precharge_overlap(data, vdd, words=16, step=2e-12):
    """The longest time for which any wordline is above 10% of vdd while pre_n is below 50%."""
    time = trace(data, "time")
    grid = numpy.arange(time[0], time[-1], step)
    precharging = numpy.interp(grid, time, trace(data, "v(xdut.pre_n)")) < 0.5 * vdd
    return max(longest_run(precharging & (numpy.interp(grid, time, trace(data, f"v(xdut.wl{word})")) > 0.1 * vdd),
                           step) for word in range(words))


def precharge_under_sae(data, vdd, step=2e-12):
    """The longest time for which pre_n is below 50% of vdd while sae is above 50%."""
    time = trace(data, "time")
    grid = numpy.arange(time[0], time[-1], step)
    return longest_run((numpy.interp(grid, time, trace(data, "v(xdut.pre_n)")) < 0.5 * vdd)
                       & (numpy.interp(grid, time, trace(data, "v(xdut.sae)")) > 0.5 * vdd), step)


def read_windows(data, cycles, vdd):
    """For each read: sae rising, sae falling and pre_n falling after it, all at 50%."""
    time, sae, pre_n = trace(data, "time"), trace(data, "v(xdut.sae)"), trace(data, "v(xdut.pre_n)")
    windows = []
    for cycle in cycles:
        if cycle["kind"] != "read":
            continue
        start, stop = cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9
        fire = first_crossing(time, sae, vdd / 2, True, start, stop, "sae")
        release = first_crossing(time, sae, vdd / 2, False, fire, stop, "sae")
        precharge = first_crossing(time, pre_n, vdd / 2, False, fire, stop, "pre_n")
        windows.append((start, fire, release, precharge))
    if not windows:
        raise MeasureError("no read cycle")
    return windows


def bitline_lows(data, cycles, vdd, columns=COLUMNS):
    """The lowest of bl and blb over the columns in each read, from the clock edge to the start of precharge."""
    time = trace(data, "time")
    lows = []
    for start, _, _, precharge in read_windows(data, cycles, vdd):
        inside = (time >= start) & (time <= precharge)
        if inside.sum() < 2:
            raise MeasureError("read window holds fewer than two points")
        lows.append(min(float(trace(data, f"v(xdut.xcolumn{column}.{side})")[inside].min())
                        for column in range(columns) for side in ("bl", "blb")))
    return lows


def kickbacks(data, cycles, vdd, columns=COLUMNS):
    """The largest drop of the high bitline below its level at sae, while sae is high, in each read."""
    time = trace(data, "time")
    drops = []
    for _, fire, release, _ in read_windows(data, cycles, vdd):
        inside = (time >= fire) & (time <= release)
        if inside.sum() < 2:
            raise MeasureError("sae pulse holds fewer than two points")
        largest = 0.0
        for column in range(columns):
            bl = trace(data, f"v(xdut.xcolumn{column}.bl)")
            blb = trace(data, f"v(xdut.xcolumn{column}.blb)")
            high = bl if sample(time, bl, fire) >= sample(time, blb, fire) else blb
            largest = max(largest, sample(time, high, fire) - float(high[inside].min()))
        drops.append(largest)
    return drops


def sense_margins(data, cycles, vdd, high_ns):
    """For each read, the time from sae rising to the falling clock edge, both at 50%."""
    time, clk, sae = trace(data, "time"), trace(data, "v(clk)"), trace(data, "v(xdut.sae)")
    margins = []
    for cycle in cycles:
        if cycle["kind"] == "read":
            start, stop = cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9
            fall = first_crossing(time, clk, vdd / 2, False, start + 0.5 * high_ns * 1e-9, stop, "clk")
            fire = first_crossing(time, sae, vdd / 2, True, start, stop, "sae")
            margins.append(fall - fire)
    if not margins:
        raise MeasureError("no read cycle")
    return margins


def largest_vgnd(data, cycles, columns=(0, 15)):
    """The highest virtual ground of the probed columns from the first access on."""
    time = trace(data, "time")
    start = next((cycle["edge_ns"] for cycle in cycles if cycle["kind"] in ("read", "write")), None)
    if start is None:
        raise MeasureError("no access cycle")
    inside = time >= start * 1e-9
    return max(float(trace(data, f"v(xdut.xcolumn{column}.vgnd)")[inside].max()) for column in columns)


def inequality_at_edges(data, cycles, vdd):
    """The largest |bl - blb| over the columns at each rising clock edge after reset."""
    time, clk = trace(data, "time"), trace(data, "v(clk)")
    largest = []
    for cycle in cycles:
        if cycle["kind"] != "reset":
            edge = first_crossing(time, clk, vdd / 2, True, (cycle["edge_ns"] - 1) * 1e-9, (cycle["edge_ns"] + 1) * 1e-9, "clk")
            largest.append(max(bitline_split(data, column, edge) for column in range(COLUMNS)))
    return largest


def access_time(data, cycle, vdd):
    """Clock at 50% to the slowest dout bit at 50%, for a read whose every bit toggles."""
    time, clk = trace(data, "time"), trace(data, "v(clk)")
    start, stop = cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9
    edge = first_crossing(time, clk, vdd / 2, True, start - 1e-9, start + 1e-9, "clk")
    slowest = edge
    for bit in range(BITS):
        rising = bool((cycle["data"] >> bit) & 1)
        before = sample(time, trace(data, f"v(dout{bit})"), edge) > vdd / 2
        if before == rising:
            raise MeasureError(f"dout{bit} already holds the measured value at the clock edge")
        slowest = max(slowest, first_crossing(time, trace(data, f"v(dout{bit})"), vdd / 2, rising, edge, stop, f"dout{bit}"))
    return slowest - edge


def supply_energy(data, start, stop, vdd, current="i(vdd)"):
    """Charge drawn from the supply source between start and stop, times vdd. ngspice gives a source's current as negative when it delivers."""
    time, drawn = trace(data, "time"), -trace(data, current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("energy window holds fewer than two points")
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.concatenate(([sample(time, drawn, start)], drawn[inside], [sample(time, drawn, stop)]))
    return float(numpy.trapezoid(values, points)) * vdd


# ----------------------------------------------------------------------
# benches
# ----------------------------------------------------------------------

def pattern(data, table, vdd):
    cycles = table["cycles"]
    splits = splits_at_sae(data, cycles, vdd)
    return {"bit_errors": bit_errors(data, cycles, vdd),
            "smallest_split_mv": 1e3 * min(min(read) for read in splits),
            "largest_split_mv": 1e3 * max(max(read) for read in splits),
            "write_dout_moves": outputs_moved(data, cycles, vdd),
            "precharge_overlap_ns": 1e9 * precharge_overlap(data, vdd),
            "largest_inequality_mv": 1e3 * max(inequality_at_edges(data, cycles, vdd)),
            "sense_margin_ns": 1e9 * min(sense_margins(data, cycles, vdd, table["high_ns"])),
            "largest_vgnd_mv": 1e3 * largest_vgnd(data, cycles)}


def function(data, table, vdd):
    """The pattern figures, and the read's own timing and bitline figures."""
    cycles = table["cycles"]
    figures = pattern(data, table, vdd)
    figures.update({"precharge_under_sae_ns": 1e9 * precharge_under_sae(data, vdd),
                    "precharge_after_sae_ns": 1e9 * min(precharge - release for _, _, release, precharge
                                                        in read_windows(data, cycles, vdd)),
                    "bitline_low_mv": 1e3 * min(bitline_lows(data, cycles, vdd)),
                    "kickback_mv": 1e3 * max(kickbacks(data, cycles, vdd))})
    return figures


def measured_read(cycles):
    """The last read, which follows a read of its complement."""
    reads = [index for index, cycle in enumerate(cycles) if cycle["kind"] == "read"]
    if len(reads) < 2:
        raise MeasureError("the measured read needs a read before it")
    return cycles[reads[-1]]


def delay_after_edge(data, cycle, node, level, rising, vdd):
    """From the cycle's rising clock edge at 50% to node crossing level."""
    time = trace(data, "time")
    start, stop = cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9
    edge = first_crossing(time, trace(data, "v(clk)"), vdd / 2, True, start - 1e-9, start + 1e-9, "clk")
    return first_crossing(time, trace(data, node), level, rising, edge, stop, node) - edge


def column(data, table, vdd):
    """One slice: bit 0 of the pattern."""
    cycles = table["cycles"]
    return {"bit_errors": bit_errors(data, cycles, vdd, bits=1),
            "smallest_split_mv": 1e3 * min(min(read) for read in splits_at_sae(data, cycles, vdd, columns=1))}


def read(data, table, vdd):
    cycles = table["cycles"]
    cycle = measured_read(cycles)
    return {"access_ns": 1e9 * access_time(data, cycle, vdd),
            "clock_to_wordline_ns": 1e9 * delay_after_edge(data, cycle, f"v(xdut.wl{cycle['word']})", vdd / 2, True, vdd),
            "bit_errors": bit_errors(data, cycles, vdd)}


def wake(data, table, vdd):
    """The read at the edge that leaves standby, with the order of awake, vgnd and wordline."""
    cycles = table["cycles"]
    index = next((index for index, cycle in enumerate(cycles) if cycle["kind"] == "standby"), None)
    if index is None or index + 1 >= len(cycles) or cycles[index + 1]["kind"] != "read":
        raise MeasureError("no read at the edge after standby")
    cycle, time = cycles[index + 1], trace(data, "time")
    vgnd = trace(data, "v(xdut.xcolumn15.vgnd)")
    edge = cycle["edge_ns"] * 1e-9
    wordline = delay_after_edge(data, cycle, f"v(xdut.wl{cycle['word']})", vdd / 2, True, vdd)
    # the macro's own supply, sampled before the inputs move for the wake
    quiet = (cycle["edge_ns"] - cycle["setup_ns"] - 0.5) * 1e-9
    return {"wake_ns": 1e9 * access_time(data, cycle, vdd),
            "standby_pin_na": -1e9 * sample(time, trace(data, "i(vdd)"), quiet),
            "vgnd_at_edge_mv": 1e3 * sample(time, vgnd, edge),
            "vgnd_at_wordline_mv": 1e3 * sample(time, vgnd, edge + wordline),
            "awake_far_ns": 1e9 * delay_after_edge(data, cycle, "v(xdut.awake_16)", 0.9 * vdd, True, vdd),
            "vgnd_settled_ns": 0.0 if sample(time, vgnd, edge) < 0.05 else
                               1e9 * delay_after_edge(data, cycle, "v(xdut.xcolumn15.vgnd)", 0.05, False, vdd),
            "wordline_ns": 1e9 * wordline,
            "bit_errors": bit_errors(data, cycles, vdd)}


def turned_reads(reads, before, after):
    """Reads whose every output goes from the word before to the word after, following the read of before."""
    return [read for previous, read in zip(reads, reads[1:])
            if previous["data"] == before and read["data"] == after]


def energy(data, table, vdd):
    cycles = table["cycles"]
    reads = [cycle for cycle in cycles if cycle["kind"] == "read"]
    writes = [cycle for cycle in cycles if cycle["kind"] == "write"]
    if not reads or not writes:
        raise MeasureError("energy needs a read and a write cycle")
    idles = [cycle for cycle in cycles if cycle["kind"] == "idle" and cycle["edge_ns"] > reads[0]["edge_ns"]]
    if not idles:
        raise MeasureError("energy needs an idle cycle after a read")
    every = (1 << BITS) - 1
    rising, falling = turned_reads(reads, 0, every), turned_reads(reads, every, 0)
    if not rising or not falling:
        raise MeasureError("energy needs a read that takes every output up and one that takes every output down")
    window = lambda cycle: (cycle["edge_ns"] * 1e-9, cycle["end_ns"] * 1e-9)     # noqa: E731
    most = lambda chosen: 1e12 * max(supply_energy(data, *window(cycle), vdd) for cycle in chosen)   # noqa: E731
    return {"read_energy_pj": most(reads),
            "read_rising_energy_pj": most(rising),
            "read_falling_energy_pj": most(falling),
            "write_energy_pj": most(writes),
            "idle_energy_pj": 1e12 * supply_energy(data, *window(idles[0]), vdd),
            "bit_errors": bit_errors(data, cycles, vdd)}


BENCHES = {"function": function, "reset": pattern, "column": column, "read": read, "wake": wake, "energy": energy}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    name = argv[1]
    folder = pathlib.Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    root = pathlib.Path(__file__).resolve().parent.parent
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("measure.py: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        table = json.loads((root / "build/stimulus" / f"{name}.json").read_text())
        figures = BENCHES[name](load(folder / f"{name}.txt"), table, vdd)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
