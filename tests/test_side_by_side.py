# ==============================================================================
# test_side_by_side.py : figures of the side-by-side runs
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import side_by_side  # noqa: E402


LOG = """Total analysis time (seconds) = 37.5019
Transient timepoints = 480
Transient iterations = 2341
"""


def test_figures_known_answer():
    assert side_by_side.figures(LOG) == (37.5019, 2341)


@pytest.mark.parametrize("log", ["", "Total analysis time (seconds) = 37.5\n", "Transient iterations = 2341\n",
                                 "Total analysis time (seconds) = x\nTransient iterations = 2341\n"])
def test_a_log_without_figures_fails(log):
    with pytest.raises(side_by_side.RunError):
        side_by_side.figures(log)


def test_table_known_answer():
    # two runs in 60 s of wall time: 2 runs a minute; 40 s and 20 s over 2000 and 1000 iterations: 20 ms each
    line = side_by_side.table([(2, 60.0, [(40.0, 2000), (20.0, 1000)])])[-1]
    assert line == "| 2 | 60.0 | 30.0 | 20.0 | 2.00 |"


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(side_by_side.RunError):
        side_by_side.main(["run", str(tmp_path / "none.sp"), "--counts", "1"])


# ------------------------------------------------------------------------------
# Solver settings
# ------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "side_by_side"


def test_solver_figures_known_answer():
    found = side_by_side.solver_figures((CASES / "solver_log.txt").read_text())
    assert found == {"points": 2594, "iterations": 9687, "accepted": 2113, "rejected": 481, "analysis_s": 512.318}


@pytest.mark.parametrize("old, new", [
    ("Rejected timepoints = 481\n", ""),                                                  # a count missing
    ("Transient iterations = 9687", "Transient iterations = 9687\nTransient iterations = 12"),  # a count twice
    ("Transient timepoints = 2594", "Transient timepoints = 2S94"),                       # not a number
    ("Accepted timepoints = 2113", "Accepted timepoints = 2213"),                          # counts that do not add up
    ("Total analysis time (seconds) = 512.318", "Total analysis time (seconds) ="),       # cut short
    ("Rejected timepoints = 481", "Rejected timepoints = 481\nError: timestep too small"),  # a stall
])
def test_a_garbled_solver_log_fails(old, new):
    text = (CASES / "solver_log.txt").read_text()
    assert old in text
    with pytest.raises(side_by_side.RunError):
        side_by_side.solver_figures(text.replace(old, new))


def test_settings_parse():
    assert side_by_side.parse_setting("loose=method=gear reltol=2e-3 klu") == ("loose", "method=gear reltol=2e-3 klu", None)
    assert side_by_side.parse_setting("long=method=gear klu tmax=5n") == ("long", "method=gear klu", 5.0)


@pytest.mark.parametrize("text", ["reference", "a b=method=gear", "name=", "name=klu tmax=5"])
def test_a_bad_setting_fails(text):
    with pytest.raises(side_by_side.RunError):
        side_by_side.parse_setting(text)


def edge_table(rises, falls, vdd=1.2):
    """DOUT bits that rise through vdd/2 at rises[b] and fall through it at falls[b] (ns), 100 ps ramps."""
    times = sorted({0.0, 30.0} | {time + offset for time in rises + falls for offset in (-0.05, 0.05)})
    table = {"time": [time * 1e-9 for time in times]}
    for bit in range(8):
        table[f"v(dout{bit})"] = [vdd * min(max((time - rises[bit] + 0.05) / 0.1, 0), 1) - vdd * min(max((time - falls[bit] + 0.05) / 0.1, 0), 1)
                                  for time in times]
    return table


# a write at 0 ns, then reads of 0xFF at 10 ns and 0x00 at 20 ns
STEPS = [{"write": True, "word": 0, "data": 0}, {"write": False, "word": 0, "data": 0xFF}, {"write": False, "word": 1, "data": 0x00}]
EDGES = [0.0, 10.0, 20.0]


def test_crossings_known_answer():
    rises = [12.0 + 0.1 * bit for bit in range(8)]
    falls = [23.0 - 0.2 * bit for bit in range(8)]
    found = side_by_side.dout_crossings(edge_table(rises, falls), STEPS, EDGES, 1.2)
    assert sorted(found) == [(read, bit) for read in range(2) for bit in range(8)]
    for bit in range(8):
        assert found[(0, bit)] == pytest.approx(rises[bit] * 1e-9, abs=1e-15)
        assert found[(1, bit)] == pytest.approx(falls[bit] * 1e-9, abs=1e-15)
    assert side_by_side.read_bits(edge_table(rises, falls), STEPS, EDGES, 1.2) == []


def test_a_bit_that_moves_the_wrong_way_has_no_crossing():
    # bit 3 falls in the first read and rises in the second: neither is the read's direction
    rises = [12.0] * 8
    falls = [23.0] * 8
    table = edge_table(rises, falls)
    table["v(dout3)"] = [1.2 - value for value in table["v(dout3)"]]
    found = side_by_side.dout_crossings(table, STEPS, EDGES, 1.2)
    assert found[(0, 3)] is None and found[(1, 3)] is None and found[(0, 2)] is not None
    assert side_by_side.read_bits(table, STEPS, EDGES, 1.2) == [(0, 3), (1, 3)]


def test_compare_takes_the_largest_difference_in_both_orders():
    reference = {(0, 0): 12.0e-9, (0, 1): 12.5e-9, (1, 0): 23.0e-9}
    other = {(0, 0): 12.0003e-9, (0, 1): 12.4990e-9, (1, 0): 23.0e-9}
    assert side_by_side.compare(reference, other)[0] == pytest.approx(1.0e-12)
    assert side_by_side.compare(other, reference)[0] == pytest.approx(1.0e-12)
    other[(0, 0)] = 12.002e-9
    assert side_by_side.compare(reference, other) == (pytest.approx(2.0e-12), [])


def test_compare_counts_a_lost_crossing():
    reference = {(0, 0): 12.0e-9, (0, 1): 12.5e-9}
    assert side_by_side.compare(reference, {(0, 0): 12.0e-9, (0, 1): None})[1] == [(0, 1)]
    assert side_by_side.compare({(0, 0): 12.0e-9, (0, 1): None}, reference)[1] == [(0, 1)]
    with pytest.raises(side_by_side.RunError):
        side_by_side.compare(reference, {(0, 0): 12.0e-9})


def test_settings_table_known_answer():
    base = {"points": 2000, "accepted": 1600, "iterations": 9000, "rejected": 400, "cpu_s": 600.0, "analysis_s": 580.0, "crossings": {(0, 0): 12.0e-9, (0, 1): 13.0e-9}, "wrong": [],
            "energy_pj": 3.2612, "vssa_peak_mv": 12.5}
    other = {"points": 1500, "accepted": 1200, "iterations": 7000, "rejected": 300, "cpu_s": 450.0, "analysis_s": 441.0, "crossings": {(0, 0): 12.0e-9, (0, 1): 13.0025e-9},
             "wrong": [(0, 1)], "energy_pj": 3.2599, "vssa_peak_mv": 12.75}
    lines = side_by_side.settings_table({("reference", "tt"): base, ("loose", "tt"): other}, ["reference", "loose"], ["tt"])
    assert lines[2] == "| reference | tt | 2000 | 1600 | 400 | 9000 | +0.0% | 600 | +0.0% | 64.4 | 0.0 | 0 | 0 | 3.2612 | +0.0000 | +0.00 |"
    assert lines[3] == "| loose | tt | 1500 | 1200 | 300 | 7000 | -22.2% | 450 | -25.0% | 63.0 | 2.5 | 0 | 1 | 3.2599 | -0.0013 | +0.25 |"
    rows = side_by_side.crossing_lines({("reference", "tt"): base, ("loose", "tt"): other}, ["reference", "loose"], "tt")
    assert rows[2:] == ["| 0 | 0 | 12.0000 | +0.0 |", "| 0 | 1 | 13.0000 | +2.5 |"]


def test_report_without_runs_fails(tmp_path):
    with pytest.raises(side_by_side.RunError):
        side_by_side.main(["report", str(tmp_path), "--corners", "tt", "--setting", "reference=method=gear klu", "--setting", "loose=method=gear reltol=2e-3 klu"])


def test_loads_are_no_setting():
    with pytest.raises(side_by_side.RunError):
        side_by_side.parse_setting("lean=method=gear klu loads=gate tmax=2")


def test_only_a_setting_that_is_listed_runs(tmp_path):
    with pytest.raises(side_by_side.RunError):
        side_by_side.main(["settings", str(tmp_path), "--corners", "tt", "--setting", "reference=method=gear klu",
                           "--setting", "loose=method=gear reltol=2e-3 klu", "--only", "looser"])
