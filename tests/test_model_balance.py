# ----------------------------------------------------------------------
# test_model_balance.py   vgnd balance search and operating point checks
# ----------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import balance, crossing, decks         # noqa: E402
from model.fit import FitError                     # noqa: E402
from model.spice import SimulationError            # noqa: E402


def column(root, scale=1e-12, periphery=0.5e-12, collapse=None):
    """Cells push scale exp(-v/0.1) into vgnd, the footer takes scale exp((v - root)/0.1 - root/0.1)."""
    calls = []

    def evaluate(vgnd):
        calls.append(vgnd)
        inflow = scale * math.exp(-vgnd / 0.1)
        outflow = scale * math.exp((vgnd - 2 * root) / 0.1)
        values = {"vgnd_current": inflow - outflow, "slice_current": inflow + periphery,
                  "ground_current": inflow + periphery, "vgnd": vgnd}
        return values, collapse is None or vgnd < collapse

    return evaluate, calls


# ---- search ----------------------------------------------------------

@pytest.mark.parametrize("root, guess", [(0.43, 0.44), (0.09, 0.11), (0.71, 0.55), (0.03, 0.6)])
def test_balance_found_from_a_rough_guess(root, guess):
    evaluate, calls = column(root)
    best, trials = balance.settle(evaluate, 1.62, guess)
    assert best.values["slice_current"] == pytest.approx(1e-12 * math.exp(-root / 0.1) + 0.5e-12, rel=0.01)
    assert best.residual <= balance.RESIDUAL
    assert len(trials) == len(calls) <= 20


def test_a_balance_of_the_other_data_state_is_taken_in_one_trial():
    evaluate, calls = column(0.43, periphery=3e-12)
    first, _ = balance.settle(evaluate, 1.62, 0.3)
    best, trials = balance.settle(evaluate, 1.62, 0.3, balanced=first.vgnd)
    assert len(trials) == 1 and best.vgnd == first.vgnd
    assert best.values["slice_current"] == pytest.approx(1e-12 * math.exp(-4.3) + 3e-12, rel=0.01)


def test_a_balance_that_no_longer_holds_is_searched_again():
    evaluate, _ = column(0.43)
    best, trials = balance.settle(evaluate, 1.62, 0.3, balanced=0.2)
    assert len(trials) > 1 and best.residual <= balance.RESIDUAL
    assert best.values["slice_current"] == pytest.approx(1e-12 * math.exp(-4.3) + 0.5e-12, rel=0.01)


@pytest.mark.parametrize("start, balanced", [(0.3, 0.4), (0.4, None)],
                         ids=["from a balanced vgnd", "from a guess"])
def test_currents_that_break_kirchhoff_are_refused(start, balanced):
    evaluate, _ = column(0.4)

    def noisy(vgnd):
        values, holds = evaluate(vgnd)
        return dict(values, ground_current=0.6 * values["slice_current"]), holds

    with pytest.raises(FitError, match="disagree"):
        balance.settle(noisy, 1.62, start, balanced=balanced)


def test_collapsed_cells_count_as_above_the_balance():
    evaluate, _ = column(0.5, collapse=0.6)
    best, _ = balance.settle(evaluate, 1.62, 0.55)
    assert best.holds
    assert best.values["slice_current"] == pytest.approx(1e-12 * math.exp(-5) + 0.5e-12, rel=0.01)


def test_cells_that_never_hold_are_refused():
    evaluate, _ = column(0.5, collapse=-1.0)
    with pytest.raises(FitError, match="lose their data"):
        balance.settle(evaluate, 1.62, 0.5)


def test_cells_that_lose_their_data_below_the_balance_are_named():
    evaluate, _ = column(0.5, collapse=0.4)
    with pytest.raises(FitError, match="lose their data between .* below the balance"):
        balance.settle(evaluate, 1.62, 0.45)


def test_footer_that_never_balances_is_refused():
    def evaluate(vgnd):
        return {"vgnd_current": 1e-13, "slice_current": 1e-12, "ground_current": 1e-12, "vgnd": vgnd}, True

    with pytest.raises(FitError, match="footer cannot carry"):
        balance.settle(evaluate, 1.62, 0.5)


# ---- operating point log ---------------------------------------------

SLICE_DEVICES = [
    crossing.Device("m.xdut.x1.msky130_fd_pr__nfet_01v8", "n", "xdut.bl", "low", "xdut.vgnd", "vss"),
    crossing.Device("m.xdut.x2.msky130_fd_pr__nfet_01v8", "n", "xdut.vgnd", "low", "vss", "vss"),
]


def log_with(cells=1.0, latch=1.0, extra="", held=-2e-14):
    """An operating point at vgnd = 0.43 V: 1.1 pA through x1 into vgnd, 1.0 pA out by the footer x2."""
    lines = ["supply_branch = 1.3e-12", "ground_branch = 1.0e-12", "vgnd_branch = 1e-13", "vgnd = 0.43",
             f"held_branch = {held}",
             f"state_latch = {latch}", "state_dout = 1", "v(xdut.bl) = 1.8", "v(xdut.vgnd) = 0.43",
             "v(low) = 0", "v(vss) = 0"]
    lines += [f"state_cell{row} = {cells}" for row in range(decks.ROWS)]
    for item, channel in zip(SLICE_DEVICES, (1.1e-12, 1.0e-12)):
        lines += [f"{item.probe(quantity)} = {channel if quantity == 'id' else 0.0}"
                  for quantity in crossing.CHANNEL + crossing.GATE]
    return extra + "\n".join(lines) + "\n"


def state(log):
    return decks.slice_op_state(log, SLICE_DEVICES, 1.8)


def test_state_parsed_counted_and_held():
    values = state(log_with())
    assert values["slice_current"] == pytest.approx(1.1e-12)
    assert values["vgnd_current"] == pytest.approx(0.1e-12)
    assert values["ground_current"] == pytest.approx(1.1e-12)
    assert values["supply_branch"] == pytest.approx(1.3e-12)
    assert decks.holds_state(values)


@pytest.mark.parametrize("held", [-2e-13, 2e-13])
def test_a_held_pin_that_carries_current_is_refused(held):
    with pytest.raises(SimulationError, match="held pin"):
        state(log_with(held=held))


def test_flipped_cells_fail_the_state_check():
    assert not decks.holds_state(state(log_with(cells=-1.0)))
    assert not decks.holds_state(state(log_with(latch=0.0)))


def test_transient_start_is_refused():
    with pytest.raises(SimulationError, match="fell back"):
        state(log_with(extra="Note: Transient op started\n"))


def test_stepping_is_noticed():
    assert decks.stepped(log_with(extra="Note: Starting dynamic gmin stepping\n"))
    assert decks.stepped(log_with(extra="Note: Starting true gmin stepping\n"))
    assert decks.stepped(log_with(extra="Note: Starting source stepping\n"))
    assert not decks.stepped(log_with())


def test_missing_or_unreadable_state_is_refused():
    with pytest.raises(SimulationError, match="printed no"):
        state("supply_branch = 1e-12\n")
    with pytest.raises(SimulationError, match="unreadable"):
        state(log_with().replace("vgnd = 0.43", "vgnd = nan?"))
    with pytest.raises(SimulationError, match="printed no"):
        state(log_with().replace("@m.xdut.x2.msky130_fd_pr__nfet_01v8[id]", "@m.xdut.x9.msky130_fd_pr__nfet_01v8[id]"))


def test_deck_sets_low_nodes_at_the_guess(tmp_path):
    netlist = tmp_path / "column.spice"
    ports = " ".join(f"wl{row}" for row in range(16)) + " pre_n sae din write_en awake dout vdd vss"
    netlist.write_text(f".subckt bsram_column {ports}\n"
                       "X2 xcell0_qb xcell0_q vgnd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25\n.ends\n")
    deck = decks.slice_op_deck("header.spice", netlist, 1.8, 0.43)
    assert "v(xdut.xcell0_q)=0.43" in deck and "v(xdut.xcell0_qb)=1.8" in deck
    assert "v(xdut.xcell1_q)=1.8" in deck and "v(xdut.xcell1_qb)=0.43" in deck
    assert "Vgnd   xdut.vgnd 0 0.43" in deck
    assert "gmin=1e-19" in deck
    assert "@m.xdut.x2.msky130_fd_pr__nfet_01v8[ibd]" in deck and "v(xdut.xcell0_q)" in deck


def test_deck_ties_din_to_the_latched_data(tmp_path):
    netlist = tmp_path / "column.spice"
    ports = " ".join(f"wl{row}" for row in range(16)) + " pre_n sae din write_en awake dout vdd vss"
    netlist.write_text(f".subckt bsram_column {ports}\n"
                       "Xinv_p xdriver_din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35\n.ends\n")
    zero = decks.slice_op_deck("header.spice", netlist, 1.8, 0.43, data=0)
    one = decks.slice_op_deck("header.spice", netlist, 1.8, 0.43, data=1)
    assert "+     low low low low low dout vdd vss bsram_column" in zero
    assert "+     low low vdd low low dout vdd vss bsram_column" in one
    assert decks.slice_devices(netlist, 0)[0].gate == "low"
    assert decks.slice_devices(netlist, 1)[0].gate == "vdd"
    with pytest.raises(SimulationError, match="neither 0 nor 1"):
        decks.slice_devices(netlist, 2)


def test_periphery_deck_ties_din_to_the_latched_data(tmp_path):
    netlist = tmp_path / "periphery.spice"
    netlist.write_text(".subckt bsram_precharge bl blb pre_n vdd\n"
                       "Xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n"
                       ".subckt bsram_write_driver bl blb din write_en vdd vss\n"
                       "Xinv_p din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35\n.ends\n"
                       ".subckt bsram_sense_amp bl blb sae dout vdd vss\n"
                       "Xout dout sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert "Xwrite      bl blb din write_en vdd vss bsram_write_driver" in decks.periphery_deck(
        "header.spice", netlist, 1.8, data=0)
    assert "Xwrite      bl blb vdd write_en vdd vss bsram_write_driver" in decks.periphery_deck(
        "header.spice", netlist, 1.8, data=1)
    gates = {device.name: device.gate for device in decks.periphery_devices(netlist, 1)}
    assert gates["m.xwrite.xinv_p.msky130_fd_pr__pfet_01v8"] == "vdd"


# ---- periphery log ---------------------------------------------------

def test_periphery_current_is_counted_and_a_garbled_log_refused():
    sink = crossing.Device("m.xwrite.xen_bl.msky130_fd_pr__nfet_01v8", "n", "bl", "write_en", "xwrite.sink_bl", "vss")
    lines = ["held_split = 1.8", "ground_branch = 2.2e-15", "held_branch = -1e-17", "v(bl) = 1.8", "v(write_en) = 0",
             "v(xwrite.sink_bl) = 0.05", "v(vss) = 0"]
    lines += [f"{sink.probe(quantity)} = {2e-15 if quantity == 'id' else 0.0}"
              for quantity in crossing.CHANNEL + crossing.GATE]
    log = "\n".join(lines) + "\n"
    values = decks.periphery_state(log, [sink], 1.8)
    assert values["periphery_current"] == pytest.approx(2e-15)
    assert values["ground_branch"] == pytest.approx(2.2e-15)
    with pytest.raises(SimulationError, match="held_split"):
        decks.periphery_state(log.replace("held_split = 1.8\n", ""), [sink], 1.8)
    with pytest.raises(SimulationError, match="printed no"):
        decks.periphery_state(log.replace("v(bl) = 1.8\n", ""), [sink], 1.8)
    with pytest.raises(SimulationError, match="fell back"):
        decks.periphery_state("Warning: source stepping failed\nNote: Transient op started\n" + log, [sink], 1.8)


@pytest.mark.parametrize("latch, dout, held", [(1.0, 1.0, True), (-1.0, 0.0, False), (1.0, 0.2, False),
                                              (0.3, 1.0, False)])
def test_latch_state_is_judged_apart_from_the_cells(latch, dout, held):
    values = {f"state_cell{row}": (0.0 if row == 3 else 1.0) for row in range(decks.ROWS)}
    values.update(state_latch=latch, state_dout=dout)
    assert decks.holds_latch(values) is held
    assert not decks.holds_state(values)
