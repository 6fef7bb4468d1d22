# ----------------------------------------------------------------------
# test_model_fit.py   fits of the leakage model
# ----------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import leakage                                           # noqa: E402
from model.fit import (FitError, activation_current, channel_current,   # noqa: E402
                       drain_body_current, fit_activation, fit_channel, fit_drain_body)
from model.spice import SimulationError, figures                    # noqa: E402


def grid(function, celsius, supply):
    rows = {"celsius": [], "supply": [], "current": []}
    for temperature in celsius:
        for volts in supply:
            rows["celsius"].append(temperature)
            rows["supply"].append(volts)
            rows["current"].append(function(temperature, volts))
    return rows


# ---- temperature and supply ------------------------------------------

@pytest.mark.parametrize("activation, slope", [(0.55, 2.3), (0.9, 0.4), (0.3, 5.0)])
def test_activation_and_supply_slope_recovered(activation, slope):
    def synthetic(celsius, supply):
        kelvin = celsius + 273.15
        return 2e-12 * math.exp(-activation / 8.617333e-5 * (1 / kelvin - 1 / 298.15) + slope * (supply - 1.8))

    terms = fit_activation(grid(synthetic, (-40, 0, 25, 55, 85), (1.62, 1.8, 1.98)))
    assert terms["activation_ev"] == pytest.approx(activation, rel=0.02)
    assert terms["supply_slope"] == pytest.approx(slope, rel=0.02)
    assert terms["reference"] == pytest.approx(2e-12, rel=0.02)
    assert activation_current(terms, 85, 1.98) == pytest.approx(synthetic(85, 1.98), rel=0.02)


def test_activation_energy_sign():
    # a current that falls with temperature gives a negative activation energy, not a positive one
    rows = grid(lambda celsius, supply: 1e-12 * math.exp(-celsius / 50), (-40, 25, 85), (1.8,))
    assert fit_activation(rows)["activation_ev"] < 0


@pytest.mark.parametrize("rows", [
    {"celsius": [25], "supply": [1.8], "current": [1e-12]},
    {"celsius": [25, 25], "supply": [1.8, 1.8], "current": [1e-12, 1e-11]},
    {"celsius": [25, 85, -40], "supply": [1.8, 1.8], "current": [1e-12, 1e-11, 1e-13]},
    {"celsius": [25, 85, -40], "supply": [1.8, 1.8, 1.8], "current": [1e-12, -1e-11, 1e-13]},
    {"celsius": [25, 85, -40], "supply": [1.8, 1.8, 1.8], "current": [1e-12, float("nan"), 1e-13]},
    {"celsius": [25, 85, -40], "supply": [1.8, 1.8, 1.8], "current": ["1e-12", "garbled", "1e-13"]},
    {"celsius": [25, 85, -40], "current": [1e-12, 1e-11, 1e-13]},
])
def test_activation_rejects_bad_input(rows):
    with pytest.raises(FitError):
        fit_activation(rows)


# ---- channel ---------------------------------------------------------

def test_channel_terms_recovered():
    truth = {"i0": 3e-13, "n": 1.4, "gamma": 0.28, "eta": 0.06}
    rows = {"vgs": [], "vds": [], "vsb": [], "current": []}
    for vgs in (-0.2, -0.1, 0.0):
        for vsb in (0.0, 0.3, 0.6):
            for vds in (0.2, 0.8, 1.5):
                rows["vgs"].append(vgs)
                rows["vds"].append(vds)
                rows["vsb"].append(vsb)
                rows["current"].append(float(channel_current(truth, vgs, vds, vsb, 1.8, 25)))
    fitted = fit_channel(rows, 1.8, 25)
    for name, value in truth.items():
        assert fitted[name] == pytest.approx(value, rel=0.01)


def test_channel_rejects_too_few_points():
    rows = {"vgs": [0, 0], "vds": [1, 1.8], "vsb": [0, 0], "current": [1e-13, 2e-13]}
    with pytest.raises(FitError):
        fit_channel(rows, 1.8, 25)


# ---- drain-body ------------------------------------------------------

def test_drain_body_terms_recovered():
    truth = {"j0": 3e-15, "g0": 7e-12, "b": 20.0}
    reverse = np.linspace(0.15, 1.8, 12)
    rows = {"reverse": list(reverse), "current": list(drain_body_current(truth, reverse, 1.8, 25))}
    fitted = fit_drain_body(rows, 1.8, 25)
    assert fitted["j0"] == pytest.approx(3e-15, rel=0.03)
    assert fitted["g0"] == pytest.approx(7e-12, rel=0.03)
    assert fitted["b"] == pytest.approx(20.0, rel=0.03)


def test_drain_body_rejects_falling_bias():
    rows = {"reverse": [1.8, 1.2, 0.6, 0.3], "current": [1e-12, 1e-13, 1e-14, 1e-14]}
    with pytest.raises(FitError):
        fit_drain_body(rows, 1.8, 25)


# ---- balance ---------------------------------------------------------

def terms_at(footer_scale=1.0):
    channel = {"n": 1.4, "gamma": 0.28, "eta": 0.06}
    return {"footer":       dict(channel, i0=1e-13 * footer_scale),
            "pull_down":    dict(channel, i0=1e-14),
            "access":       dict(channel, i0=1e-14),
            "pull_up":      dict(channel, i0=1e-17),
            "n_drain_body": {"j0": 3e-15, "g0": 0.0, "b": 0.0},
            "p_drain_body": {"j0": 3e-15, "g0": 7e-12, "b": 20.0}}


def test_balance_holds_at_settled_vgnd():
    terms = terms_at()
    vgnd = leakage.settled_vgnd(terms, 1.8, 25)
    assert 0 < vgnd < 1.8
    inflow = leakage.into_vgnd(terms, vgnd, 1.8, 25)
    assert leakage.out_of_vgnd(terms, vgnd, 1.8, 25) == pytest.approx(inflow, rel=1e-6)


def test_weaker_footer_lifts_vgnd_and_cuts_leakage():
    strong, weak = terms_at(1.0), terms_at(0.1)
    assert leakage.settled_vgnd(weak, 1.8, 25) > leakage.settled_vgnd(strong, 1.8, 25)
    assert (leakage.slice_leakage(weak, 1.8, 25, 0.0)["slice"]
            < leakage.slice_leakage(strong, 1.8, 25, 0.0)["slice"])


def test_slice_adds_periphery():
    terms = terms_at()
    bare = leakage.slice_leakage(terms, 1.8, 25, 0.0)["slice"]
    assert leakage.slice_leakage(terms, 1.8, 25, 5e-13)["slice"] == pytest.approx(bare + 5e-13)


def test_missing_term_raises():
    terms = terms_at()
    del terms["footer"]
    with pytest.raises(FitError):
        leakage.slice_leakage(terms, 1.8, 25, 0.0)


def test_negative_periphery_raises():
    with pytest.raises(FitError):
        leakage.slice_leakage(terms_at(), 1.8, 25, -1e-12)


# ---- printed figures -------------------------------------------------

def test_figures_read_by_name():
    assert figures("x = 1\nperiphery_current = 6.7e-13\n", ["periphery_current"]) == {"periphery_current": 6.7e-13}


@pytest.mark.parametrize("text", ["", "periphery_current = \n", "periphery_current = abc\n",
                                  "periphery_current = nan\n"])
def test_figures_missing_or_garbled_raise(text):
    with pytest.raises(SimulationError):
        figures(text, ["periphery_current"])
