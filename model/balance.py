# ----------------------------------------------------------------------
# balance.py   vgnd at which the held slice draws no source current
# ----------------------------------------------------------------------

import math

from model.fit import FitError

WINDOW = 0.15            # V, first bracket either side of the guess
TOP_MARGIN = 0.02        # V, highest trial below the supply
RESOLUTION = 0.5e-3      # V, bracket width at which the search stops
RESIDUAL = 0.01          # vgnd source current over slice current, accepted
KIRCHHOFF = 0.05         # slice current against its ground currents
TRIALS = 40


class Trial:
    def __init__(self, vgnd, values, holds):
        self.vgnd = vgnd
        self.values = values
        self.holds = holds

    @property
    def inflow(self):
        return self.values["vgnd_current"]

    @property
    def below(self):
        """The cells still push current into vgnd, so the balance lies higher."""
        return self.holds and self.inflow > 0

    @property
    def residual(self):
        return abs(self.inflow) / abs(self.values["slice_current"])

    @property
    def level(self):
        """Signed logarithm of the vgnd source current, close to linear in vgnd."""
        return math.asinh(self.inflow / (RESIDUAL / 10 * abs(self.values["slice_current"])))


def settle(evaluate, supply, guess, balanced=None):
    """Balanced standby trial of the slice. evaluate(vgnd) returns (values, holds).

    balanced is a vgnd found balanced in a state of the slice that differs
    only off vgnd, and is accepted at once where it still balances."""
    trials = []

    def trial(vgnd):
        if len(trials) >= TRIALS:
            raise FitError(f"vgnd balance not found in {TRIALS} operating points")
        values, holds = evaluate(vgnd)
        trials.append(Trial(values.get("vgnd", vgnd), values, holds))
        return trials[-1]

    if balanced is not None:
        known = trial(balanced)
        if known.holds and known.residual <= RESIDUAL:
            return checked(known), trials

    # bracket
    top = supply - TOP_MARGIN
    low = trial(min(max(guess - WINDOW, 0.0), top))
    if not low.below:
        low = trial(0.0) if low.vgnd > 0 else low
        if not low.below:
            raise FitError("with vgnd at vss the cells push no current into vgnd or lose their data")
    high = trial(min(guess + WINDOW, top))
    if high.below:
        high = trial(top) if high.vgnd < top else high
        if high.below:
            raise FitError("the footer cannot carry the cells' leakage below the supply")

    # Illinois steps while both ends hold, halving otherwise
    # Both currents are close to exponential in vgnd, so the steps work on
    # a signed logarithm of the source current and not on the current.
    side = 0
    while high.vgnd - low.vgnd > RESOLUTION:
        if high.holds:
            weight_low, weight_high = low.level, -high.level
            if side == 1:
                weight_high /= 2
            elif side == -1:
                weight_low /= 2
            middle = low.vgnd + (high.vgnd - low.vgnd) * weight_low / (weight_low + weight_high)
            middle = min(max(middle, low.vgnd + RESOLUTION / 4), high.vgnd - RESOLUTION / 4)
        else:
            middle = 0.5 * (low.vgnd + high.vgnd)
        point = trial(middle)
        if point.holds and point.residual <= RESIDUAL / 10:
            low = high = point
            break
        if point.below:
            low, side = point, 1
        else:
            high, side = point, -1

    # result
    settled = [point for point in (low, high) if point.holds]
    if not settled:
        raise FitError(f"the cells lose their data at the vgnd balance ({low.vgnd:.4g} V)")
    best = min(settled, key=lambda point: point.residual)
    if best.residual > RESIDUAL and best is low and not high.holds:
        raise FitError(f"the cells lose their data between vgnd = {low.vgnd:.4g} V and {high.vgnd:.4g} V, "
                       f"below the balance: the vgnd source still carries {100 * best.residual:.3g}% of "
                       f"the slice current at the highest vgnd that holds")
    if best.residual > RESIDUAL:
        raise FitError(f"the vgnd source still carries {100 * best.residual:.3g}% of the slice current")
    return checked(best), trials


def checked(best):
    """The balanced trial, once its supply current agrees with its ground currents."""
    ground = best.values["ground_current"]
    if abs(ground - best.values["slice_current"]) > KIRCHHOFF * abs(best.values["slice_current"]):
        raise FitError(f"slice current {best.values['slice_current']:.4g} A and its ground currents "
                       f"{ground:.4g} A disagree")
    return best
