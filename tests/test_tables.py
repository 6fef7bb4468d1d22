# ----------------------------------------------------------------------
# test_tables.py   measurement code of the device tables
# ----------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import tables  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


# ---- wrdata files ----------------------------------------------------

def test_wrdata_columns_by_name(tmp_path):
    path = write(tmp_path / "a.txt", " v-sweep  i(Va)  i(Vb)\n 0 1e-12 -2e-12\n 0.5 3e-12 -4e-12\n")
    data = tables.read_wrdata(path)
    assert list(data) == ["v-sweep", "i(va)", "i(vb)"]
    assert data["i(vb)"][1] == pytest.approx(-4e-12)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12\n",
    " time v(a)\n 0 1\n 1e-12 x\n",
    " time v(a)\n 0 nan\n",
])
def test_wrdata_garbled_fails(tmp_path, text):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(write(tmp_path / "bad.txt", text))


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.read_wrdata(tmp_path / "absent.txt")


# ---- gm/ID -----------------------------------------------------------

def test_gm_id_subthreshold():
    slope = 1.3 * 0.02585
    vgs = np.linspace(0.0, 0.3, 301)
    gm, ratio = tables.gm_over_id(vgs, 1e-12 * np.exp(vgs / slope))
    assert ratio[150] == pytest.approx(1 / slope, rel=1e-3)
    assert gm[150] == pytest.approx(1e-12 * np.exp(0.15 / slope) / slope, rel=1e-3)


def test_gm_id_square_law():
    vgs = np.linspace(0.6, 1.8, 241)
    _, ratio = tables.gm_over_id(vgs, 1e-4 * (vgs - 0.5) ** 2)
    index = np.argmin(abs(vgs - 1.0))
    assert ratio[index] == pytest.approx(2 / 0.5, rel=1e-3)


@pytest.mark.parametrize("vgs, current", [
    ([0.0, 0.1, 0.2], [1e-9, -1e-9, 1e-9]),
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),
    ([0.0, 0.1], [1e-9, 2e-9]),
])
def test_gm_id_bad_sweep_fails(vgs, current):
    with pytest.raises(tables.TableError):
        tables.gm_over_id(vgs, current)


# ---- crossings and delays --------------------------------------------

def test_crossings_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 2e-9)
    rising = tables.crossings(time, wave, 0.9, 1)
    falling = tables.crossings(time, wave, 0.9, -1)
    assert rising == pytest.approx([2e-9], abs=2e-12)
    assert falling == pytest.approx([1e-9, 3e-9], abs=2e-12)


def trapezoid(time, edges, high, rise=20e-12):
    """Level that starts low and toggles at each edge time with a linear ramp."""
    wave = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = high - level
        ramp = np.clip((time - edge) / rise, 0, 1)
        wave = wave + (target - level) * ramp
        level = target
    return wave


def test_inverter_delays_unequal_edges():
    time = np.arange(0, 8e-9, 1e-12)
    vin = trapezoid(time, [1e-9, 3e-9, 5e-9, 7e-9], 1.8)
    # output falls 30 ps after a rising input and rises 50 ps after a falling one
    vout = 1.8 - trapezoid(time, [1.03e-9, 3.05e-9, 5.03e-9, 7.05e-9], 1.8)
    tphl, tplh = tables.inverter_delays(time, vin, vout, 0.9)
    assert tphl == pytest.approx(30e-12, abs=1e-13)
    assert tplh == pytest.approx(50e-12, abs=1e-13)


def test_inverter_delays_settle_skips_first_cycle():
    time = np.arange(0, 8e-9, 1e-12)
    vin = trapezoid(time, [1e-9, 3e-9, 5e-9, 7e-9], 1.8)
    vout = 1.8 - trapezoid(time, [1.2e-9, 3.2e-9, 5.03e-9, 7.05e-9], 1.8)
    tphl, tplh = tables.inverter_delays(time, vin, vout, 0.9, settle=4e-9)
    assert tphl == pytest.approx(30e-12, abs=1e-13)
    assert tplh == pytest.approx(50e-12, abs=1e-13)


def test_inverter_delays_without_output_fails():
    time = np.arange(0, 4e-9, 1e-12)
    vin = trapezoid(time, [1e-9, 3e-9], 1.8)
    with pytest.raises(tables.TableError):
        tables.inverter_delays(time, vin, np.full_like(time, 1.8), 0.9)


# ---- worst of a set --------------------------------------------------

@pytest.mark.parametrize("values", [[1e-12, 5e-9], [5e-9, 1e-12]])
def test_largest_either_order(values):
    rows = [{"corner": f"c{index}", "ioff": value} for index, value in enumerate(values)]
    assert tables.largest(rows, "ioff")["ioff"] == 5e-9


def test_largest_empty_fails():
    with pytest.raises(tables.TableError):
        tables.largest([], "ioff")


# ---- off-current signs -----------------------------------------------

def test_off_rows_sign_and_order(tmp_path):
    vdd = tables.CORNERS["tt"][1]
    points = tables.off_points(vdd)
    values = []
    for index, (model, _, _) in enumerate(points):
        magnitude = (index + 1) * 1e-15
        # ngspice reports current into the positive node of each drain source
        values.append(-magnitude if model.startswith("n") else magnitude)
    names = " ".join(f"i(Voff{index})" for index in range(len(points)))
    write(tmp_path / "off.txt", f" sup {names}\n {vdd} " + " ".join(f"{value:e}" for value in values) + "\n")
    rows = tables.off_rows("tt", tmp_path)
    assert [row["ioff_a_per_um"] for row in rows] == pytest.approx(
        [(index + 1) * 1e-15 for index in range(len(points))])
    assert rows[1]["device"] == "nfet_01v8" and rows[1]["vds_v"] == vdd


def test_off_rows_missing_column_fails(tmp_path):
    write(tmp_path / "off.txt", " sup i(Voff0)\n 1.8 -1e-15\n")
    with pytest.raises(tables.TableError):
        tables.off_rows("tt", tmp_path)
