# ----------------------------------------------------------------------
# parameters.py   named model parameters with their units
# ----------------------------------------------------------------------

from dataclasses import dataclass

BOLTZMANN_EV = 8.617333e-5     # eV/K
ZERO_CELSIUS = 273.15          # K


@dataclass(frozen=True)
class Parameter:
    name: str
    value: float
    unit: str
    about: str


# ----------------------------------------------------------------------
# Design intent
# ----------------------------------------------------------------------
# These are the sizes that the schematic and the layout script are meant
# to hold. The model never reads them from a netlist, so a slip in a cell
# moves the extracted slice and leaves the prediction where it was.

DESIGN = {parameter.name: parameter for parameter in (
    Parameter("cells_per_column",       16,      "",    "bit cells on one virtual ground"),
    Parameter("columns",                16,      "",    "column slices in the core"),
    Parameter("footer_width",           4.0,     "um",  "footer width, both fingers"),
    Parameter("footer_length",          0.15,    "um",  "footer length"),
    Parameter("footer_fingers",         2,       "",    "footer fingers"),
    Parameter("footer_drain_area",      0.58,    "um2", "footer drain diffusion on vgnd"),
    Parameter("pull_down_width",        0.84,    "um",  "cell pull-down width"),
    Parameter("pull_down_length",       0.25,    "um",  "cell pull-down length"),
    Parameter("pull_down_area",         0.2436,  "um2", "cell pull-down drain or source diffusion"),
    Parameter("access_width",           0.42,    "um",  "cell access device width"),
    Parameter("access_length",          1.0,     "um",  "cell access device length"),
    Parameter("access_area",            0.1218,  "um2", "cell access device drain or source diffusion"),
    Parameter("pull_up_width",          0.42,    "um",  "cell pull-up width"),
    Parameter("pull_up_length",         1.0,     "um",  "cell pull-up length"),
    Parameter("pull_up_area",           0.1218,  "um2", "cell pull-up drain diffusion"),
    Parameter("bitline_capacitance",    15.0,    "fF",  "one bitline of 16 cells with its periphery"),
    Parameter("split_at_sae",           100.0,   "mV",  "bitline split that the sense delay waits for"),
    Parameter("wordline_capacitance",   68.0,    "fF",  "one wordline across 16 columns"),
)}


def design(name):
    return DESIGN[name].value


# ----------------------------------------------------------------------
# Fitted process terms
# ----------------------------------------------------------------------
# Each device kind has a channel term and a drain-body term, in the
# units below. The periphery and the access delays are block results.

CHANNEL_TERMS = (
    ("i0",    "A/um", "off current at Vgs = 0, Vsb = 0 and Vds = supply"),
    ("n",     "",     "subthreshold slope factor"),
    ("gamma", "",     "threshold shift per volt of source-body bias"),
    ("eta",   "",     "threshold shift per volt of drain-source voltage (DIBL)"),
)

DRAIN_BODY_TERMS = (
    ("j0",    "A/um2", "junction leakage per um2 of diffusion"),
    ("g0",    "A/um2", "GIDL at full reverse bias, per um2 of drain diffusion"),
    ("b",     "V",     "GIDL field term, in exp(-b/v)"),
)

BLOCK_TERMS = (
    ("periphery_current",         "A",    "precharge, write driver and sense amplifier in standby, one slice"),
    ("read_current",              "A/um", "cell read current per um of access width, mean over the split"),
    ("clock_to_wordline",         "s",    "clock at 50% to wordline at 50%"),
    ("sense_to_dout",             "s",    "sae at 50% to dout at 50%, slower of the two dout edges"),
    ("clock_to_replica_wordline", "s",    "clock at 50% to replica wordline at 50%"),
    ("clock_to_trip",             "s",    "clock at 50% to rbl at the detector's trip"),
    ("replica_load",              "F",    "replica bitline charge per volt down to the trip"),
    ("replica_current",           "A",    "both replica cells' current, mean down to the trip"),
    ("detector_trip",             "V",    "rbl at which the replica detector's output is at 50%"),
    ("detector_delay",            "s",    "rbl at the trip to sae at 50%"),
    ("bitline_load",              "F",    "read bitline charge per volt over the split"),
    ("wordline_load",             "F",    "wordline charge per volt, one slice"),
    ("sae_load",                  "F",    "sae charge per volt, one slice"),
    ("wordline_rise",             "s",    "time lost while the wordline climbs, read bitline"),
    ("replica_wordline_rise",     "s",    "time lost while the wordline climbs, replica bitline"),
    ("split",                     "V",    "bitline split at sae"),
)

DEVICE_KINDS = ("footer", "pull_down", "access", "pull_up")


def thermal_voltage(celsius):
    return BOLTZMANN_EV * (celsius + ZERO_CELSIUS)


def table(fitted=None):
    """Rows of (name, value, unit, about) for the design intent and the fitted terms."""
    rows = [(p.name, p.value, p.unit, p.about) for p in DESIGN.values()]
    if fitted:
        units = {name: (unit, about) for name, unit, about in CHANNEL_TERMS + DRAIN_BODY_TERMS + BLOCK_TERMS}
        for name, value in fitted.items():
            base = name.split(".")[-1]
            unit, about = units.get(base, ("", ""))
            rows.append((name, value, unit, about))
    return rows
