# ----------------------------------------------------------------------
# test_energy_split.py   metered netlists and the read energy split
# ----------------------------------------------------------------------

import importlib.util
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))
_spec = importlib.util.spec_from_file_location("energy_bench", ROOT / "benches" / "energy.py")
energy = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(energy)

SLICE = """* slice
.subckt bsram_column wl0 pre_n sae din dout vdd vss
X0 vdd pre_n bl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 xsense_out_t sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 vdd xsense_held xsense_held_n vdd
+ sky130_fd_pr__pfet_01v8 w=1 l=0.25
X3 blb pre_n bl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 xcell0_q wl0 bl vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
C5 bl vdd 1.4e-15
C6 vdd wl0 1.3e-16
.ends bsram_column
"""


def supply_of(text, element):
    line = next(line for line in text.splitlines() if line.split()[0] == element)
    return [token for token in line.split() if token.startswith("vdd")]


# ----------------------------------------------------------------------
# metered slice
# ----------------------------------------------------------------------

def test_slice_elements_move_to_their_groups():
    text = energy.metered_slice(SLICE)
    assert supply_of(text, "X0") == ["vdd_bitline", "vdd_bitline"]
    assert supply_of(text, "X1") == ["vdd_amplifier", "vdd_amplifier"]
    assert supply_of(text, "X2") == ["vdd_output_latch", "vdd_output_latch"]
    assert supply_of(text, "X3") == ["vdd_bitline"]
    assert supply_of(text, "X4") == []
    assert supply_of(text, "C5") == ["vdd_bitline"]
    assert supply_of(text, "C6") == ["vdd_decoder"]


def test_restore_rail_is_metered_with_the_bitlines():
    lines = ["X7 vdd write_en xwrite_write_en_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
             "X8 xwrite_restore xwrite_write_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
             "X9 xwrite_restore blb bl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
             "C10 xwrite_restore vdd 2e-16"]
    text = energy.metered_slice(SLICE.replace(".ends", "\n".join(lines) + "\n.ends"))
    assert supply_of(text, "X7") == ["vdd_write_driver", "vdd_write_driver"]
    assert supply_of(text, "X8") == ["vdd_bitline", "vdd_bitline"]
    assert supply_of(text, "X9") == ["vdd_bitline"]
    assert supply_of(text, "C10") == ["vdd_bitline"]


def test_slice_ports_carry_every_supply_in_place_of_vdd():
    header = energy.metered_slice(SLICE).splitlines()[0].split()
    assert header[1] == "bsram_column_metered"
    assert header[2:7] == ["wl0", "pre_n", "sae", "din", "dout"]
    assert header[7:-1] == energy.supplies()
    assert header[-1] == "vss"


@pytest.mark.parametrize("line", ["X9 vdd a_12_34# a_5_6# vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
                                  "X9 xsense_out_t sae bl vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
                                  "X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1",
                                  "R9 vdd bl 10"])
def test_an_element_with_no_single_group_fails(line):
    with pytest.raises(energy.SplitError):
        energy.metered_slice(SLICE.replace(".ends", line + "\n.ends"))


@pytest.mark.parametrize("text", ["", SLICE.replace("bsram_column", "other"), SLICE.replace(" vdd vss\n", " vss\n", 1),
                                  SLICE + SLICE, SLICE.replace(".ends bsram_column\n", "")])
def test_a_missing_or_garbled_slice_fails(text):
    with pytest.raises(energy.SplitError):
        energy.metered_slice(text)


# ----------------------------------------------------------------------
# metered macro
# ----------------------------------------------------------------------

def test_macro_instances_take_the_supply_of_their_block():
    text = energy.metered_macro((ROOT / "cells" / "bausteinsram.sp").read_text(),
                                (ROOT / "cells" / "bsram_replica.sp").read_text())
    lines = {line.split()[0]: line for line in text.splitlines() if line.strip()}
    assert " vdd_sequencer " in lines["Xsequencer"]
    assert " vdd_decoder " in lines["Xwordline15"] and " vdd_decoder " in lines["Xpredecode_low"]
    assert lines["Xcolumn7"].endswith(" ".join(energy.supplies()) + " vss bsram_column_metered")
    assert lines["Xreplica"].endswith("bsram_replica_metered")
    assert " vdd_sae " in lines["Xsense_delay"] and " vdd_replica " in lines["Xprecharge"]
    assert not any(token == "vdd" for line in text.splitlines() for token in line.split())


def test_a_macro_instance_with_no_rule_fails():
    macro = (ROOT / "cells" / "bausteinsram.sp").read_text().replace("\n.ends bausteinsram",
                                                                    "\nXspare a b vdd vss spare\n.ends bausteinsram")
    with pytest.raises(energy.SplitError):
        energy.metered_macro(macro, (ROOT / "cells" / "bsram_replica.sp").read_text())


def test_group_sources_copy_the_stimulus_supply():
    text = energy.group_sources("Vdd vdd 0 PWL(0 0 50.0n {vdd})\nVfixture vfix 0 PWL(0 0 50.0n {vdd})\n")
    assert text.splitlines()[0] == "Vsupply_amplifier vdd_amplifier 0 PWL(0 0 50.0n {vdd})"
    assert len(text.splitlines()) == len(energy.GROUPS)
    with pytest.raises(energy.SplitError):
        energy.group_sources("Vfixture vfix 0 PWL(0 0 50.0n {vdd})\n")


# ----------------------------------------------------------------------
# split of the read energy
# ----------------------------------------------------------------------

def split_case(currents):
    """A write, three reads and an idle cycle of 10 ns, with constant meter currents in the second read."""
    time = numpy.linspace(0, 51e-9, 5101)
    table = {"cycles": [{"kind": "write", "edge_ns": 0.0, "end_ns": 10.0},
                        {"kind": "read", "edge_ns": 10.0, "end_ns": 20.0, "word": 0, "data": 0},
                        {"kind": "read", "edge_ns": 20.0, "end_ns": 30.0, "word": 15, "data": 0xFFFF},
                        {"kind": "read", "edge_ns": 30.0, "end_ns": 40.0, "word": 0, "data": 0},
                        {"kind": "idle", "edge_ns": 40.0, "end_ns": 50.0}]}
    data = {"time": time}
    inside = (time >= 20e-9) & (time <= 30e-9)
    for group in energy.GROUPS:
        data[f"i(vsupply_{group})"] = numpy.where(inside, -currents.get(group, 0.0), 0.0)
    data["i(vdd)"] = numpy.zeros_like(time)
    for bit in range(16):
        data[f"v(dout{bit})"] = numpy.zeros_like(time)
    return data, table


def test_split_gives_each_group_its_charge():
    data, table = split_case({"amplifier": 1e-4, "bitline": 3e-4})
    figures = energy.split(data, table, 1.8)
    assert figures["read_amplifier_pj"] == pytest.approx(1.8, rel=2e-3)
    assert figures["read_bitline_pj"] == pytest.approx(5.4, rel=2e-3)
    assert figures["read_sae_pj"] == pytest.approx(0.0, abs=1e-9)
    assert figures["read_energy_pj"] == pytest.approx(7.2, rel=2e-3)
    assert figures["read_rising_energy_pj"] == pytest.approx(7.2, rel=2e-3)


def test_split_fails_when_a_block_is_left_on_the_stimulus_supply():
    data, table = split_case({"amplifier": 1e-4})
    data["i(vdd)"] = 0.01 * data["i(vsupply_amplifier)"]
    with pytest.raises(energy.SplitError):
        energy.split(data, table, 1.8)


def test_split_fails_without_a_meter_trace():
    data, table = split_case({"amplifier": 1e-4})
    del data["i(vsupply_replica)"]
    with pytest.raises(energy.measure.MeasureError):
        energy.split(data, table, 1.8)


# ----------------------------------------------------------------------
# sequencer cells
# ----------------------------------------------------------------------

def test_sequencer_of_kit_cells_is_refused(tmp_path):
    netlist = tmp_path / "bsram_sequencer.sp"
    netlist.write_text(".subckt bsram_sequencer a y vdd vss\nXg a vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends\n")
    with pytest.raises(energy.spice.SimulationError, match="instantiates kit cells"):
        energy.spice.extracted_sequencer(netlist)
    netlist.write_text(netlist.read_text().replace("sky130_fd_sc_hd__", "bsram_hd_"))
    assert energy.spice.extracted_sequencer(netlist) == netlist
    with pytest.raises(energy.spice.SimulationError, match="not found"):
        energy.spice.extracted_sequencer(tmp_path / "none.sp")
