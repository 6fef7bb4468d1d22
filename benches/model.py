#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py   fits the model at a corner and checks it
# ----------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import access_runs, balance, decks, leakage, spice    # noqa: E402
from model.fit import FitError, fit_channel, fit_drain_body    # noqa: E402
from model.parameters import DEVICE_KINDS, design                # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIFT_LIMIT_PCT = 5.0


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError("not set: " + ", ".join(missing))
    return {"folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "supply": float(os.environ["SIGNOFF_VDD"]),
            "celsius": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ["SIGNOFF_CORNER"],
            "kit_cells": pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS}


# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

def fit_devices(setup):
    deck, plan = decks.device_deck(setup["header"], setup["supply"])
    log = spice.run(deck, setup["folder"], "devices")
    points = decks.device_points(log, plan)
    terms = {}
    for kind in DEVICE_KINDS:
        terms[kind] = fit_channel(points[kind], setup["supply"], setup["celsius"])
    for side in ("n_drain_body", "p_drain_body"):
        terms[side] = fit_drain_body(points[side], setup["supply"], setup["celsius"])
    return terms, points


def periphery(setup, gmin, data):
    log = spice.run(decks.periphery_deck(setup["header"], setup["netlist"], setup["supply"], gmin, data),
                    setup["folder"], f"periphery_data{data}")
    values = decks.periphery_state(log, decks.periphery_devices(setup["netlist"], data), setup["supply"])
    if values["held_split"] < setup["supply"] / 2:
        raise spice.SimulationError("periphery run lost the output latch state")
    current = values["periphery_current"]
    if abs(values["ground_branch"] - current) > balance.KIRCHHOFF * abs(current):
        raise spice.SimulationError(f"periphery current {current:.4g} A and its ground currents "
                                    f"{values['ground_branch']:.4g} A disagree")
    return current


def slice_standby(setup, guess, gmin, data, balanced=None):
    """Standby current of the extracted slice at its vgnd balance, din held at data.

    balanced is a vgnd already found balanced in the other data state,
    which is tried first."""
    runs = []
    devices = decks.slice_devices(setup["netlist"], data)

    # At gmin = 1e-19 S the amplifier's drains and tail are tied only by
    # subthreshold devices at the cold corners, and whether Newton's loop
    # converges, and in which state of the output latch, changes with
    # small changes of the deck such as the iteration limit or a tenth of
    # a millivolt on vgnd. A trial is therefore run again with the next
    # solver setting, and then about a vgnd moved by NUDGE, whenever
    # ngspice fails, steps gmin or sources, or leaves the output latch
    # flipped. The trial keeps the vgnd that was run. A try that
    # converged without stepping stands even where the cells lost their
    # data, since the balance search looks for that.
    def evaluate(vgnd):
        tries = [(vgnd + nudge, solver, iterations) for nudge in decks.NUDGES
                 for solver, iterations in decks.SOLVERS]
        for index, (level, solver, iterations) in enumerate(tries):
            name = f"slice_data{data}_op{len(runs)}" + ("" if index == 0 else f"_try{index}")
            deck = decks.slice_op_deck(setup["header"], setup["netlist"], setup["supply"], level, gmin,
                                       solver, iterations, data)
            try:
                log = spice.run(deck, setup["folder"], name)
                values = decks.slice_op_state(log, devices, setup["supply"])
            except spice.SimulationError:
                if index == len(tries) - 1:
                    raise
                continue
            if index < len(tries) - 1 and (decks.stepped(log) or not decks.holds_latch(values)):
                continue
            break
        runs.append(name)
        return values, decks.holds_state(values)

    best, trials = balance.settle(evaluate, setup["supply"], guess, balanced)
    return {"slice_current": best.values["slice_current"], "vgnd": best.values["vgnd"],
            "residual": best.residual, "operating_points": len(trials)}


def slice_transient(setup):
    """The standby testbench's hold transient on the same slice, for comparison."""
    cells = spice.standard_cells(("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"), setup["kit_cells"])
    deck = decks.standby_deck(setup["header"], setup["netlist"], cells,
                              (ROOT / "benches" / "standby.sp").read_text())
    log = spice.run(deck, setup["folder"], "standby", timeout=1800)
    names = [f"model_{kind}{data}_{unit}" for data in decks.DATA_STATES
             for kind, unit in (("slice", "na"), ("drift", "pct"))]
    values = spice.figures(log, names + ["lost_bits", "latch_errors"])
    if values["lost_bits"] != 0 or values["latch_errors"] != 0:
        raise spice.SimulationError("a slice lost its data or its output latch in standby")
    for data in decks.DATA_STATES:
        drift = values[f"model_drift{data}_pct"]
        if abs(drift) > DRIFT_LIMIT_PCT:
            raise spice.SimulationError(f"the slice's leakage with din = {data} still moves {drift:.3g}% "
                                        "between the quarters of the hold")
    return {data: values[f"model_slice{data}_na"] for data in decks.DATA_STATES}


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transient", action="store_true",
                        help="also run the 10 s hold transient and compare it with the operating point")
    parser.add_argument("--gmin", type=float, default=decks.GMIN, help="gmin of the slice and periphery runs, S")
    arguments = parser.parse_args(argv)

    setup = environment()

    # access first, so that its figures stand in the log when a cold
    # leakage run fails
    if access_runs.wanted(setup["corner"]):
        for name, value in access_runs.run(setup).items():
            print(f"{name} = {value:.6g}", flush=True)

    terms, points = fit_devices(setup)
    columns = design("columns")
    states = {}
    balanced = None
    for data in decks.DATA_STATES:
        periphery_current = periphery(setup, arguments.gmin, data)
        predicted = leakage.slice_leakage(terms, setup["supply"], setup["celsius"], periphery_current)
        measured = slice_standby(setup, predicted["vgnd"], arguments.gmin, data, balanced)
        balanced = measured["vgnd"]
        slice_na = columns * measured["slice_current"] * 1e9
        if not slice_na > 0:
            raise spice.SimulationError(f"slice leakage {slice_na} nA with din = {data} is not a leakage")
        model_na = columns * predicted["slice"] * 1e9
        states[data] = {"predicted": predicted, "measured": measured, "model_na": model_na, "slice_na": slice_na,
                        "error_pct": abs(model_na - slice_na) / slice_na * 100}

    # The datasheet's standby figures are those of the data state that
    # leaks more.
    worse = max(states.values(), key=lambda state: state["slice_na"])
    figures = {
        "leakage_error_pct": max(state["error_pct"] for state in states.values()),
        "model_leakage_na": worse["model_na"],
        "slice_leakage_na": worse["slice_na"],
        "model_vgnd_mv": worse["predicted"]["vgnd"] * 1e3,
        "slice_vgnd_mv": worse["measured"]["vgnd"] * 1e3,
        "model_periphery_share_pct": 100 * worse["predicted"]["periphery"] / worse["predicted"]["slice"],
        "slice_balance_residual_pct": 100 * max(state["measured"]["residual"] for state in states.values()),
        "slice_operating_points": sum(state["measured"]["operating_points"] for state in states.values()),
    }
    for data, name in zip(decks.DATA_STATES, ("zero", "one")):
        figures[f"leakage_error_{name}_pct"] = states[data]["error_pct"]
        figures[f"model_leakage_{name}_na"] = states[data]["model_na"]
        figures[f"slice_leakage_{name}_na"] = states[data]["slice_na"]
    if arguments.transient:
        held = slice_transient(setup)
        for data, name in zip(decks.DATA_STATES, ("zero", "one")):
            figures[f"transient_leakage_{name}_na"] = held[data]
            figures[f"op_against_transient_{name}_pct"] = 100 * (states[data]["slice_na"] - held[data]) / held[data]

    record = {"corner": setup["corner"], "supply": setup["supply"], "celsius": setup["celsius"],
              "terms": terms, "points": points, "figures": figures,
              "predicted": {str(data): state["predicted"] for data, state in states.items()}}
    (setup["folder"] / "model.json").write_text(json.dumps(record, indent=1))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = os.times()
    print(f"model_cpu_s = {usage.user + usage.system + usage.children_user + usage.children_system:.3g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, FitError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
