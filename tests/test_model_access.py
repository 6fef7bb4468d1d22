# ----------------------------------------------------------------------
# test_model_access.py   access equations, block data and their checks
# ----------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import access, access_decks                 # noqa: E402
from model.access_runs import predict                    # noqa: E402
from model.access import Discharge                       # noqa: E402
from model.fit import FitError                           # noqa: E402
from model.parameters import BLOCK_TERMS, design         # noqa: E402
from model.spice import SimulationError                  # noqa: E402

SUPPLY = 1.8
VOLTS = np.linspace(0.6, SUPPLY, 25)


def constant_line(current=40e-6, load=30e-15):
    return Discharge(VOLTS, np.full_like(VOLTS, current), VOLTS, load * (VOLTS - VOLTS[0]), SUPPLY)


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


# ---- discharge ---------------------------------------------------------

def test_constant_current_gives_c_v_over_i():
    line = constant_line()
    assert line.time(0.3) == pytest.approx(30e-15 * 0.3 / 40e-6, rel=1e-6)
    assert line.load(0.3) == pytest.approx(30e-15, rel=1e-6)
    assert line.mean_current(0.3) == pytest.approx(40e-6, rel=1e-6)


def test_resistive_discharge_follows_its_logarithm():
    conductance, load = 50e-6, 20e-15
    line = Discharge(VOLTS, conductance * VOLTS, VOLTS, load * (VOLTS - VOLTS[0]), SUPPLY)
    expected = load / conductance * math.log(SUPPLY / (SUPPLY - 0.9))
    assert line.time(0.9) == pytest.approx(expected, rel=1e-3)


def test_twice_the_current_halves_the_time():
    assert constant_line(80e-6).time(0.3) == pytest.approx(constant_line(40e-6).time(0.3) / 2, rel=1e-6)


@pytest.mark.parametrize("current, charge, note", [
    (-np.full_like(VOLTS, 40e-6), 30e-15 * (VOLTS - VOLTS[0]), "swapped current sign"),
    (np.full(3, 40e-6), 30e-15 * (VOLTS - VOLTS[0]), "short current table"),
    (np.where(VOLTS > 1, np.nan, 40e-6), 30e-15 * (VOLTS - VOLTS[0]), "not a number"),
    (np.full_like(VOLTS, 40e-6), -30e-15 * (VOLTS - VOLTS[0]), "falling charge"),
])
def test_garbled_line_tables_fail(current, charge, note):
    with pytest.raises(FitError):
        Discharge(VOLTS, current, VOLTS, charge, SUPPLY).time(0.3)


def test_swing_past_the_tables_fails():
    with pytest.raises(FitError):
        constant_line().time(1.5)


# ---- line under a rising wordline ------------------------------------

def test_full_share_falls_at_i_over_c():
    time = np.linspace(0, 1e-9, 101)
    followed = constant_line(40e-6, 30e-15).follow(time, np.ones_like(time))
    assert SUPPLY - followed[50] == pytest.approx(40e-6 * 0.5e-9 / 30e-15, rel=1e-2)


def test_ramped_share_moves_half_the_charge():
    time = np.linspace(0, 1e-9, 101)
    followed = constant_line(40e-6, 30e-15).follow(time, time / 1e-9)
    assert SUPPLY - followed[-1] == pytest.approx(40e-6 * 0.5e-9 / 30e-15, rel=1e-2)


def test_line_stops_at_the_tables_end():
    time = np.linspace(0, 10e-9, 101)
    followed = constant_line().follow(time, np.ones_like(time))
    assert followed[-1] == pytest.approx(VOLTS[0], abs=1e-6)


@pytest.mark.parametrize("share", [np.full(101, -0.5), np.full(101, 2.0), np.full(100, 1.0)])
def test_garbled_share_fails(share):
    with pytest.raises(FitError):
        constant_line().follow(np.linspace(0, 1e-9, 101), share)


def test_crossing_and_split_of_a_followed_line():
    time = np.linspace(0, 2e-9, 201)
    voltage = SUPPLY - np.clip(time - 1e-9, 0, None) * 1e9
    assert access.line_crossing(time, voltage, SUPPLY - 0.5) == pytest.approx(1.5e-9, abs=1e-13)
    assert access.split_at_sae(time, voltage, SUPPLY, 1.3e-9) == pytest.approx(0.3, abs=1e-9)
    with pytest.raises(FitError):
        access.line_crossing(time, voltage, 0.2)
    with pytest.raises(FitError):
        access.split_at_sae(time, voltage, SUPPLY, 0.5e-9)


# ---- access equations --------------------------------------------------

def test_access_sums_its_terms():
    load, current = 30e-15, 100e-6
    expected = 1.5e-9 + 0.2e-9 + 0.3 * load / (current * design("access_width")) + 0.8e-9
    assert access.access_time(1.5e-9, 0.2e-9, 0.3, load, current, 0.8e-9) == pytest.approx(expected)


def test_sae_adds_the_replica_and_its_detector():
    replica = access.replica_delay(40e-15, 1.0, 80e-6)
    assert replica == pytest.approx(0.5e-9)
    assert access.sae_time(0.9e-9, 0.1e-9, replica, 1e-9) == pytest.approx(2.5e-9)


@pytest.mark.parametrize("arguments", [
    (0, 0.2e-9, 0.3, 30e-15, 1e-4, 0.8e-9),
    (1e-9, 0.2e-9, -0.3, 30e-15, 1e-4, 0.8e-9),
    (1e-9, 0.2e-9, 0.3, 30e-15, float("nan"), 0.8e-9),
    (1e-9, 0.2e-9, 0.3, 30e-15, 1e-4, -0.8e-9),
])
def test_access_rejects_bad_terms(arguments):
    with pytest.raises(FitError):
        access.access_time(*arguments)


# ---- block data --------------------------------------------------------

def test_removed_charge_of_a_linear_load():
    time = np.linspace(0, 4e-9, 401)
    voltage = np.interp(time, [0, 1e-9, 3e-9, 4e-9], [SUPPLY, SUPPLY, 0.9, 0.9])
    current = 30e-15 * -np.gradient(voltage, time)
    volts, charge = access_decks.removed_charge(time, voltage, current, 1e-9, 3e-9)
    assert charge[-1] - charge[0] == pytest.approx(30e-15 * 0.9, rel=2e-2)
    assert volts[-1] == pytest.approx(SUPPLY)


def test_sweeps_turn_source_current_into_read_current(tmp_path):
    write_table(tmp_path / "bitline_sweep.txt", ["v-sweep", "v(xdut.bl)", "i(Vbl)"],
                [VOLTS[::-1], VOLTS[::-1], -40e-6 * np.ones_like(VOLTS)])
    swept = access_decks.bitline_sweep(tmp_path)
    assert np.all(swept["current"] == pytest.approx(40e-6))


def test_detector_trip_found_between_points(tmp_path):
    rbl = np.linspace(SUPPLY, 0.05, 71)
    detector = SUPPLY / (1 + np.exp((rbl - 0.7) / 0.01))
    write_table(tmp_path / "replica_sweep.txt", ["v-sweep", "v(xreplica.rbl)", "i(Vrbl)",
                                                 "v(xreplica.xsense_delay.rbl_low)"],
                [rbl, rbl, -80e-6 * np.ones_like(rbl), detector])
    assert access_decks.replica_sweep(tmp_path, SUPPLY)["trip"] == pytest.approx(0.7, abs=5e-3)


def test_detector_that_never_trips_fails(tmp_path):
    rbl = np.linspace(SUPPLY, 0.05, 71)
    write_table(tmp_path / "replica_sweep.txt", ["v-sweep", "v(xreplica.rbl)", "i(Vrbl)",
                                                 "v(xreplica.xsense_delay.rbl_low)"],
                [rbl, rbl, -80e-6 * np.ones_like(rbl), np.zeros_like(rbl)])
    with pytest.raises(SimulationError):
        access_decks.replica_sweep(tmp_path, SUPPLY)


def test_missing_or_garbled_data_fails(tmp_path):
    with pytest.raises(SimulationError):
        access_decks.read_table(tmp_path / "none.txt", ("time",))
    (tmp_path / "bad.txt").write_text("time v(sae)\n0 0\n1e-9 nan?\n2e-9 1.8\n")
    with pytest.raises(SimulationError):
        access_decks.read_table(tmp_path / "bad.txt", ("time", "v(sae)"))
    (tmp_path / "short.txt").write_text("time v(sae)\n0 0\n1e-9 1.8\n2e-9 1.8\n")
    with pytest.raises(SimulationError):
        access_decks.read_table(tmp_path / "short.txt", ("time", "v(dout0)"))


# ---- sense path --------------------------------------------------------

def sense_file(path, falling_ns, rising_ns, preset=True):
    """A measured read at the second edge: rbl trips at 1.1 ns, sae at 1.5 ns, douts at the given delays."""
    edge = access_decks.SENSE_EDGES[-1]
    time = np.linspace(0, access_decks.SENSE_STOP, 20001)

    def step(at, low, high):
        return low + (high - low) / (1 + np.exp(np.clip(-(time - at) / 10e-12, -50, 50)))

    rbl = np.interp(time, [0, edge, edge + 1.2e-9, access_decks.SENSE_STOP], [SUPPLY, SUPPLY, 0.6, 0.6])
    sae = step(edge + 1.5e-9, 0, SUPPLY)
    start0, start1 = (SUPPLY, 0.0) if preset else (0.0, SUPPLY)
    dout0 = step(edge + 1.5e-9 + falling_ns * 1e-9, start0, 0.0)
    dout1 = step(edge + 1.5e-9 + rising_ns * 1e-9, start1, SUPPLY)
    flat = np.full_like(time, SUPPLY)
    bitline = np.interp(time, [0, edge + 1e-9, edge + 2e-9, access_decks.SENSE_STOP], [SUPPLY, SUPPLY, 1.4, 1.4])
    names = ["time", "v(rbl)", "v(sae)", "v(dout0)", "v(xslice0.bl)", "v(xslice0.blb)",
             "v(dout1)", "v(xslice1.bl)", "v(xslice1.blb)"]
    write_table(path / "sense_path.txt", names, [time, rbl, sae, dout0, bitline, flat, dout1, flat, bitline])


@pytest.mark.parametrize("falling, rising", [(0.9, 0.6), (0.6, 0.9)])
def test_sense_takes_the_slower_output_either_way(tmp_path, falling, rising):
    sense_file(tmp_path, falling, rising)
    found = access_decks.sense_delays(tmp_path, SUPPLY, trip=0.7)
    assert found["sense_to_dout"] == pytest.approx(max(falling, rising) * 1e-9, abs=3e-12)
    assert found["detector_delay"] == pytest.approx(1.5e-9 - 1.1e-9, abs=3e-12)
    assert found["block_split"] == pytest.approx(SUPPLY - 1.6, abs=5e-3)


def test_sense_fails_when_the_latch_already_holds_the_word(tmp_path):
    sense_file(tmp_path, 0.9, 0.6, preset=False)
    with pytest.raises(SimulationError):
        access_decks.sense_delays(tmp_path, SUPPLY, trip=0.7)


def test_prediction_on_synthetic_terms_and_every_term_has_a_unit():
    named = {name for name, _unit, _about in BLOCK_TERMS}
    terms = {"clock_to_wordline": 1.7e-9, "clock_to_replica_wordline": 0.9e-9, "clock_to_trip": 1.4e-9,
             "replica_load": 40e-15, "replica_current": 80e-6, "detector_trip": 0.7, "detector_delay": 1e-9,
             "sense_to_dout": 1e-9, "wordline_load": 4e-15, "sae_load": 10e-15}
    time = np.linspace(0, 5e-9, 501)
    voltage = SUPPLY - np.clip(time - 1.8e-9, 0, None) * 1e9
    predicted = predict(terms, constant_line(), {"bitline": (time, voltage)}, SUPPLY)
    assert set(terms) <= named
    assert {"replica_wordline_rise", "wordline_rise", "split", "bitline_load"} <= named
    # sae = trip + detector, so the split is the line's fall from 1.8 ns to 2.4 ns
    assert predicted["clock_to_sae"] == pytest.approx(2.4e-9, rel=1e-9)
    assert predicted["split"] == pytest.approx(0.6, rel=1e-3)
    assert predicted["access"] == pytest.approx(2.4e-9 + 1e-9, rel=1e-6)
