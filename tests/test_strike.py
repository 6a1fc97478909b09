# ==============================================================================
# test_strike.py : array strike bench against known waveforms
# ==============================================================================

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import strike  # noqa: E402

VDD = 1.2
STEP = 0.05e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

KICK = 0.6          # volts that every strike moves its first node by
KICK_NS = 0.25      # back at rest this long after the strike


def kicked(case, vssa):
    """The first struck node moved 0.6 V toward the other rail, linearly back in 0.25 ns."""
    rest = VDD if strike.levels(case["state"])[case["nodes"][0]] else vssa
    return ramp(rest, rest - KICK if rest == VDD else rest + KICK, case["start_ns"] * 1e-9,
                (case["start_ns"] + KICK_NS) * 1e-9)


def kick_recovery(vssa):
    """Recovery of a kicked node: inside a band of 10% of VDD - vssa."""
    return KICK_NS * 1e-9 * (1 - 0.1 * (VDD - vssa) / KICK)


def table(mode, vssa=0.0, changes=None, stop=None):
    """A run in which every struck cell holds its state and recovers from a kick, with some waves replaced."""
    strikes = strike.cases(mode)
    stop = stop if stop is not None else strike.stop_ns(strikes) * 1e-9
    times = [n * STEP for n in range(int(round(stop / STEP)) + 1)]
    result = {"time": times, "v(vdda)": [VDD] * len(times), "v(vssa)": [vssa] * len(times)}
    for case in strikes:
        for node, value in strike.levels(case["state"]).items():
            result[f"v({strike.cell_node(case['cell'], node)})"] = [VDD if value else vssa] * len(times)
        result[f"v({strike.cell_node(case['cell'], case['nodes'][0])})"] = [kicked(case, vssa)(t) for t in times]
    for (name, node), wave in (changes or {}).items():
        case = next(case for case in strikes if case["name"] == name)
        result[f"v({strike.cell_node(case['cell'], node)})"] = [wave(t) for t in times]
    return result, strikes


def start_of(mode, name):
    return next(case["start_ns"] for case in strike.cases(mode) if case["name"] == name) * 1e-9


def ramp(rest, peak, start, back):
    """At rest until start, jumps to peak, linearly back to rest at back (seconds)."""
    def wave(t):
        if t < start or t >= back:
            return rest
        return peak + (rest - peak) * (t - start) / (back - start)
    return wave


def step(rest, after, start):
    return lambda t: rest if t < start else after


def recoveries(mode, vssa=0.0, changes=None):
    found, strikes = table(mode, vssa, changes)
    return strike.figures(found, strikes, mode)[0]


# ------------------------------------------------------------------------------
# Cases and deck
# ------------------------------------------------------------------------------

def test_twenty_cases_and_one_stretch_on_cells_of_their_own():
    awake, retention = strike.cases("awake"), strike.cases("retention")
    assert len(awake) == 11 and len(retention) == 10
    for strikes in (awake, retention):
        assert len({case["cell"] for case in strikes}) == len(strikes)
        for case in strikes:
            assert (case["cell"][0] + case["cell"][1]) % 2 == case["state"]
            assert all(0 <= index < 16 for index in case["cell"])
        starts = [case["start_ns"] for case in strikes]
        assert all(later - earlier > strike.WINDOW_NS for earlier, later in zip(starts, starts[1:]))
        assert starts[0] > 0
    stretch = [case for case in awake if case["charge"] == 10]
    assert [(case["name"], case["state"], case["nodes"]) for case in stretch] == [("awake_q0_qs0", 0, ("q", "s0"))]
    names = {case["name"] for case in awake + retention}
    for mode in strike.MODES:
        for state in (0, 1):
            for node in ("q", "qb", "s0", "s1", "pair"):
                assert f"{mode}_q{state}_{node}" in names


def test_state_levels():
    assert strike.levels(0) == {"q": 0, "qb": 1, "s0": 1, "s1": 0}
    assert strike.levels(1) == {"q": 1, "qb": 0, "s0": 0, "s1": 1}


def test_strike_polarity_follows_the_stored_level():
    cases = {case["name"]: case for case in strike.cases("awake")}
    # state Q = 0: Q and S1 at 0 are pushed up from VDDA, QB and S0 at 1 pulled to ground
    assert strike.strike_sources(cases["awake_q0_q"])[0].split()[1:3] == ["vdda", "xarray.xcell_0_0.q"]
    assert strike.strike_sources(cases["awake_q0_qb"])[0].split()[1:3] == ["xarray.xcell_1_1.qb", "0"]
    pair = [line.split()[1:3] for line in strike.strike_sources(cases["awake_q1_pair"])]
    assert pair == [["xarray.xcell_9_10.q", "0"], ["vdda", "xarray.xcell_9_10.qb"]]


@pytest.mark.parametrize("charge", [25, 10])
def test_strike_charge(charge):
    amplitude = float(strike.AMPLITUDE[charge].rstrip("m")) * 1e-3
    assert amplitude * (strike.FALL_PS - strike.RISE_PS) * 1e-12 == pytest.approx(charge * 1e-15, rel=1e-3)
    case = next(case for case in strike.cases("awake") if case["charge"] == charge)
    wave = re.search(r"EXP\((.*)\)", strike.strike_sources(case)[0])[1].split()
    assert wave == ["0", strike.AMPLITUDE[charge], f"{case['start_ns']:.3f}n", "5p", f"{case['start_ns']:.3f}n", "50p"]


def test_runs_awake_shared_retention_alone():
    found = strike.runs()
    assert [(name, mode, len(strikes)) for name, mode, strikes in found[:2]] == [("awake", "awake", 11),
                                                                                ("retention_q0_q", "retention", 1)]
    assert len(found) == 11
    alone = [strikes[0] for _, mode, strikes in found if mode == "retention"]
    assert [case["name"] for case in alone] == [name for name, mode, _ in found if mode == "retention"]
    assert {case["start_ns"] for case in alone} == {strike.FIRST_NS}
    assert len({case["cell"] for case in alone}) == 10


@pytest.mark.parametrize("index, sleep_n", [(0, "{vdd}"), (10, "0")])
def test_deck(tmp_path, index, sleep_n):
    name, mode, strikes = strike.runs()[index]
    path = strike.strike_deck(name, mode, strikes, "/h/header.spice", "/h/cells.spice", tmp_path)
    assert path.name == f"{name}.sp"
    text = path.read_text()
    assert f"wrdata {name}.txt " in text
    assert ".include /h/header.spice" in text and ".include /h/cells.spice" in text
    assert f".include {strike.ROOT}/blocks/array.sp" in text
    assert f"Vsleep_n sleep_n 0 {sleep_n}" in text
    assert "set num_threads=1" in text
    assert len(re.findall(r"^Xprecharge\d+ pch_n bl\d+ blb\d+ vdda precharge$", text, re.M)) == 16
    assert len(re.findall(r"^Xdriver\d+ row_off vdd wl\d+ vdd 0 dec_wldriver$", text, re.M)) == 32
    nodesets = re.findall(r"v\(xarray\.xcell_(\d+)_(\d+)\.(\w+)\)=\{(\d)\*vdda\}", text)
    assert len(nodesets) == 1024
    for row, column, node, value in nodesets:
        assert int(value) == strike.levels((int(row) + int(column)) % 2)[node]
    assert len(re.findall(r"^I\S+ .*EXP", text, re.M)) == sum(len(case["nodes"]) for case in strikes)
    # the transient starts from the operating point: no uic word anywhere (a path may hold the letters)
    assert not re.search(r"\buic\b", text, re.I)
    assert re.search(r"^tran\b", text, re.M | re.I)
    corners = re.search(r"^Vbreak break 0 PWL\((.*)\)$", text, re.M)[1].split()[::2]
    assert corners == ["0"] + [f"{case['start_ns']:.3f}n" for case in strikes]
    assert len(re.findall(r"PWL|PULSE", text)) == 1


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_kicked_cells_recover_as_drawn():
    for mode, vssa in (("awake", 0.0), ("retention", 0.3)):
        found = recoveries(mode, vssa)
        assert found == pytest.approx({name: kick_recovery(vssa) for name in found}, abs=1e-13)


def test_strike_that_missed_its_cell_fails():
    with pytest.raises(strike.BenchError, match="retention_q1_qb: the strike never moved"):
        recoveries("retention", changes={("retention_q1_qb", "qb"): lambda t: 0.0})


def test_lifted_zero_node_known_crossing():
    # Q at 0 lifted to 0.6 V, back to 0 V 1 ns later: inside the 0.12 V band 0.8 ns after the strike
    start = start_of("awake", "awake_q0_q")
    found = recoveries("awake", changes={("awake_q0_q", "q"): ramp(0.0, 0.6, start, start + 1e-9)})
    assert found["awake_q0_q"] == pytest.approx(0.8e-9, abs=1e-12)
    assert sorted(found.values())[-2] == pytest.approx(kick_recovery(0.0), abs=1e-13)


def test_pulled_one_node_known_crossing():
    # S0 at 1 pulled to 0.2 V, back at 1.2 V 2 ns later: above 1.08 V 1.76 ns after the strike
    start = start_of("retention", "retention_q1_s1")
    found = recoveries("retention", changes={("retention_q1_s1", "s1"): ramp(VDD, 0.2, start, start + 2e-9)})
    assert found["retention_q1_s1"] == pytest.approx(1.76e-9, abs=1e-12)


def test_retention_band_follows_vssa():
    # S1 at 0 sits on VSSA = 0.3 V; its band is 0.09 V wide above it
    start = start_of("retention", "retention_q0_s1")
    found = recoveries("retention", 0.3, {("retention_q0_s1", "s1"): ramp(0.3, 0.9, start, start + 1e-9)})
    assert found["retention_q0_s1"] == pytest.approx((0.9 - 0.39) / 0.6 * 1e-9, abs=1e-12)


def test_flipped_cell_reports_the_window():
    start = start_of("retention", "retention_q1_s0")
    changes = {("retention_q1_s0", "q"): step(VDD, 0.0, start), ("retention_q1_s0", "qb"): step(0.0, VDD, start),
               ("retention_q1_s0", "s0"): step(0.0, VDD, start), ("retention_q1_s0", "s1"): step(VDD, 0.0, start)}
    found = recoveries("retention", changes=changes)
    assert found["retention_q1_s0"] == pytest.approx(strike.WINDOW_NS * 1e-9)


def test_cell_still_outside_at_window_end_reports_the_window():
    # inside its band 4.8 ns after the strike, past the 4 ns window
    start = start_of("awake", "awake_q0_s1")
    back = start + 6e-9
    found = recoveries("awake", changes={("awake_q0_s1", "s1"): ramp(0.0, 0.6, start, back)})
    assert found["awake_q0_s1"] == pytest.approx(strike.WINDOW_NS * 1e-9)


def test_wrong_state_before_a_strike_fails():
    # QB of a cell holding Q = 0 lost before its strike, after time zero
    start = start_of("awake", "awake_q0_s0")
    changes = {("awake_q0_s0", "qb"): step(VDD, 0.0, start - 1e-9)}
    with pytest.raises(strike.BenchError, match="awake_q0_s0"):
        recoveries("awake", changes=changes)


def test_wrong_state_at_time_zero_fails():
    changes = {("retention_q1_pair", "s0"): lambda t: VDD}
    with pytest.raises(strike.BenchError, match="time zero"):
        recoveries("retention", changes=changes)


def test_awake_vssa_off_its_rail_fails():
    with pytest.raises(strike.BenchError, match="VSSA"):
        recoveries("awake", vssa=0.3)


def test_run_that_stopped_early_fails():
    strikes = strike.cases("awake")
    found, _ = table("awake", stop=strike.stop_ns(strikes) * 1e-9 - 1e-9)
    with pytest.raises(strike.BenchError, match="stopped"):
        strike.figures(found, strikes, "awake")


def test_missing_waveform_fails():
    found, strikes = table("awake")
    del found["v(xarray.xcell_7_8.s1)"]
    with pytest.raises(strike.BenchError, match="xcell_7_8"):
        strike.figures(found, strikes, "awake")


@pytest.mark.parametrize("first, second", [(0.5e-9, 1.5e-9), (1.5e-9, 0.5e-9)])
def test_worst_of_two_cases_in_both_orders(first, second):
    one, other = start_of("awake", "awake_q1_qb"), start_of("retention", "retention_q0_pair")
    awake = recoveries("awake", changes={("awake_q1_qb", "qb"): ramp(0.0, 0.6, one, one + first / 0.8)})
    retention = recoveries("retention", changes={("retention_q0_pair", "q"): ramp(0.0, 0.6, other, other + second / 0.8)})
    lines = strike.report(awake | retention, {"awake": 0.0, "retention": 0.0}, {"awake": 0.0, "retention": 0.0}, 60.0, 100)
    figures = dict(line.rsplit(" = ", 1) for line in lines)
    assert float(figures["recovery_ns"]) == pytest.approx(max(first, second) * 1e9, abs=1e-3)
    assert float(figures["case awake_q1_qb"]) == pytest.approx(first * 1e9, abs=1e-3)
    assert float(figures["case retention_q0_pair"]) == pytest.approx(second * 1e9, abs=1e-3)
    assert float(figures["qs0_recovery_ns"]) == pytest.approx(kick_recovery(0.0) * 1e9, abs=1e-3)


def test_stretch_case_is_kept_apart():
    start = start_of("awake", "awake_q0_qs0")
    awake = recoveries("awake", changes={("awake_q0_qs0", "q"): ramp(0.0, 0.6, start, start + 1e-9)})
    lines = strike.report(awake | recoveries("retention"), {"awake": 0.0, "retention": 0.1},
                          {"awake": 0.0, "retention": 0.0}, 60.0, 100)
    figures = dict(line.rsplit(" = ", 1) for line in lines)
    assert float(figures["qs0_recovery_ns"]) == pytest.approx(0.8, abs=1e-3)
    assert float(figures["recovery_ns"]) == pytest.approx(kick_recovery(0.0) * 1e9, abs=1e-3)
    assert float(figures["vssa_retention_mv"]) == pytest.approx(100.0)


def test_report_needs_every_case():
    found = recoveries("awake")
    with pytest.raises(strike.BenchError):
        strike.report(found, {"awake": 0.0, "retention": 0.0}, {"awake": 0.0, "retention": 0.0}, 1.0, 1)


# ------------------------------------------------------------------------------
# Files and logs
# ------------------------------------------------------------------------------

def test_operating_points_must_agree():
    assert strike.same_start([0.2140, 0.2144], "retention") == 0.2140
    for levels in ([0.2140, 0.2160], [0.2160, 0.2140]):
        with pytest.raises(strike.BenchError, match="differs"):
            strike.same_start(levels, "retention")


def test_log_errors_fail():
    assert not strike.FAILED.search("Circuit: * simgard strike awake\nNo. of Data Rows : 812\n")
    for text in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small", "Note: Transient op started"):
        assert strike.FAILED.search("Circuit\n" + text + "\n")


def test_wrdata_file_is_read(tmp_path):
    path = tmp_path / "awake.txt"
    path.write_text(" time v(VDDA) v(VSSA)\n 0.0 1.2 0.0\n 1e-9 1.2 0.001\n")
    found = strike.read_table(path)
    assert found["v(vssa)"] == [0.0, 0.001]


def test_missing_file_fails(tmp_path):
    with pytest.raises(strike.BenchError):
        strike.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", " time v(vdda)\n 0.0 1.2\n 1e-9 1.x2\n", " time v(vdda)\n 0.0 1.2\n 1e-9\n",
                                  " time v(vdda)\n 0.0 nan\n 1e-9 1.2\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "awake.txt"
    path.write_text(text)
    with pytest.raises(strike.BenchError):
        strike.read_table(path)
