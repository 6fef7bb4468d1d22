# ----------------------------------------------------------------------
# test_butterfly.py   largest-square SNM of a butterfly
# ----------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import butterfly  # noqa: E402

VDD = 1.8


def inverter(vin, threshold, gain=2000.0):
    return VDD / 2 * (1 - np.tanh(gain * (vin - threshold)))


def curves(first_threshold, second_threshold):
    sweep = np.linspace(0, VDD, 3601)
    return sweep, inverter(sweep, first_threshold), sweep, inverter(sweep, second_threshold)


def test_symmetric_cell_is_half_supply():
    low, high = butterfly.largest_squares(*curves(0.9, 0.9))
    assert low == pytest.approx(0.9, abs=0.01)
    assert high == pytest.approx(0.9, abs=0.01)


def test_unequal_lobes():
    # steep inverters switching at 0.7 V (driving qb) and 1.0 V (driving q)
    low, high = butterfly.largest_squares(*curves(0.7, 1.0))
    assert low == pytest.approx(0.7, abs=0.01)
    assert high == pytest.approx(1.0, abs=0.01)


def test_unequal_lobes_other_way():
    low, high = butterfly.largest_squares(*curves(1.0, 0.7))
    assert low == pytest.approx(1.0, abs=0.01)
    assert high == pytest.approx(0.7, abs=0.01)


def test_soft_inverters_have_smaller_squares():
    sweep = np.linspace(0, VDD, 3601)
    soft = inverter(sweep, 0.9, gain=4.0)
    low, high = butterfly.largest_squares(sweep, soft, sweep, soft)
    assert 0.2 < low < 0.7 and low == pytest.approx(high, abs=1e-3)


def test_monostable_cell_has_no_lobe():
    sweep = np.linspace(0, VDD, 3601)
    # the second inverter holds q at 1.5 V whatever qb is
    low, high = butterfly.largest_squares(sweep, inverter(sweep, 0.9), sweep, np.full_like(sweep, 1.5))
    assert low <= 0.0 < high


@pytest.mark.parametrize("mangle", [
    lambda q, qb, qb2, q2: (q[:2], qb[:2], qb2, q2),
    lambda q, qb, qb2, q2: (q, qb[::-1] * 0 + 0.9 + 0.1 * np.sin(40 * q), qb2, q2),
    lambda q, qb, qb2, q2: (q, np.where(q > 1.0, np.nan, qb), qb2, q2),
    lambda q, qb, qb2, q2: (q, qb[:-1], qb2, q2),
])
def test_garbled_curves_fail(mangle):
    with pytest.raises(butterfly.ButterflyError):
        butterfly.largest_squares(*mangle(*curves(0.9, 0.9)))


def test_small_wobble_is_accepted():
    q, qb, qb2, q2 = curves(0.9, 0.9)
    wobbly = qb + 0.002 * np.sin(2000 * q)
    low, high = butterfly.largest_squares(q, wobbly, qb2, q2)
    assert low == pytest.approx(0.9, abs=0.012) and high == pytest.approx(0.9, abs=0.012)


def test_large_step_back_fails():
    q, qb, qb2, q2 = curves(0.9, 0.9)
    # qb climbs 50 mV above where it started the step, as a hysteresis jump would
    qb = qb + np.where((q > 0.5) & (q < 0.52), 0.05 + q - 0.5, 0.0)
    with pytest.raises(butterfly.ButterflyError):
        butterfly.largest_squares(q, qb, qb2, q2)
