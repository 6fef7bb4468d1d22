# ----------------------------------------------------------------------
# test_model_sweep.py   temperature carrying of the datasheet curves
# ----------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model.fit import FitError                  # noqa: E402
from model.sweep import carried                 # noqa: E402

KELVIN = 273.15


def arrhenius(celsius, activation_ev=0.6):
    return 1e-15 * math.exp(-activation_ev / 8.617333e-5 * (1 / (celsius + KELVIN) - 1 / (25 + KELVIN)))


def test_scale_term_passes_through_its_points_in_any_order():
    temperatures = [85, -40, 25]
    values = [arrhenius(t) for t in temperatures]
    for celsius in temperatures:
        assert carried(temperatures, values, celsius, True) == pytest.approx(arrhenius(celsius), rel=1e-9, abs=0)


def test_scale_term_recovers_an_activation_energy_between_points():
    temperatures = [-40, 25, 85]
    values = [arrhenius(t, 0.45) for t in temperatures]
    assert carried(temperatures, values, 55, True) == pytest.approx(arrhenius(55, 0.45), rel=1e-6, abs=0)
    assert not math.isclose(carried(temperatures, values, 55, True), arrhenius(55, 0.9), rel_tol=0.5)


def test_other_terms_are_linear_between_points():
    assert carried([-40, 25, 85], [1.2, 1.4, 1.1], 55, False) == pytest.approx(1.25)
    assert carried([85, 25, -40], [1.1, 1.4, 1.2], -7.5, False) == pytest.approx(1.3)


def test_term_found_at_one_temperature_only():
    assert carried([-40, 25, 85], [4e-18, 0.0, 0.0], 85, True) == 0.0
    assert carried([-40, 25, 85], [4e-18, 0.0, 0.0], -40, True) == pytest.approx(4e-18, abs=0)
    assert carried([-40, 25, 85], [0.0, 0.0, 0.0], 0, True) == 0.0


def test_negative_current_fails():
    with pytest.raises(FitError):
        carried([-40, 25, 85], [1e-15, -1e-16, 1e-14], 0, True)
