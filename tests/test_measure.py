# ----------------------------------------------------------------------
# test_measure.py   known answers for the macro measurements
# ----------------------------------------------------------------------

import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8
TIME = numpy.linspace(0, 20e-9, 20001)


def step(at, rising=True, edge=0.1e-9):
    """A ramp of one edge time centred on at."""
    ramp = numpy.clip((TIME - at) / edge + 0.5, 0, 1) * VDD
    return ramp if rising else VDD - ramp


def macro_data(word_before, word_after, bit_times):
    data = {"time": TIME, "v(clk)": step(10e-9)}
    for bit in range(16):
        before, after = (word_before >> bit) & 1, (word_after >> bit) & 1
        if before == after:
            data[f"v(dout{bit})"] = numpy.full_like(TIME, VDD * before)
        else:
            data[f"v(dout{bit})"] = step(bit_times[bit], rising=bool(after))
    return data


# ----------------------------------------------------------------------
# primitives
# ----------------------------------------------------------------------

def test_crossing_of_a_ramp():
    found = measure.crossings(TIME, step(5e-9), VDD / 2)
    assert found == pytest.approx([5e-9], abs=1e-12)
    assert measure.crossings(TIME, step(5e-9), VDD / 2, rising=False) == []


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample(TIME, step(5e-9), 30e-9)


# ----------------------------------------------------------------------
# access time
# ----------------------------------------------------------------------

def test_access_time_takes_the_slowest_bit_either_way():
    cycle = {"edge_ns": 10.0, "end_ns": 20.0, "data": 0xFFFF}
    early_last = {bit: 12e-9 + bit * 0.1e-9 for bit in range(16)}
    late_first = {bit: 13.5e-9 - bit * 0.1e-9 for bit in range(16)}
    assert measure.access_time(macro_data(0, 0xFFFF, early_last), cycle, VDD) == pytest.approx(3.5e-9, abs=2e-12)
    assert measure.access_time(macro_data(0, 0xFFFF, late_first), cycle, VDD) == pytest.approx(3.5e-9, abs=2e-12)


def test_access_time_of_falling_bits():
    cycle = {"edge_ns": 10.0, "end_ns": 20.0, "data": 0x0000}
    times = {bit: 14e-9 for bit in range(16)}
    assert measure.access_time(macro_data(0xFFFF, 0, times), cycle, VDD) == pytest.approx(4e-9, abs=2e-12)


def test_access_time_fails_when_dout_already_holds_the_word():
    cycle = {"edge_ns": 10.0, "end_ns": 20.0, "data": 0xFFFF}
    with pytest.raises(measure.MeasureError):
        measure.access_time(macro_data(0xFFFF, 0xFFFF, {}), cycle, VDD)


def test_access_time_fails_when_a_bit_never_arrives():
    cycle = {"edge_ns": 10.0, "end_ns": 20.0, "data": 0xFFFF}
    times = {bit: 12e-9 for bit in range(16)}
    times[7] = 25e-9
    with pytest.raises(measure.MeasureError):
        measure.access_time(macro_data(0, 0xFFFF, times), cycle, VDD)


# ----------------------------------------------------------------------
# bit errors
# ----------------------------------------------------------------------

def test_bit_errors_count_each_wrong_bit():
    data = macro_data(0, 0x00F0, {bit: 12e-9 for bit in range(16)})
    read = {"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}
    assert measure.bit_errors(data, [dict(read, data=0x00F0)], VDD) == 0
    assert measure.bit_errors(data, [dict(read, data=0x00F1)], VDD) == 1
    assert measure.bit_errors(data, [dict(read, data=0xFF0F)], VDD) == 16
    assert measure.bit_errors(data, [dict(read, kind="write", data=0xFFFF)], VDD) == 0


# ----------------------------------------------------------------------
# bitline figures
# ----------------------------------------------------------------------

def bitline_data(splits):
    """Bitlines split linearly from 10 ns; sae fires at 12 ns; column c falls by splits[c] V per ns."""
    data = {"time": TIME, "v(clk)": step(10e-9), "v(xdut.sae)": step(12e-9)}
    for column, rate in enumerate(splits):
        data[f"v(xdut.xcolumn{column}.bl)"] = numpy.full_like(TIME, VDD)
        data[f"v(xdut.xcolumn{column}.blb)"] = VDD - numpy.clip(TIME - 10e-9, 0, None) * 1e9 * rate
    return data


def test_split_at_sae_is_the_smallest_column_either_way():
    read = [{"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}]
    rising = [0.05 + 0.01 * column for column in range(16)]
    for rates in (rising, rising[::-1]):
        splits = measure.splits_at_sae(bitline_data(rates), read, VDD)
        assert min(splits[0]) == pytest.approx(0.1, abs=1e-4)
        assert max(splits[0]) == pytest.approx(0.4, abs=1e-4)


def test_inequality_at_edges_is_the_largest_column_either_way():
    cycles = [{"kind": "idle", "edge_ns": 10.0, "end_ns": 20.0}]
    data = bitline_data([0.0] * 16)
    for column in range(16):
        data[f"v(xdut.xcolumn{column}.blb)"] = numpy.full_like(TIME, VDD - 0.001 * column)
    assert max(measure.inequality_at_edges(data, cycles, VDD)) == pytest.approx(0.015, abs=1e-9)
    for column in range(16):
        data[f"v(xdut.xcolumn{column}.blb)"] = numpy.full_like(TIME, VDD - 0.001 * (15 - column))
    assert max(measure.inequality_at_edges(data, cycles, VDD)) == pytest.approx(0.015, abs=1e-9)


def test_split_without_sae_fails():
    data = bitline_data([0.1] * 16)
    data["v(xdut.sae)"] = numpy.zeros_like(TIME)
    with pytest.raises(measure.MeasureError):
        measure.splits_at_sae(data, [{"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}], VDD)


# ----------------------------------------------------------------------
# write and precharge figures
# ----------------------------------------------------------------------

def test_outputs_moved_counts_bits_that_leave_their_level_in_writes():
    write = {"kind": "write", "edge_ns": 10.0, "end_ns": 20.0}
    data = macro_data(0x0000, 0x0000, {})
    assert measure.outputs_moved(data, [write], VDD) == 0
    data["v(dout3)"] = 0.3 * VDD * numpy.exp(-((TIME - 13e-9) / 0.2e-9) ** 2)
    data["v(dout9)"] = VDD - step(15e-9) + step(16e-9)
    assert measure.outputs_moved(data, [write], VDD) == 2
    assert measure.outputs_moved(data, [dict(write, kind="read"), dict(write, edge_ns=0.0, end_ns=5.0)], VDD) == 0


def test_outputs_moved_ignores_a_glitch_under_a_tenth():
    write = {"kind": "write", "edge_ns": 10.0, "end_ns": 20.0}
    data = macro_data(0xFFFF, 0xFFFF, {})
    data["v(dout0)"] = VDD - 0.05 * VDD * numpy.exp(-((TIME - 13e-9) / 0.2e-9) ** 2)
    assert measure.outputs_moved(data, [write], VDD) == 0


def test_outputs_moved_without_a_write_fails():
    with pytest.raises(measure.MeasureError):
        measure.outputs_moved(macro_data(0, 0, {}), [{"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}], VDD)


def overlap_data(wordline_fall, precharge_fall):
    """Wordline 5 open from 10 ns, falling at wordline_fall; pre_n high from 9 ns, falling at precharge_fall."""
    data = {"time": TIME, "v(xdut.pre_n)": step(9e-9) - VDD + step(precharge_fall, rising=False)}
    for word in range(16):
        data[f"v(xdut.wl{word})"] = numpy.zeros_like(TIME)
    data["v(xdut.wl5)"] = step(10e-9) - VDD + step(wordline_fall, rising=False, edge=0.2e-9)
    return data


def test_precharge_overlap_of_a_late_wordline():
    # wordline above 10% until 15.08 ns, pre_n below 50% from 14.5 ns
    assert measure.precharge_overlap(overlap_data(15e-9, 14.5e-9), VDD) == pytest.approx(0.58e-9, abs=5e-12)


def test_precharge_overlap_is_zero_when_the_wordline_is_down_first():
    assert measure.precharge_overlap(overlap_data(15e-9, 15.5e-9), VDD) == 0.0


def test_precharge_overlap_without_wordlines_fails():
    data = overlap_data(15e-9, 14.5e-9)
    del data["v(xdut.wl12)"]
    with pytest.raises(measure.MeasureError):
        measure.precharge_overlap(data, VDD)


# ----------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------

def test_energy_of_a_known_pulse():
    # the source delivers 1 mA for 1 ns inside the window; ngspice reports it as negative
    current = numpy.where((TIME >= 11e-9) & (TIME < 12e-9), -1e-3, 0.0)
    data = {"time": TIME, "i(vdd)": current}
    assert measure.supply_energy(data, 10e-9, 15e-9, VDD) == pytest.approx(1.8e-12, rel=2e-3)
    assert measure.supply_energy(data, 13e-9, 15e-9, VDD) == pytest.approx(0.0, abs=1e-16)


def energy_cycles(words):
    """A write, then reads of the given words 10 ns apart, each cycle 10 ns from its edge."""
    cycles = [{"kind": "write", "data": 0, "edge_ns": 0.0, "end_ns": 10.0}]
    for index, word in enumerate(words):
        edge = 10.0 * (index + 1)
        cycles.append({"kind": "read", "data": word, "edge_ns": edge, "end_ns": edge + 10.0})
    cycles.append({"kind": "idle", "data": 0, "edge_ns": 10.0 * (len(words) + 1), "end_ns": 10.0 * (len(words) + 2)})
    return cycles


def energy_data(cycles, charges):
    """dout following each read's word and 1 ns of supply current per cycle, set by charges in pC."""
    time = numpy.arange(0, 10.0 * (len(cycles) + 1), 0.005) * 1e-9
    data = {"time": time, "i(vdd)": numpy.zeros_like(time)}
    for bit in range(measure.BITS):
        data[f"v(dout{bit})"] = numpy.zeros_like(time)
    for cycle, charge in zip(cycles, charges):
        start = cycle["edge_ns"] * 1e-9
        data["i(vdd)"][(time >= start + 1e-9) & (time < start + 2e-9)] = -charge * 1e-12 / 1e-9
        if cycle["kind"] == "read":
            for bit in range(measure.BITS):
                data[f"v(dout{bit})"][time >= start + 3e-9] = VDD * ((cycle["data"] >> bit) & 1)
    return data


@pytest.mark.parametrize("charges, rising, falling", [((1, 2, 3, 5, 4, 1), 5, 4), ((1, 2, 3, 4, 5, 1), 4, 5)])
def test_energy_names_the_read_that_takes_every_output_up(charges, rising, falling):
    cycles = energy_cycles([0x00FF, 0x0000, 0xFFFF, 0x0000])
    figures = measure.energy(energy_data(cycles, charges), {"cycles": cycles}, VDD)
    assert figures["read_rising_energy_pj"] == pytest.approx(rising * VDD, rel=0.02)
    assert figures["read_falling_energy_pj"] == pytest.approx(falling * VDD, rel=0.02)
    assert figures["read_energy_pj"] == pytest.approx(5 * VDD, rel=0.02)
    assert figures["bit_errors"] == 0


def test_energy_without_a_read_that_takes_every_output_up_fails():
    cycles = energy_cycles([0x00FF, 0xFF00, 0x0000])
    with pytest.raises(measure.MeasureError, match="every output up"):
        measure.energy(energy_data(cycles, (1, 1, 1, 1, 1)), {"cycles": cycles}, VDD)


# ----------------------------------------------------------------------
# input files
# ----------------------------------------------------------------------

def test_load_reads_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1\n 2e-9 1 1\n")
    data = measure.load(path)
    assert list(data["v(a)"]) == [0, 0.5, 1]


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [" time v(a)\n 0 0\n 1e-9 nan-ish\n 2e-9 1\n",
                                  " time v(a)\n 0 0 5\n 1e-9 1 5\n 2e-9 1 5\n",
                                  " time v(a)\n 0 0\n",
                                  " time v(a)\n 2e-9 0\n 1e-9 1\n 3e-9 1\n"])
def test_load_fails_on_garbled_data(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.load(path)


def test_main_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["measure.py", "read", str(tmp_path)]) != 0


def test_sense_margin_is_the_smallest_either_way():
    data = {"time": TIME, "v(clk)": numpy.minimum(step(10e-9), step(15e-9, rising=False))}
    cycles = [{"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}]
    data["v(xdut.sae)"] = step(12e-9)
    assert measure.sense_margins(data, cycles, VDD, 5.0) == pytest.approx([3e-9], abs=2e-12)
    data["v(xdut.sae)"] = step(16e-9)
    assert measure.sense_margins(data, cycles, VDD, 5.0) == pytest.approx([-1e-9], abs=2e-12)


def test_largest_vgnd_takes_the_higher_column_after_the_first_access():
    cycles = [{"kind": "reset", "edge_ns": 0.0, "end_ns": 10.0}, {"kind": "write", "edge_ns": 10.0, "end_ns": 20.0}]
    low = numpy.where(TIME < 5e-9, 0.5, 0.02)
    high = numpy.where((TIME > 12e-9) & (TIME < 13e-9), 0.04, 0.01)
    data = {"time": TIME, "v(xdut.xcolumn0.vgnd)": low, "v(xdut.xcolumn15.vgnd)": high}
    assert measure.largest_vgnd(data, cycles) == pytest.approx(0.04)
    data = {"time": TIME, "v(xdut.xcolumn0.vgnd)": high, "v(xdut.xcolumn15.vgnd)": low}
    assert measure.largest_vgnd(data, cycles) == pytest.approx(0.04)


# ----------------------------------------------------------------------
# read timing and bitline figures
# ----------------------------------------------------------------------

def pulse(rise, fall, edge=0.1e-9):
    return numpy.minimum(step(rise, edge=edge), step(fall, rising=False, edge=edge))


def read_data(sae_fall, precharge_fall, low=(), kick=()):
    """A read from 10 ns: pre_n high until precharge_fall, sae high from 12 ns until sae_fall.
    low maps a column to the lowest level of its blb, reached at 13 ns; kick maps a
    column to the dip of its high bl at 12.5 ns."""
    data = {"time": TIME, "v(clk)": pulse(10e-9, 15e-9),
            "v(xdut.pre_n)": pulse(9e-9, precharge_fall), "v(xdut.sae)": pulse(12e-9, sae_fall)}
    for column in range(16):
        depth = VDD - dict(low).get(column, VDD - 0.3)
        fall = numpy.interp(TIME, [10e-9, 13e-9, precharge_fall, precharge_fall + 0.5e-9], [0, depth, depth, 0])
        dip = dict(kick).get(column, 0.0) * numpy.exp(-((TIME - 12.5e-9) / 0.1e-9) ** 2)
        data[f"v(xdut.xcolumn{column}.blb)"] = VDD - fall
        data[f"v(xdut.xcolumn{column}.bl)"] = VDD - dip
    return data


READ = [{"kind": "read", "edge_ns": 10.0, "end_ns": 20.0}]


def test_precharge_under_sae_of_a_late_sae():
    assert measure.precharge_under_sae(read_data(16.0e-9, 15.6e-9), VDD) == pytest.approx(0.4e-9, abs=5e-12)


def test_precharge_under_sae_is_zero_when_sae_falls_first():
    data = read_data(15.3e-9, 15.6e-9)
    assert measure.precharge_under_sae(data, VDD) == 0.0
    _, _, release, precharge = measure.read_windows(data, READ, VDD)[0]
    assert precharge - release == pytest.approx(0.3e-9, abs=2e-12)


def test_precharge_under_sae_without_sae_fails():
    data = read_data(16.0e-9, 15.6e-9)
    del data["v(xdut.sae)"]
    with pytest.raises(measure.MeasureError):
        measure.precharge_under_sae(data, VDD)


def test_bitline_low_is_the_lowest_column_either_way():
    assert measure.bitline_lows(read_data(15.3e-9, 15.6e-9, low={3: 1.2, 9: 0.9}), READ, VDD) == \
        pytest.approx([0.9], abs=1e-3)
    assert measure.bitline_lows(read_data(15.3e-9, 15.6e-9, low={3: 0.9, 9: 1.2}), READ, VDD) == \
        pytest.approx([0.9], abs=1e-3)


def test_bitline_low_stops_at_precharge():
    # blb of every column falls to 1.5 V, then to 0 V after precharge would have begun
    data = read_data(15.3e-9, 15.6e-9)
    late = TIME > 15.7e-9
    for column in range(16):
        data[f"v(xdut.xcolumn{column}.blb)"][late] = 0.0
    assert measure.bitline_lows(data, READ, VDD) == pytest.approx([1.5], abs=1e-3)


def test_bitline_low_without_precharge_fails():
    data = read_data(15.3e-9, 15.6e-9)
    data["v(xdut.pre_n)"] = numpy.full_like(TIME, VDD)
    with pytest.raises(measure.MeasureError):
        measure.bitline_lows(data, READ, VDD)


def test_kickback_is_the_largest_drop_of_the_high_side_either_way():
    for kick in ({2: 0.08, 11: 0.2}, {2: 0.2, 11: 0.08}):
        assert measure.kickbacks(read_data(15.3e-9, 15.6e-9, kick=kick), READ, VDD) == \
            pytest.approx([0.2], abs=2e-3)


def test_kickback_ignores_the_low_side_and_a_rise():
    # the low side keeps falling after sae and the high side rises: no kickback
    data = read_data(15.3e-9, 15.6e-9)
    for column in range(16):
        data[f"v(xdut.xcolumn{column}.bl)"] = VDD + 0.05 * step(12.5e-9) / VDD
    assert measure.kickbacks(data, READ, VDD) == pytest.approx([0.0], abs=1e-6)


def test_kickback_takes_the_high_side_when_bl_is_low():
    data = read_data(15.3e-9, 15.6e-9, kick={5: 0.15})
    for column in range(16):
        data[f"v(xdut.xcolumn{column}.bl)"], data[f"v(xdut.xcolumn{column}.blb)"] = \
            data[f"v(xdut.xcolumn{column}.blb)"], data[f"v(xdut.xcolumn{column}.bl)"]
    assert measure.kickbacks(data, READ, VDD) == pytest.approx([0.15], abs=2e-3)


def test_kickback_without_a_bitline_fails():
    data = read_data(15.3e-9, 15.6e-9)
    del data["v(xdut.xcolumn7.blb)"]
    with pytest.raises(measure.MeasureError):
        measure.kickbacks(data, READ, VDD)
