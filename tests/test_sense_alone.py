# ----------------------------------------------------------------------
# test_sense_alone.py   netlist preparation of the amplifier-alone bench
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sense_alone  # noqa: E402

CELL = """* amplifier
.subckt bsram_sense_amp bl blb sae dout vdd vss
Xpre_t out_t sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
Xout_p dout held_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=1
Xout_n dout held_n vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=1
.ends bsram_sense_amp
"""

LIBRARY = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
"""


def devices(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("X")}


# ---- supply split ----------------------------------------------------

def test_output_group_moves_to_its_own_supply():
    split = devices(sense_alone.split_supply(CELL))
    assert split["Xout_p"] == ["dout", "held_n", "vdd_out", "vdd_out"]
    assert split["Xout_n"] == ["dout", "held_n", "vss", "vss"]
    assert split["Xpre_t"] == ["out_t", "sae", "vdd", "vdd"]


def test_split_cell_gets_the_extra_port():
    text = sense_alone.split_supply(CELL)
    assert ".subckt bsram_sense_amp_split bl blb sae dout vdd vss vdd_out" in text
    assert ".ends bsram_sense_amp_split" in text


def test_changed_ports_fail():
    with pytest.raises(sense_alone.BenchError):
        sense_alone.split_supply(CELL.replace("dout vdd vss", "dout vdd vss extra"))


def test_missing_output_group_fails():
    text = "\n".join(line for line in CELL.splitlines() if not line.startswith("Xout"))
    with pytest.raises(sense_alone.BenchError):
        sense_alone.split_supply(text)


# ---- kit cells and corners -------------------------------------------

def test_kit_cells_taken_alone():
    text = sense_alone.kit_cells(LIBRARY)
    assert "sky130_fd_sc_hd__inv_1" in text and "sky130_fd_sc_hd__buf_2" in text
    assert "inv_2" not in text


def test_missing_kit_cell_fails():
    with pytest.raises(sense_alone.BenchError):
        sense_alone.kit_cells(LIBRARY.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_8"))


def test_header_sets_corner(tmp_path):
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        path = tmp_path / "sky130A/libs.tech/combined/continuous" / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    for name in ("corners/ss.spice", "corners/ss/specialized_cells.spice",
                 "rescap/res_high__cap_high.spice", "rescap/res_high__cap_high__lin.spice"):
        path = tmp_path / "sky130A/libs.tech/combined" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    text = sense_alone.header("ss_cold", tmp_path)
    assert ".temp -40" in text and ".param vdd=1.62" in text
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    with pytest.raises(sense_alone.BenchError):
        sense_alone.header("tt", tmp_path)
