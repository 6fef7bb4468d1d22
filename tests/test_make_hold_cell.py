# ----------------------------------------------------------------------
# test_make_hold_cell.py   generator of the hold-margin cell variant
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import make_hold_cell  # noqa: E402

SIZES = "W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
CELL = f"""* test cell
.subckt bsram_bitcell bl blb wl vdd vgnd vss
Xpu_q  q  qb vdd vdd sky130_fd_pr__pfet_01v8 {SIZES}
Xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8 {SIZES}
Xpd_q  q  qb vgnd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd_qb qb q  vgnd vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xax_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 {SIZES}
Xax_qb blb wl qb vss sky130_fd_pr__nfet_01v8 {SIZES}
.ends bsram_bitcell
"""


def device_lines(text):
    return {line.split()[0].lower(): line.split() for line in text.splitlines()
            if line.startswith("X")}


def test_variant_gates_and_sources():
    text = make_hold_cell.make_variant(CELL)
    assert ".subckt bsram_bitcell_hold bl blb wl vdd vgnd vss vn" in text
    devices = device_lines(text)
    assert devices["xpu_q"][2] == "qb_gate" and devices["xpd_q"][2] == "qb_gate"
    assert devices["xpu_qb"][2] == "q_gate" and devices["xpd_qb"][2] == "q_gate"
    assert devices["xax_q"][1:4] == ["bl", "wl", "q"]
    # q_gate sits vn above q, qb_gate vn below qb
    assert "Enoise_q  q_gate  q  vn vss 1" in text
    assert "Enoise_qb qb_gate qb vss vn 1" in text


def test_variant_copies_sizes():
    devices = device_lines(make_hold_cell.make_variant(CELL))
    assert devices["xpd_q"][6:] == "W=0.84 L=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26".split()
    assert devices["xpu_qb"][6:] == SIZES.split()


def test_project_cell_parses():
    text = make_hold_cell.make_variant((ROOT / "cells/bsram_bitcell.sp").read_text())
    assert text.count("sky130_fd_pr__") == 6


@pytest.mark.parametrize("old, new", [
    ("Xpd_qb qb q  vgnd", "Xpd_qx qb q  vgnd"),
    ("Xpu_q  q  qb vdd", "Xpu_q  q  q vdd"),
    ("Xpu_q  q  qb vdd", "Xpu_q  qb  q vdd"),
    (".ends bsram_bitcell", ""),
    (".subckt bsram_bitcell ", ".subckt bsram_cell "),
    ("Xax_qb blb", "Rax_qb blb"),
    (" nf=1\n+ ad", " nf=1\n+ xd"),
    (f"Xax_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 {SIZES}",
     "Xax_q  bl  wl q  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.25"),
    ("Xpu_qb qb q  vdd vdd sky130_fd_pr__pfet_01v8", "Xpu_qb qb q  vdd vdd my_pfet"),
])
def test_unparsable_cell_fails(old, new):
    assert old in CELL
    with pytest.raises(make_hold_cell.CellError):
        make_hold_cell.make_variant(CELL.replace(old, new))


def test_duplicate_device_fails():
    line = next(line for line in CELL.splitlines() if line.startswith("Xpu_q "))
    with pytest.raises(make_hold_cell.CellError):
        make_hold_cell.make_variant(CELL.replace(line, line + "\n" + line))


def test_command_line_failure_leaves_no_output(tmp_path):
    source = tmp_path / "cell.sp"
    source.write_text(CELL.replace("Xpd_q ", "Xpd_z "))
    output = tmp_path / "out.sp"
    assert make_hold_cell.main([str(source), str(output)]) == 1
    assert not output.exists()
    assert make_hold_cell.main([str(tmp_path / "absent.sp"), str(output)]) == 1
