# ----------------------------------------------------------------------
# test_crossing.py   standby currents counted through the devices
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import crossing                         # noqa: E402
from model.crossing import Device                  # noqa: E402
from model.spice import SimulationError            # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(tag, polarity, drain, gate, source, body):
    model = NFET if polarity == "n" else PFET
    return Device(f"m.{tag}.m{model}", polarity, drain, gate, source, body)


def printout(entries, volts):
    """Printed values of an operating point: entries maps a device to its nonzero terms."""
    values = {f"v({node})": level for node, level in volts.items()}
    for item, terms in entries:
        for quantity in crossing.CHANNEL + crossing.GATE:
            values[item.probe(quantity).lower()] = terms.get(quantity, 0.0)
    return values


def terminal_currents(item, values):
    """Current into each terminal from outside, from the device's branches."""
    into = {}
    for start, end, amperes in crossing.branches(item, values):
        into[start] = into.get(start, 0.0) + amperes
        into[end] = into.get(end, 0.0) - amperes
    return into


# ---- branches against ngspice ----------------------------------------
# Terms and source currents printed by ngspice 45 for single devices of
# the kit at 85 C, each terminal held by its own source.

def test_n_device_terminals_match_its_sources():
    item = device("x1", "n", "d", "g", "s", "b")
    values = printout([(item, {"id": 7.250195e-13, "ibd": -5.03173e-13, "ibs": -3.64472e-13})],
                      {"d": 1.5, "g": 0.5, "s": 0.3, "b": 0.0})
    into = terminal_currents(item, values)
    assert into["d"] == pytest.approx(1.22819e-12, rel=1e-4)
    assert into["s"] == pytest.approx(-3.605469e-13, rel=1e-4)
    assert into["b"] == pytest.approx(-8.676452e-13, rel=1e-4)


def test_p_device_terminals_match_its_sources_in_both_modes():
    forward = device("x2", "p", "d", "g", "s", "b")
    values = printout([(forward, {"id": 6.643553e-08, "isub": 9.342742e-14, "ibd": -3.73949e-13,
                                  "ibs": -2.65292e-13, "igidl": 1.125697e-15})],
                      {"d": 0.2, "g": 1.2, "s": 1.7, "b": 1.8})
    into = terminal_currents(forward, values)
    assert into["d"] == pytest.approx(-6.643599e-08, abs=6e-14)
    assert into["s"] == pytest.approx(6.64353e-08, abs=6e-14)
    assert into["b"] == pytest.approx(7.33788e-13, rel=0.01)

    # drain and source swapped: isub now leaves by the physical source
    reverse = device("x3", "p", "d", "g", "s", "b")
    values = printout([(reverse, {"id": 6.643553e-08, "isub": 9.342742e-14, "ibd": -3.39275e-13,
                                  "ibs": -2.92406e-13, "igisl": 1.125697e-15})],
                      {"d": 1.7, "g": 1.2, "s": 0.2, "b": 1.8})
    into = terminal_currents(reverse, values)
    assert into["d"] == pytest.approx(6.64352e-08, abs=6e-14)
    assert into["s"] == pytest.approx(-6.643591e-08, abs=6e-14)
    assert into["b"] == pytest.approx(7.26232e-13, rel=0.01)


def test_gate_current_is_refused():
    item = device("x1", "n", "d", "g", "s", "b")
    values = printout([(item, {"id": 1e-15, "igd": 1e-18})], {"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})
    with pytest.raises(SimulationError, match="gate current"):
        crossing.branches(item, values)


# ---- groups ----------------------------------------------------------

def slice_like(junk=123.0):
    """Off device from a high node into vgnd, footer from vgnd to vss, on device inside the supply group."""
    off = device("xdut.x1", "n", "xdut.high", "low", "xdut.vgnd", "vss")
    footer = device("xdut.x2", "n", "xdut.vgnd", "low", "vss", "vss")
    on = device("xdut.x3", "p", "xdut.high", "low", "vdd", "vdd")
    values = printout([(off, {"id": 3e-15, "ibd": -1e-16, "ibs": -2e-17}),
                       (footer, {"id": 2.5e-15}),
                       (on, {"id": junk})],
                      {"xdut.high": 1.62 - 1e-13, "low": 0.0, "xdut.vgnd": 0.6, "vss": 0.0, "vdd": 1.62})
    sources = {"vdd": ("supply", 1.62), "xdut.vgnd": ("vgnd", 0.6), "vss": ("ground", 0.0),
               "low": ("ground", 0.0)}
    return [off, footer, on], values, sources


def test_counts_between_groups():
    devices, values, sources = slice_like()
    inflow = crossing.inflows(devices, values, sources)
    assert -inflow["supply"] == pytest.approx(3.1e-15, rel=1e-9)
    assert inflow["vgnd"] == pytest.approx(3e-15 - 2e-17 - 2.5e-15, rel=1e-9)
    assert inflow["ground"] == pytest.approx(1e-16 + 2e-17 + 2.5e-15, rel=1e-9)
    assert inflow[None] == 0.0


def test_current_inside_a_group_is_left_out():
    devices, values, sources = slice_like(junk=4.0)
    first = crossing.inflows(devices, values, sources)
    devices, values, sources = slice_like(junk=-7.0)
    assert crossing.inflows(devices, values, sources) == first


@pytest.mark.parametrize("level, group", [(1.619, "supply"), (1.616, "vgnd"), (1.612, "vgnd"), (1.55, None)])
def test_node_joins_the_nearest_source(level, group):
    item = device("x1", "n", "node", "low", "low", "low")
    values = printout([(item, {})], {"node": level, "low": 0.0})
    for sources in ({"vdd": ("supply", 1.62), "vg": ("vgnd", 1.614), "low": ("ground", 0.0)},
                    {"vg": ("vgnd", 1.614), "vdd": ("supply", 1.62), "low": ("ground", 0.0)}):
        assert crossing.groups(values, [item], sources)["node"] == group


def test_missing_or_garbled_print_is_refused():
    devices, values, sources = slice_like()
    del values["v(xdut.high)"]
    with pytest.raises(SimulationError, match="printed no"):
        crossing.inflows(devices, values, sources)
    devices, values, sources = slice_like()
    del values[devices[0].probe("ibd").lower()]
    with pytest.raises(SimulationError, match="printed no"):
        crossing.inflows(devices, values, sources)
    with pytest.raises(SimulationError, match="unreadable"):
        crossing.printed("@m.xdut.x1.msky130_fd_pr__nfet_01v8[id] = 1.2e-1x\n")


def test_printed_values_are_read():
    log = "v(xdut.vgnd) = 6.000000e-01\n@m.xdut.x1.msky130_fd_pr__nfet_01v8[id] = 3.000000e-15\nnoise = 1\n"
    assert crossing.printed(log) == {"v(xdut.vgnd)": 0.6, "@m.xdut.x1.msky130_fd_pr__nfet_01v8[id]": 3e-15}


# ---- netlist ---------------------------------------------------------

NETLIST = """* test
.subckt inner a b vss
X1 a b n1 vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
X2 n1 b 0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C1 a 0 1f
.ends
.subckt top p q vdd vss
Xa p q vss inner
X3 p q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
"""


def test_hierarchy_is_flattened_with_ngspice_names():
    devices = crossing.flatten(NETLIST, "top", ["low", "dout", "vdd", "vss"])
    named = {item.name: item for item in devices}
    assert set(named) == {"m.xdut.xa.x1.msky130_fd_pr__nfet_01v8", "m.xdut.xa.x2.msky130_fd_pr__nfet_01v8",
                          "m.xdut.x3.msky130_fd_pr__pfet_01v8"}
    first = named["m.xdut.xa.x1.msky130_fd_pr__nfet_01v8"]
    assert (first.drain, first.gate, first.source, first.body) == ("low", "dout", "xdut.xa.n1", "vss")
    assert named["m.xdut.xa.x2.msky130_fd_pr__nfet_01v8"].source == "0"
    assert named["m.xdut.x3.msky130_fd_pr__pfet_01v8"].polarity == "p"
    assert "v(xdut.xa.n1)" in crossing.probes(devices)


@pytest.mark.parametrize("text, cell, nets, message", [
    (NETLIST, "missing", ["a"], "not defined"),
    (NETLIST, "top", ["a", "b"], "ports"),
    (NETLIST.replace("C1 a 0 1f", "R1 a 0 1k"), "top", ["a", "b", "c", "d"], "neither"),
    (NETLIST.replace("vss inner", "vss other"), "top", ["a", "b", "c", "d"], "can't take"),
])
def test_netlist_the_count_cannot_take_is_refused(text, cell, nets, message):
    with pytest.raises(SimulationError, match=message):
        crossing.flatten(text, cell, nets)
