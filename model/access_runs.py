# ----------------------------------------------------------------------
# access_runs.py   block runs, fit and reference of the access model
# ----------------------------------------------------------------------

import json
import os
import pathlib
import sys

import numpy as np

from model import access, access_decks, spice
from model.access import Discharge
from model.parameters import design

REFERENCE_CORNERS = ("ss_cold",)
SWITCH = "MODEL_ACCESS"


def wanted(corner):
    """The access half and its macro reference run at ss_cold, or at any corner when the sweep asks.

    Elsewhere they are left out, which keeps the bench at its leakage
    half's run time of about 11 s at tt instead of about 55 s."""
    return corner in REFERENCE_CORNERS or os.environ.get(SWITCH) == "1"


# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

def lines(setup):
    folder, supply = setup["folder"], setup["supply"]
    spice.run(access_decks.lines_deck(setup["header"], setup["netlist"], supply, sweep=True), folder, "access_sweep")
    spice.run(access_decks.lines_deck(setup["header"], setup["netlist"], supply, sweep=False), folder, "access_charge")
    swept = access_decks.bitline_sweep(folder)
    replica_swept = access_decks.replica_sweep(folder, supply)
    charges = access_decks.line_charges(folder, supply)
    for name in ("wordline_load", "sae_load"):
        if not charges[name] > 0:
            raise spice.SimulationError(f"{name} {charges[name]} F is not a load")
    bitline = Discharge(swept["voltage"], swept["current"], *charges["bitline"], supply)
    replica = Discharge(replica_swept["voltage"], replica_swept["current"], *charges["replica"], supply)
    return bitline, replica, replica_swept["trip"], charges, access_decks.wordline_sweep(folder)


def share_wave(wave, share, stop):
    """Share of full read current from the edge to stop, with the wordline held at its peak after it."""
    time, wordline = wave
    if time[-1] < stop:
        time = np.append(time, stop)
        wordline = np.append(wordline, wordline[-1])
    return time, np.interp(wordline, share["voltage"], share["share"])


def pwl_points(time, voltage, supply, step=20e-12):
    """PWL points every step of a modelled line, from just before it leaves the supply."""
    moving = np.nonzero(voltage < supply - 1e-3)[0]
    if len(moving) == 0:
        raise spice.SimulationError("a modelled line never leaves the supply")
    start = time[max(moving[0] - 1, 0)]
    picks = np.arange(start, time[-1], step)
    return [(float(at), float(np.interp(at, time, voltage))) for at in picks]


def fit(setup):
    """Every term of the access model from block runs at the setup's corner."""
    supply = setup["supply"]
    cells = spice.standard_cells(access_decks.kit_cell_names(), setup["kit_cells"])
    bitline, replica, trip, charges, share = lines(setup)

    deck = access_decks.row_deck(setup["header"], setup["netlist"], cells, supply,
                                 charges["wordline_load"], charges["sae_load"])
    spice.run(deck, setup["folder"], "access_row", timeout=1200)
    row, waves = access_decks.row_delays(setup["folder"], supply)

    # Both lines are followed as their wordlines rise, from the clock edge.
    # The replica cell has the read cell's access device, so it takes the
    # read cell's share of full current against wordline voltage.
    stop = access_decks.HIGH
    bitline_time, bitline_share = share_wave(waves["wordline"], share, stop)
    replica_time, replica_share = share_wave(waves["replica_wordline"], share, stop)
    lines_followed = {"bitline": (bitline_time, bitline.follow(bitline_time, bitline_share)),
                      "replica": (replica_time, replica.follow(replica_time, replica_share))}

    deck = access_decks.sense_deck(setup["header"], setup["netlist"], cells, supply, row["clock_to_sense"],
                                   pwl_points(*lines_followed["replica"], supply),
                                   pwl_points(*lines_followed["bitline"], supply), charges["sae_load"])
    spice.run(deck, setup["folder"], "access_sense", timeout=1200)
    sense = access_decks.sense_delays(setup["folder"], supply, trip)

    swing = supply - trip
    terms = {
        "clock_to_wordline":         row["clock_to_wordline"],
        "clock_to_replica_wordline": row["clock_to_replica_wordline"],
        "clock_to_trip":             access.line_crossing(*lines_followed["replica"], trip),
        "replica_load":              replica.load(swing),
        "replica_current":           replica.mean_current(swing),
        "detector_trip":             trip,
        "detector_delay":            sense["detector_delay"],
        "sense_to_dout":             sense["sense_to_dout"],
        "wordline_load":             charges["wordline_load"],
        "sae_load":                  charges["sae_load"],
    }
    checks = {"row_clock_to_sae": row["clock_to_sae"], "row_clock_to_sense": row["clock_to_sense"],
              "sense_clock_to_sae": sense["block_clock_to_sae"], "sense_split": sense["block_split"],
              "sense_to_rising_dout": sense["sense_to_rising_dout"],
              "sense_to_falling_dout": sense["sense_to_falling_dout"]}
    return terms, bitline, lines_followed, checks


def predict(terms, bitline, lines_followed, supply):
    """The access equations on fitted terms: sae from the replica, the split at sae, then access.

    Each wordline rise is the time that its line loses while the wordline
    climbs, over a discharge at full current from the wordline's 50% time."""
    replica = access.replica_delay(terms["replica_load"], supply - terms["detector_trip"], terms["replica_current"])
    replica_rise = terms["clock_to_trip"] - terms["clock_to_replica_wordline"] - replica
    sae = access.sae_time(terms["clock_to_replica_wordline"], replica_rise, replica, terms["detector_delay"])
    split = access.split_at_sae(*lines_followed["bitline"], supply, sae)
    read_current = bitline.mean_current(split) / design("access_width")
    load = bitline.load(split)
    delay = access.bitline_delay(split, load, read_current)
    rise = sae - terms["clock_to_wordline"] - delay
    return {"replica_delay": replica, "replica_wordline_rise": replica_rise, "clock_to_sae": sae,
            "split": split, "read_current": read_current, "bitline_load": load, "bitline_delay": delay,
            "wordline_rise": rise,
            "access": access.access_time(terms["clock_to_wordline"], rise, split, load, read_current,
                                         terms["sense_to_dout"])}


# ----------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------

def macro_read(setup):
    """Access time of the read testbench on the macro, measured as that bench measures it."""
    sys.path.insert(0, str(access_decks.ROOT / "benches"))
    import measure

    names = access_decks.kit_cell_names(access_decks.READ_STIMULUS)
    cells = spice.standard_cells(names, setup["kit_cells"])
    spice.run(access_decks.read_deck(setup["header"], setup["netlist"], cells), setup["folder"], "access_macro",
              timeout=3600)
    table = json.loads((access_decks.ROOT / "build" / "stimulus" / "read.json").read_text())
    try:
        figures = measure.read(measure.load(pathlib.Path(setup["folder"]) / "read.txt"), table, setup["supply"])
    except measure.MeasureError as error:
        raise spice.SimulationError(f"macro read: {error}") from None
    if figures["bit_errors"] != 0:
        raise spice.SimulationError(f"the macro read {figures['bit_errors']:g} wrong bits")
    return figures


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def run(setup):
    terms, bitline, lines_followed, checks = fit(setup)
    predicted = predict(terms, bitline, lines_followed, setup["supply"])
    figures = {
        "model_access_ns":             1e9 * predicted["access"],
        "model_clock_to_wordline_ns":  1e9 * terms["clock_to_wordline"],
        "model_wordline_rise_ns":      1e9 * predicted["wordline_rise"],
        "model_bitline_delay_ns":      1e9 * predicted["bitline_delay"],
        "model_sense_to_dout_ns":      1e9 * terms["sense_to_dout"],
        "model_split_mv":              1e3 * predicted["split"],
        "model_clock_to_sae_ns":       1e9 * predicted["clock_to_sae"],
        "model_replica_delay_ns":      1e9 * predicted["replica_delay"],
        "model_replica_wordline_rise_ns": 1e9 * predicted["replica_wordline_rise"],
        "model_detector_delay_ns":     1e9 * terms["detector_delay"],
        "model_read_current_ua_per_um": 1e6 * predicted["read_current"],
        "model_bitline_load_ff":       1e15 * predicted["bitline_load"],
        "model_replica_load_ff":       1e15 * terms["replica_load"],
        "row_clock_to_sae_ns":         1e9 * checks["row_clock_to_sae"],
    }
    reference = macro_read(setup)
    figures["macro_access_ns"] = reference["access_ns"]
    figures["macro_clock_to_wordline_ns"] = reference["clock_to_wordline_ns"]
    figures["access_error_pct"] = 100 * abs(figures["model_access_ns"] - reference["access_ns"]) / reference["access_ns"]

    record = {"corner": setup["corner"], "supply": setup["supply"], "celsius": setup["celsius"],
              "terms": terms, "predicted": predicted, "checks": checks, "reference": reference,
              "bitline": {"voltage": bitline.voltage.tolist(), "current": bitline.current.tolist(),
                          "charge_voltage": bitline.charge_voltage.tolist(), "charge": bitline.charge.tolist()},
              "figures": figures}
    (pathlib.Path(setup["folder"]) / "access.json").write_text(json.dumps(record, indent=1))
    return figures
