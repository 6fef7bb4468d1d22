# ----------------------------------------------------------------------
# access.py   read access time from its block delays
# ----------------------------------------------------------------------

import numpy as np

from model.fit import FitError
from model.parameters import design

GRID_POINTS = 400


def _positive(name, value, unit):
    if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
        raise FitError(f"{name} {value} {unit} is not positive")
    return float(value)


# ----------------------------------------------------------------------
# A line discharged by its cells
# ----------------------------------------------------------------------
# The line starts at the supply and falls while the cells draw current
# from it. Its load is taken as the charge that leaves the line between
# the supply and each voltage, because the junction and gate loads on a
# bitline change by tens of percent over a few hundred millivolts.

class Discharge:
    def __init__(self, voltage, current, charge_voltage, charge, supply):
        self.supply = _positive("supply", supply, "V")
        self.voltage, self.current = self._table(voltage, current, "current", "A")
        self.charge_voltage, self.charge = self._table(charge_voltage, charge, "charge", "C", allow_zero=True)
        if self.voltage[-1] < self.supply - 1e-3 or self.charge_voltage[-1] < self.supply - 1e-3:
            raise FitError("a discharge table stops below the supply")

    @staticmethod
    def _table(voltage, value, name, unit, allow_zero=False):
        voltage = np.asarray(voltage, dtype=float)
        value = np.asarray(value, dtype=float)
        if voltage.ndim != 1 or voltage.shape != value.shape or len(voltage) < 2:
            raise FitError(f"{name} table needs two or more points with a voltage each")
        if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(value))):
            raise FitError(f"{name} table holds a value that is not finite")
        order = np.argsort(voltage)
        voltage, value = voltage[order], value[order]
        if np.any(np.diff(voltage) <= 0):
            raise FitError(f"{name} table repeats a voltage")
        if np.any(value < 0) or (not allow_zero and np.any(value <= 0)):
            raise FitError(f"{name} table holds a {unit} value that is not positive")
        return voltage, value

    def _lowest(self):
        return max(self.voltage[0], self.charge_voltage[0])

    def _check(self, swing):
        swing = _positive("swing", swing, "V")
        if self.supply - swing < self._lowest() - 1e-9:
            raise FitError(f"swing {swing:.3g} V runs past the tables, which end at {self._lowest():.3g} V")
        return swing

    def charge_to(self, level):
        """Charge that leaves the line as it falls from the supply to level."""
        return float(np.interp(self.supply, self.charge_voltage, self.charge)
                     - np.interp(level, self.charge_voltage, self.charge))

    def load(self, swing):
        """Charge per volt over a swing below the supply, F."""
        swing = self._check(swing)
        return self.charge_to(self.supply - swing) / swing

    def time(self, swing):
        """Time to fall by swing, the integral of dQ over I(V)."""
        swing = self._check(swing)
        grid = np.linspace(self.supply - swing, self.supply, GRID_POINTS)
        charge = np.interp(grid, self.charge_voltage, self.charge)
        current = np.interp(grid, self.voltage, self.current)
        return float(np.sum(np.diff(charge) * 2 / (current[1:] + current[:-1])))

    def mean_current(self, swing):
        """The constant current that would move the same charge in the same time, A."""
        return self.charge_to(self.supply - self._check(swing)) / self.time(swing)

    def follow(self, time, share, step=1e-12):
        """The line's voltage at each time while its cells draw share of their full current.

        In each step the line loses share times the current at its present
        voltage, and the charge table turns the charge lost into a voltage.
        The line stops at the tables' end."""
        time = np.asarray(time, dtype=float)
        share = np.asarray(share, dtype=float)
        if time.ndim != 1 or time.shape != share.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
            raise FitError("the current share needs rising times with a share each")
        if not np.all(np.isfinite(share)) or np.any(share < 0) or share.max() > 1.05:
            raise FitError("the current share must lie between 0 and 1")

        lowest = self._lowest()
        volts = np.concatenate(([lowest], self.charge_voltage[self.charge_voltage > lowest]))
        taken = np.array([self.charge_to(level) for level in volts])[::-1]
        volts = volts[::-1]
        grid = np.arange(time[0], time[-1] + step / 2, step)
        drawn = np.interp(grid, time, share)
        voltage = np.empty_like(grid)
        level, removed = self.supply, 0.0
        for index, fraction in enumerate(drawn):
            voltage[index] = level
            removed += fraction * float(np.interp(level, self.voltage, self.current)) * step
            level = float(np.interp(removed, taken, volts))
        return np.interp(time, grid, voltage)


# ----------------------------------------------------------------------
# Access equations
# ----------------------------------------------------------------------

def replica_delay(replica_load, swing, replica_current):
    """Replica cells' current into the replica bitline until the detector trips."""
    return (_positive("replica_load", replica_load, "F") * _positive("swing", swing, "V")
            / _positive("replica_current", replica_current, "A"))


def sae_time(clock_to_replica_wordline, replica_wordline_rise, replica, detector_delay):
    """Clock at 50% to sae at 50%."""
    return (_positive("clock_to_replica_wordline", clock_to_replica_wordline, "s") + replica_wordline_rise
            + replica + _positive("detector_delay", detector_delay, "s"))


def bitline_delay(split, bitline_load, read_current_per_um):
    """Time for the read cell to pull the split that sae waits for."""
    current = _positive("read_current", read_current_per_um, "A/um") * design("access_width")
    return _positive("split", split, "V") * _positive("bitline_load", bitline_load, "F") / current


def access_time(clock_to_wordline, wordline_rise, split, bitline_load, read_current_per_um, sense_to_dout):
    """Clock at 50% to dout at 50%, in seconds."""
    return (_positive("clock_to_wordline", clock_to_wordline, "s") + wordline_rise
            + bitline_delay(split, bitline_load, read_current_per_um)
            + _positive("sense_to_dout", sense_to_dout, "s"))


def line_crossing(time, voltage, level):
    """First time at which a falling line reaches level."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    below = np.nonzero(voltage <= level)[0]
    if len(below) == 0:
        raise FitError(f"the line never falls to {level:.3g} V")
    index = below[0]
    if index == 0:
        raise FitError(f"the line starts at or below {level:.3g} V")
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def split_at_sae(time, bitline, supply, sae):
    """Split that the read bitline has reached when sae fires."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= sae <= time[-1]:
        raise FitError(f"sae at {sae * 1e9:.3g} ns lies outside the bitline waveform")
    return _positive("split", supply - float(np.interp(sae, time, bitline)), "V")
