# ----------------------------------------------------------------------
# fit.py   process terms from device and block runs
# ----------------------------------------------------------------------

import math

import numpy as np

from model.parameters import BOLTZMANN_EV, ZERO_CELSIUS, thermal_voltage

# Channel points are the device model's own drain current, which stays
# exact far below what a terminal could resolve, so only a current that
# is not positive is left out of a fit.
CURRENT_FLOOR = 1e-30      # A


class FitError(Exception):
    pass


def _points(columns, names, least):
    try:
        data = np.array([[float(value) for value in columns[name]] for name in names], dtype=float)
    except KeyError as missing:
        raise FitError(f"input {missing} is missing") from None
    except (TypeError, ValueError) as error:
        raise FitError(f"input is not numeric: {error}") from None
    if data.ndim != 2 or len({len(columns[name]) for name in names}) != 1:
        raise FitError("inputs differ in length")
    if not np.all(np.isfinite(data)):
        raise FitError("input holds a value that is not finite")
    if data.shape[1] < least:
        raise FitError(f"{data.shape[1]} points, at least {least} needed")
    return data


def _solve(matrix, target, least):
    if matrix.shape[0] < least:
        raise FitError(f"{matrix.shape[0]} points above the current floor, at least {least} needed")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise FitError("points do not separate the terms")
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


# ---- subthreshold channel --------------------------------------------

def fit_channel(points, supply, celsius):
    """i0, n, gamma and eta of i = i0 exp((vgs - gamma vsb + eta (vds - supply)) / (n vt))
    (1 - exp(-vds/vt)) / (1 - exp(-supply/vt)), per um, from columns vgs, vds, vsb, current."""
    vgs, vds, vsb, current = _points(points, ("vgs", "vds", "vsb", "current"), 6)
    if np.any(vds <= 0):
        raise FitError("channel points need a positive drain-source voltage")
    vt = thermal_voltage(celsius)
    keep = current > CURRENT_FLOOR
    saturation = (1 - np.exp(-vds / vt)) / (1 - math.exp(-supply / vt))
    matrix = np.column_stack([np.ones(keep.sum()), vgs[keep] / vt, vsb[keep] / vt, (vds[keep] - supply) / vt])
    target = np.log(current[keep] / saturation[keep])
    (log_i0, inverse_n, body, dibl), spread = _solve(matrix, target, 6)
    if inverse_n <= 0:
        raise FitError("channel current does not rise with gate voltage")
    n = 1 / inverse_n
    return {"i0": math.exp(log_i0), "n": n, "gamma": -body * n, "eta": dibl * n, "spread": spread}


def channel_current(terms, vgs, vds, vsb, supply, celsius):
    vt = thermal_voltage(celsius)
    saturation = (1 - np.exp(-np.asarray(vds) / vt)) / (1 - math.exp(-supply / vt))
    exponent = (vgs - terms["gamma"] * vsb + terms["eta"] * (vds - supply)) / (terms["n"] * vt)
    return terms["i0"] * np.exp(exponent) * saturation


# ---- drain-body leakage ----------------------------------------------
# A reverse-biased drain leaks by its junction, flat in bias, and by GIDL,
# which rises as exp(-b/v) once the gate-drain voltage is large.

# GIDL is fitted only where it stands ten times above the junction term.
# At -40 C the junction current grows almost linearly with bias over the
# first volt, and points just above it bent the single exponential until
# the fit passed 30 times over the points at the cells' reverse bias of
# about 0.9 V (ss_cold: model vgnd 1009 mV against the slice's 729 mV).
GIDL_FLOOR = 10.0


def fit_drain_body(points, supply, celsius):
    """j0, g0 and b of j = j0 (1 - exp(-v/vt)) + g0 exp(-b (1/v - 1/supply)), per um2,
    from columns reverse (bias, V) and current (per um2), in rising bias."""
    reverse, current = _points(points, ("reverse", "current"), 4)
    if np.any(reverse <= 0) or np.any(np.diff(reverse) <= 0):
        raise FitError("drain-body points need positive reverse biases in rising order")
    vt = thermal_voltage(celsius)
    floor = current[:2] / (1 - np.exp(-reverse[:2] / vt))
    if np.any(floor <= CURRENT_FLOOR):
        raise FitError("drain-body current at low bias is not a leakage")
    j0 = float(np.min(floor))
    excess = current - j0 * (1 - np.exp(-reverse / vt))
    keep = excess > GIDL_FLOOR * j0
    if keep.sum() < 2:
        return {"j0": j0, "g0": 0.0, "b": 0.0, "spread": 0.0}
    matrix = np.column_stack([np.ones(keep.sum()), -(1 / reverse[keep] - 1 / supply)])
    (log_g0, field), spread = _solve(matrix, np.log(excess[keep]), 2)
    if field <= 0:
        raise FitError("GIDL does not rise with reverse bias")
    return {"j0": j0, "g0": math.exp(log_g0), "b": field, "spread": spread}


def drain_body_current(terms, reverse, supply, celsius):
    vt = thermal_voltage(celsius)
    reverse = np.maximum(np.asarray(reverse, dtype=float), 1e-6)
    junction = terms["j0"] * (1 - np.exp(-reverse / vt))
    gidl = terms["g0"] * np.exp(-terms["b"] * (1 / reverse - 1 / supply))
    return junction + gidl


# ---- temperature and supply ------------------------------------------

def fit_activation(points, reference_celsius=25.0, reference_supply=1.8):
    """Reference current, activation energy (eV) and supply slope (1/V) of
    i = i_ref exp(-(ea/k) (1/T - 1/T_ref) + slope (v - v_ref)),
    from columns celsius, supply and current."""
    celsius, supply, current = _points(points, ("celsius", "supply", "current"), 2)
    if np.any(current <= 0):
        raise FitError("activation fit needs positive currents")
    inverse_kelvin = 1 / (celsius + ZERO_CELSIUS) - 1 / (reference_celsius + ZERO_CELSIUS)
    columns = [np.ones(len(current)), -inverse_kelvin / BOLTZMANN_EV]
    names = ["log_reference", "activation_ev"]
    if np.ptp(supply) > 0:
        columns.append(supply - reference_supply)
        names.append("supply_slope")
    coefficients, spread = _solve(np.column_stack(columns), np.log(current), len(columns))
    result = dict(zip(names, coefficients))
    return {"reference": math.exp(result["log_reference"]), "activation_ev": result["activation_ev"],
            "supply_slope": result.get("supply_slope", 0.0), "spread": spread,
            "reference_celsius": reference_celsius, "reference_supply": reference_supply}


def activation_current(terms, celsius, supply):
    inverse_kelvin = 1 / (np.asarray(celsius) + ZERO_CELSIUS) - 1 / (terms["reference_celsius"] + ZERO_CELSIUS)
    return terms["reference"] * np.exp(-terms["activation_ev"] / BOLTZMANN_EV * inverse_kelvin
                                       + terms["supply_slope"] * (np.asarray(supply) - terms["reference_supply"]))
