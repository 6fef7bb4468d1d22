# ----------------------------------------------------------------------
# leakage.py   standby core leakage from the vgnd balance
# ----------------------------------------------------------------------

from model.fit import FitError, channel_current, drain_body_current
from model.parameters import design

REQUIRED = ("footer", "pull_down", "access", "pull_up", "n_drain_body", "p_drain_body")


# ----------------------------------------------------------------------
# Column currents against vgnd
# ----------------------------------------------------------------------
# Every cell holds one low node at vgnd and one high node at the supply,
# whichever bit it stores, and both bitlines stay precharged.

def into_vgnd(terms, vgnd, supply, celsius):
    """Current that the column's cells pass into vgnd."""
    cells = design("cells_per_column")
    off_pull_down = design("pull_down_width") * channel_current(
        terms["pull_down"], 0.0, supply - vgnd, vgnd, supply, celsius)
    access = design("access_width") * channel_current(
        terms["access"], -vgnd, supply - vgnd, vgnd, supply, celsius)
    off_pull_up = design("pull_up_width") * channel_current(
        terms["pull_up"], 0.0, supply - vgnd, 0.0, supply, celsius)
    pull_up_drain = design("pull_up_area") * drain_body_current(
        terms["p_drain_body"], supply - vgnd, supply, celsius)
    return cells * (off_pull_down + access + off_pull_up + pull_up_drain)


def out_of_vgnd(terms, vgnd, supply, celsius):
    """Current that leaves vgnd through the footer and the n diffusions on it."""
    cells = design("cells_per_column")
    footer = design("footer_width") * channel_current(terms["footer"], 0.0, vgnd, 0.0, supply, celsius)
    # per cell: two pull-down sources, the on pull-down's drain and the
    # low node's access source
    area = design("footer_drain_area") + cells * (3 * design("pull_down_area") + design("access_area"))
    return footer + area * drain_body_current(terms["n_drain_body"], vgnd, supply, celsius)


def supply_to_ground(terms, supply, celsius):
    """Diffusions of the column that sit at the supply over the p-well."""
    area = design("cells_per_column") * (design("pull_down_area") + 3 * design("access_area"))
    return area * drain_body_current(terms["n_drain_body"], supply, supply, celsius)


# ----------------------------------------------------------------------
# Balance
# ----------------------------------------------------------------------

def settled_vgnd(terms, supply, celsius, steps=80):
    """vgnd at which the footer leaks what the column draws, by bisection."""
    low, high = 1e-4, supply - 1e-4
    if into_vgnd(terms, low, supply, celsius) <= out_of_vgnd(terms, low, supply, celsius):
        raise FitError("the column draws less than the footer leaks even with vgnd at vss")
    if into_vgnd(terms, high, supply, celsius) >= out_of_vgnd(terms, high, supply, celsius):
        raise FitError("the footer cannot carry the column's leakage below the supply")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if into_vgnd(terms, middle, supply, celsius) > out_of_vgnd(terms, middle, supply, celsius):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def slice_leakage(terms, supply, celsius, periphery):
    """Standby current of one slice from its own supply, with its parts."""
    missing = [name for name in REQUIRED if name not in terms]
    if missing:
        raise FitError("terms missing: " + ", ".join(missing))
    if not periphery >= 0:
        raise FitError(f"periphery current {periphery} is not a leakage")
    vgnd = settled_vgnd(terms, supply, celsius)
    column = float(into_vgnd(terms, vgnd, supply, celsius))
    direct = float(supply_to_ground(terms, supply, celsius))
    return {"vgnd": vgnd, "column": column, "direct": direct, "periphery": periphery,
            "slice": column + direct + periphery}


def core_leakage(terms, supply, celsius, periphery):
    return design("columns") * slice_leakage(terms, supply, celsius, periphery)["slice"]
