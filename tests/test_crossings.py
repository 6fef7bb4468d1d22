# ----------------------------------------------------------------------
# test_crossings.py   summary parsing and row verdicts of the crossings
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings  # noqa: E402

LIMITS = """
kind = "models"

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name      = "hold_snm_standby"
figure    = "hold.snm_mv"
min       = 80
unit      = "mV"
samples   = 50
statistic = "3sigma"

[[spec]]
name    = "standby_leakage_ff_hot"
figure  = "standby.core_leakage_na"
max     = 500
unit    = "nA"
corners = ["ff_hot"]
"""

CONFIG = """
include = "signoff/test.limits.toml"

[[bench]]
name = "hold"
deck = "benches/hold.sp"

[[bench]]
name = "standby"
deck = "benches/standby.sp"
"""

HOLD_LOG = """hold ss_cold_1v98: snm_mv=212.4, vgnd_mv=301.05, worse_state=0
Not a sign-off. Schematic of bsram_bitcell; runs in build/x
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "test.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "test.toml").write_text(CONFIG)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "offset.sp").write_text("title\n")
    return tmp_path


def tables_of(project):
    return crossings.read_chain("signoff/test.toml", project)


# ----------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------

def test_summary_figures():
    run = crossings.parse_summary(HOLD_LOG, "hold", "ss_cold_1v98")
    assert not run.fault
    assert run.figures == {"snm_mv": (212.4, 212.4), "vgnd_mv": (301.05, 301.05), "worse_state": (0.0, 0.0)}


def test_summary_range_and_none():
    text = "offset ff_hot_1v62: split_trial=-0.15252..0.15252, offset_mv=none, decision_ps=1.2e+03\n"
    run = crossings.parse_summary(text, "offset", "ff_hot_1v62")
    assert run.figures["split_trial"] == (-0.15252, 0.15252)
    assert run.figures["offset_mv"] is None
    assert run.figures["decision_ps"] == (1200.0, 1200.0)


def test_summary_other_crossing_is_not_read():
    run = crossings.parse_summary(HOLD_LOG, "hold", "ff_hot_1v62")
    assert run.fault and not run.figures


def test_summary_fault():
    text = "standby ss_cold_1v98: ngspice: Error: no such vector v(x), see build/x/run.log\n"
    run = crossings.parse_summary(text, "standby", "ss_cold_1v98")
    assert run.fault.startswith("ngspice")
    assert not run.figures


@pytest.mark.parametrize("text", [
    "",
    "SIGNOFF ERROR: there is no bench hold\n",
    "hold ss_cold_1v98: snm_mv=212.4, vgnd_mv=30x1\n",
    "hold ss_cold_1v98: no line 'name = number' was printed\n",
    "hold ss_cold_1v98: \n",
    HOLD_LOG + HOLD_LOG,
])
def test_summary_garbled_fails(text):
    run = crossings.parse_summary(text, "hold", "ss_cold_1v98")
    assert run.fault
    assert not run.figures


def test_summary_cut_short():
    run = crossings.parse_summary("hold ss_cold_1v98: snm_mv=212.4 and 3 more\n", "hold", "ss_cold_1v98")
    assert run.truncated and run.figures == {"snm_mv": (212.4, 212.4)}


# ----------------------------------------------------------------------
# Crossings and configuration
# ----------------------------------------------------------------------

def test_crossing_corners(project):
    corners = {corner["name"]: corner for corner in crossings.crossing_corners(tables_of(project))}
    assert corners["ss_cold_1v98"] == {"name": "ss_cold_1v98", "process": "ss", "vdd": 1.98, "temp": -40,
                                       "res": "high", "cap": "high", "from": "ss_cold"}
    assert corners["ff_hot_1v62"]["vdd"] == 1.62 and corners["ff_hot_1v62"]["temp"] == 85
    assert (corners["ss_cold_rc_low"]["res"], corners["ss_cold_rc_low"]["vdd"]) == ("low", 1.62)
    assert (corners["ff_hot_rc_high"]["cap"], corners["ff_hot_rc_high"]["process"]) == ("high", "ff")


def test_crossing_config_adds_missing_bench_only(project):
    text = crossings.crossing_config("signoff/test.toml", tables_of(project), ["hold", "offset"], project)
    assert text.count("[[bench]]") == 1 and 'deck = "benches/offset.sp"' in text
    assert text.count("[[corner]]") == 4 and 'include = "signoff/test.toml"' in text
    assert "[[spec]]" not in text


def test_crossing_config_unknown_bench_fails(project):
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_config("signoff/test.toml", tables_of(project), ["column"], project)


def test_missing_base_corner_fails(project):
    (project / "signoff" / "test.limits.toml").write_text(LIMITS.replace('"ff_hot"\nprocess', '"fast"\nprocess'))
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_corners(tables_of(project))


def test_garbled_config_fails(project):
    (project / "signoff" / "test.toml").write_text("include = \n")
    with pytest.raises(crossings.CrossingError):
        tables_of(project)


# ----------------------------------------------------------------------
# Verdicts and tables
# ----------------------------------------------------------------------

def judged(project, runs):
    tables = tables_of(project)
    return crossings.verdicts(runs, crossings.entries(tables, "spec"), crossings.crossing_corners(tables))


def test_known_table(project, tmp_path):
    runs = [
        crossings.parse_summary(HOLD_LOG, "hold", "ss_cold_1v98"),
        crossings.parse_summary("standby ff_hot_1v62: core_leakage_na=1.9\n", "standby", "ff_hot_1v62"),
        crossings.parse_summary("standby ss_cold_1v98: core_leakage_na=612\n", "standby", "ss_cold_1v98"),
    ]
    verdicts = judged(project, runs)
    table = [(verdict.bench, verdict.crossing, verdict.row, verdict.value, verdict.passed, verdict.held)
             for verdict in verdicts]
    assert table == [
        ("hold", "ss_cold_1v98", "hold_snm_standby", "212.4", True, "yes"),
        ("standby", "ff_hot_1v62", "standby_leakage_ff_hot", "1.9", True, "yes"),
        ("standby", "ss_cold_1v98", "standby_leakage_ff_hot", "612", False, "no, set at ff_hot"),
    ]
    assert "nominal only" in verdicts[0].note and "3sigma of 50" in verdicts[0].note

    out = tmp_path / "out"
    out.mkdir()
    corners = crossings.crossing_corners(tables_of(project))
    crossings.write_tables(out, runs, verdicts, corners, "signoff/test.toml")
    text = (out / "table.md").read_text()
    assert "| hold | ss_cold_1v98 | hold_snm_standby | at least 80 mV | 212.4 | pass | yes |" in text
    assert "| standby | ss_cold_1v98 | standby_leakage_ff_hot | at most 500 nA | 612 | FAIL | no, set at ff_hot |" in text
    assert "0 of 3 runs failed. 0 of 3 rows have no value. 0 of 2 measured rows held" in text
    rows = (out / "table.csv").read_text().splitlines()
    assert "figure,hold,ss_cold_1v98,snm_mv,212.4,,,," in rows
    assert "row,standby,ff_hot_1v62,standby_leakage_ff_hot,1.9,at most 500 nA,pass,yes," in rows


def test_limits_both_sides(project):
    low = crossings.parse_summary("hold ss_cold_1v98: snm_mv=79.9\n", "hold", "ss_cold_1v98")
    range_low = crossings.parse_summary("hold ss_cold_1v98: snm_mv=79.9..212\n", "hold", "ss_cold_1v98")
    range_high = crossings.parse_summary("hold ss_cold_1v98: snm_mv=212..79.9\n", "hold", "ss_cold_1v98")
    high = crossings.parse_summary("standby ff_hot_1v62: core_leakage_na=500.1\n", "standby", "ff_hot_1v62")
    assert [verdict.passed for verdict in judged(project, [low, range_low, range_high, high])] == [False] * 4


def test_failed_run_is_a_failure(project):
    broken = crossings.parse_summary("hold ss_cold_1v98: ngspice: Timestep too small\n", "hold", "ss_cold_1v98")
    silent = crossings.parse_summary("hold ss_cold_1v98: vgnd_mv=301\n", "hold", "ss_cold_1v98")
    empty = crossings.parse_summary("hold ss_cold_1v98: snm_mv=none\n", "hold", "ss_cold_1v98")
    verdicts = judged(project, [broken, silent, empty])
    assert [verdict.passed for verdict in verdicts] == [False, False, False]
    assert [verdict.note.split(";")[0] for verdict in verdicts] == ["run failed", "not printed", "no value"]
    assert {verdict.word for verdict in verdicts} == {"NO VALUE"}
    broken_runs, empty_rows, missed_rows = crossings.failures([broken, silent, empty], verdicts)
    assert (len(broken_runs), len(empty_rows), len(missed_rows)) == (1, 3, 0)


def test_withheld_figure_fails_outside_its_corners(project):
    withheld = crossings.parse_summary("standby ss_cold_1v98: lost_bits=16, vgnd_mv=1038.8\n", "standby", "ss_cold_1v98")
    verdicts = judged(project, [withheld])
    assert [(verdict.held, verdict.word) for verdict in verdicts] == [("no, set at ff_hot", "NO VALUE")]
    assert len(crossings.failures([withheld], verdicts)[1]) == 1


def test_unfinished_run_is_a_failure(tmp_path):
    run = crossings.collect(tmp_path, "hold", "ss_cold_1v98")
    assert run.fault and not run.figures

    folder = crossings.run_folder(tmp_path, "hold", "ss_cold_1v98")
    folder.mkdir(parents=True)
    (folder / "sim.log").write_text(HOLD_LOG)
    (folder / "exit_code").write_text("2\n")
    assert crossings.collect(tmp_path, "hold", "ss_cold_1v98").fault == "signoff exited with 2"
    (folder / "exit_code").write_text("1\n")
    assert not crossings.collect(tmp_path, "hold", "ss_cold_1v98").fault
