# ----------------------------------------------------------------------
# test_draw_column.py   netlist reading of the column layout script
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import draw_column  # noqa: E402

SIZES = "ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0"
FOOTER = f"""* test footer
.subckt bsram_footer vgnd awake vss
* sleep device
Xsleep vgnd awake vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 {SIZES}
.ends bsram_footer
"""
PAIR = f"""* test pair
.subckt pair bl blb x_t x_c tail vss
Xin_t x_t bl  tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1
+ {SIZES}
Xin_c x_c blb tail vss sky130_fd_pr__nfet_01v8 l=0.6 w=3.5 nf=1 {SIZES} $ wider
.ends pair
"""


# ---- sizes ------------------------------------------------------------

def test_footer_sizes():
    devices = draw_column.read_cell(FOOTER, "bsram_footer", ("xsleep",))
    sleep = devices["xsleep"]
    assert (sleep.w, sleep.l, sleep.nf) == (4.0, 0.15, 2)
    assert sleep.finger == 2.0
    assert sleep.nodes == ("vgnd", "awake", "vss", "vss")
    assert sleep.model == "sky130_fd_pr__nfet_01v8"


def test_continuation_case_and_comments():
    devices = draw_column.read_cell(PAIR, "pair")
    assert (devices["xin_t"].w, devices["xin_t"].l) == (3.0, 0.5)
    assert (devices["xin_c"].w, devices["xin_c"].l, devices["xin_c"].nf) == (3.5, 0.6, 1)


def test_project_cells():
    sizes = draw_column.read_sizes(ROOT / "cells")
    assert set(sizes) == set(draw_column.CELL_FILES)
    for cell, wanted in draw_column.CELL_FILES.items():
        assert set(wanted) <= set(sizes[cell])
    assert sizes["bsram_footer"]["xsleep"].finger == 2.0


# ---- faults -----------------------------------------------------------

@pytest.mark.parametrize("old, new", [
    ("W=4 L=0.15 nf=2", "L=0.15 nf=2"),
    ("W=4 L=0.15 nf=2", "W=4 nf=2"),
    ("W=4 L=0.15 nf=2", "W=4 L=0.15"),
    ("W=4", "W=four"),
    ("W=4", "W=-4"),
    ("nf=2", "nf=1.5"),
    ("W=4", "W="),
    ("vgnd awake vss vss", "vgnd awake vss"),
    ("sky130_fd_pr__nfet_01v8", "my_nfet"),
    ("Xsleep", "Msleep"),
    (".ends bsram_footer", ""),
    (".subckt bsram_footer", ".subckt bsram_sleep"),
    ("L=0.15", "L=0.15=0.2"),
    ("W=4 L=0.15 nf=2", "W=4 L=0.15 nf=2 ad"),
])
def test_garbled_footer_fails(old, new):
    assert old in FOOTER
    with pytest.raises(draw_column.NetlistError):
        draw_column.read_cell(FOOTER.replace(old, new, 1), "bsram_footer", ("xsleep",))


def test_missing_device_fails():
    with pytest.raises(draw_column.NetlistError, match="lacks xsleep"):
        draw_column.read_cell(FOOTER.replace("Xsleep", "Xawake"), "bsram_footer", ("xsleep",))


def test_duplicate_device_fails():
    line = next(line for line in FOOTER.splitlines() if line.startswith("Xsleep"))
    with pytest.raises(draw_column.NetlistError, match="twice"):
        draw_column.read_cell(FOOTER.replace(line, f"{line}\n{line}"), "bsram_footer")


def test_missing_file_fails(tmp_path):
    with pytest.raises(draw_column.NetlistError, match="bsram_bitcell.sp"):
        draw_column.read_sizes(tmp_path)


def test_command_line_reports_a_bad_netlist(tmp_path, capsys):
    for path in (ROOT / "cells").glob("bsram_*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    target = tmp_path / "bsram_sense_amp.sp"
    target.write_text(target.read_text().replace("W=3 nf=1", "W=3 nf=x", 1))
    out = tmp_path / "slice.gds"
    assert draw_column.main(["--cells", str(tmp_path), "--out", str(out)]) == 1
    assert "nf=x" in capsys.readouterr().err
    assert not out.exists()


# ---- drawing ----------------------------------------------------------

def mirrored(boxes, width):
    return {(round(width - x1, 3), y0, round(width - x0, 3), y1) for x0, y0, x1, y1 in boxes}


def test_pair_and_latch_are_mirrored():
    sizes = draw_column.read_sizes(ROOT / "cells")
    c, plan, tracks = draw_column.draw_slice(sizes)
    low, high = c.spans["matched"]
    for layer in ("ndiff", "pdiff"):
        inside = {box for box in c.boxes[layer] if low <= box[1] and box[3] <= high}
        assert inside and mirrored(inside, tracks.width) == inside


@pytest.mark.parametrize("width, length", [(4.0, 0.6), (6.0, 0.5), (4.0, 0.45)])
def test_sizes_redraw(width, length):
    sizes = draw_column.read_sizes(ROOT / "cells")
    amp = dict(sizes["bsram_sense_amp"])
    for name in ("xin_t", "xin_c"):
        amp[name] = draw_column.Device(name, amp[name].model, amp[name].nodes, width, length, 1)
    c, _, _ = draw_column.draw_slice({**sizes, "bsram_sense_amp": amp})
    low, high = c.spans["matched"]
    assert high - low > width


def test_inner_nets_are_labelled():
    sizes = draw_column.read_sizes(ROOT / "cells")
    c, _, _ = draw_column.draw_slice(sizes)
    ports = {"bl", "blb", "sae", "dout", "vdd", "vss"}
    inner = {node for device in sizes["bsram_sense_amp"].values() for node in device.nodes} - ports
    labels = {text for layer, text, *_ in c.labels if layer in ("li", "met1", "met2", "met3")}
    assert {f"xsense_{node}" for node in inner} <= labels
