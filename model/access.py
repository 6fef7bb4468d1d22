# ----------------------------------------------------------------------
# access.py   read access time from its three delays
# ----------------------------------------------------------------------

from model.fit import FitError
from model.parameters import design


def bitline_delay(read_current_per_um):
    """Time for the selected cell to pull the split that sae waits for."""
    if not read_current_per_um > 0:
        raise FitError(f"read current {read_current_per_um} A/um is not a current")
    current = read_current_per_um * design("access_width")
    return design("split_at_sae") * 1e-3 * design("bitline_capacitance") * 1e-15 / current


def access_time(clock_to_wordline, read_current_per_um, sense_to_dout):
    """Clock at 50% to dout at 50%, in seconds."""
    for name, value in (("clock_to_wordline", clock_to_wordline), ("sense_to_dout", sense_to_dout)):
        if not value > 0:
            raise FitError(f"{name} {value} s is not a delay")
    return clock_to_wordline + bitline_delay(read_current_per_um) + sense_to_dout
