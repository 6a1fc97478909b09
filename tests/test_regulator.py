# ==============================================================================
# test_regulator.py : figures of the VSSA clamp benches
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro  # noqa: E402
import regulator  # noqa: E402


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_phase_margin_from_lag():
    assert regulator.phase_margin(1e6, -120.0) == pytest.approx(60.0)
    assert regulator.phase_margin(1e6, -30.0) == pytest.approx(150.0)


def test_no_unity_crossing_fails():
    for unity, phase in ((None, -60.0), (float("nan"), -60.0), (1e6, None), (1e6, float("nan"))):
        with pytest.raises(regulator.BenchError):
            regulator.phase_margin(unity, phase)


# what ngspice 45 writes when the loop gain never falls through 1
NO_CROSSING_LOG = """No. of Data Rows : 161

Error: measure  unity_hz  when(WHEN) : out of interval

Error: measure  phase_deg  find(FIND) : bad syntax of WHEN
 meas ac unity_hz when gain=1 fall=1 failed!

 meas ac phase_deg find phase at=unity_hz failed!
"""


def test_loop_log_with_a_crossing_gives_its_margin():
    log = "unity_hz            =  6.600000e+03\nphase_deg           =  -7.690000e+01\n"
    unity, margin = regulator.loop_margin(log)
    assert unity == pytest.approx(6.6e3)
    assert margin == pytest.approx(103.1)
    _, lagging = regulator.loop_margin(log.replace("-7.690000e+01", "-1.669000e+02"))
    assert lagging == pytest.approx(13.1)


def test_loop_log_without_a_crossing_stops_the_bench():
    with pytest.raises(regulator.BenchError, match="no unity crossing"):
        regulator.loop_margin(NO_CROSSING_LOG)
    with pytest.raises(regulator.BenchError):
        regulator.loop_margin("unity_hz = failed\nphase_deg = failed\n")
    assert macro.FAILED.search(NO_CROSSING_LOG)


def test_failed_measurement_reads_as_none():
    log = "unity_hz            =  1.234000e+06\nphase_deg = failed\n"
    assert regulator.measured(log, "unity_hz") == pytest.approx(1.234e6)
    assert regulator.measured(log, "phase_deg") is None
    assert regulator.measured(log, "gain") is None


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def ramp(rate, final, start=1e-7, stop=2e-5, step=1e-8):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [min(final, max(0.0, (time - start) * rate)) for time in times]


def test_settle_time_of_a_ramp():
    # 0.4 V at 0.2 V/us reaches 0.39 V after 1.95 us
    times, values = ramp(0.2e6, 0.4)
    assert regulator.settle_time(times, values, 1e-7, 0.4, 0.01) == pytest.approx(1.95e-6, rel=0.01)
    times, values = ramp(0.1e6, 0.4)
    assert regulator.settle_time(times, values, 1e-7, 0.4, 0.01) == pytest.approx(3.9e-6, rel=0.01)


def test_settle_counts_the_last_exit():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    values = [0.0, 0.4, 0.2, 0.4, 0.4]
    assert regulator.settle_time(times, values, 0.0, 0.4, 0.01) == pytest.approx(2e-6)


def test_unsettled_and_missing_waveforms():
    times, values = ramp(0.01e6, 0.4)
    assert regulator.settle_time(times, values, 1e-7, 0.4, 0.01) is None
    with pytest.raises(regulator.BenchError):
        regulator.settle_time([], [], 0.0, 0.4, 0.01)


# ------------------------------------------------------------------------------
# Operating point handed to the macro decks
# ------------------------------------------------------------------------------

def test_switch_levels_keep_only_the_switch_nodes():
    points = {"vssa": 0.4, "xretention.ref": 0.3, "xretention.xcref.1": 1.32, "xarray.xcell_0_0.q": 0.4,
              "xretention.xpclamp.nsg13_lv_pmos#gp": 1e-9, "xretention.xrbias1.dt": 0.0, "xretention.bias1": 0.19}
    assert macro.switch_levels(points) == {"ref": 0.3, "xcref.1": 1.32}


def test_settle_band_narrows_for_a_small_move():
    assert regulator.settle_band(0.0, 0.4) == pytest.approx(0.01)
    assert regulator.settle_band(0.0, 0.006) == pytest.approx(0.003)
    assert regulator.settle_band(0.4, 0.0) == pytest.approx(0.01)
    with pytest.raises(regulator.BenchError):
        regulator.settle_band(0.2, 0.2)


# ------------------------------------------------------------------------------
# Windows, least values and ringing
# ------------------------------------------------------------------------------

def test_least_after_includes_the_interpolated_start():
    times, values = [0.0, 1e-6, 2e-6, 3e-6], [0.9, 0.7, 0.85, 0.88]
    assert regulator.least_after(times, values, 0.5e-6) == pytest.approx(0.7)
    assert regulator.least_after(times, values, 1.5e-6) == pytest.approx(0.775)
    assert regulator.least_after(times, values, 2e-6, 3e-6) == pytest.approx(0.85)


def test_least_after_in_both_orders():
    times = [0.0, 1e-6, 2e-6]
    assert regulator.least_after(times, [0.9, 0.8, 0.85], 0.0) == pytest.approx(0.8)
    assert regulator.least_after(times, [0.85, 0.8, 0.9], 0.0) == pytest.approx(0.8)


def test_window_outside_the_run_fails():
    with pytest.raises(regulator.BenchError):
        regulator.least_after([0.0, 1e-6], [0.9, 0.8], 2e-6)
    with pytest.raises(regulator.BenchError):
        regulator.least_after([], [], 0.0)
    with pytest.raises(regulator.BenchError):
        regulator.least_after([0.0, 1e-6], [0.9], 0.0)


def test_ringing_of_a_rising_and_a_falling_approach():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    # rises from 0.2 towards 0.4, passes it by 30 mV
    assert regulator.ringing(times, [0.2, 0.35, 0.43, 0.41, 0.4], 0.0, 4e-6, 0.4) == pytest.approx(0.03)
    # falls from 0.4 towards 0.3, passes it by 20 mV
    assert regulator.ringing(times, [0.4, 0.33, 0.28, 0.29, 0.3], 0.0, 4e-6, 0.3) == pytest.approx(0.02)
    # a monotonic approach does not ring, nor does a dip on the near side
    assert regulator.ringing(times, [0.2, 0.3, 0.25, 0.39, 0.4], 0.0, 4e-6, 0.4) == pytest.approx(0.0)


def test_a_decaying_kick_does_not_ring_and_a_swing_back_does():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6]
    # a step kicks VSSA from 5 mV to 22 mV above its new 7 mV level, then decays onto it
    assert regulator.ringing(times, [0.005, 0.022, 0.012, 0.008, 0.007], 0.0, 4e-6, 0.007) == pytest.approx(0.0)
    # the same kick swinging back 6 mV below the level
    assert regulator.ringing(times, [0.005, 0.022, 0.001, 0.008, 0.007], 0.0, 4e-6, 0.007) == pytest.approx(0.006)


# ------------------------------------------------------------------------------
# Worst of several runs
# ------------------------------------------------------------------------------

def test_worst_margin_in_both_orders():
    assert regulator.worst_margin({1.08: 62.0, 1.32: 48.0}) == pytest.approx(48.0)
    assert regulator.worst_margin({1.08: 48.0, 1.32: 62.0}) == pytest.approx(48.0)
    with pytest.raises(regulator.BenchError):
        regulator.worst_margin({})


def test_latest_settle_in_both_orders_and_unsettled():
    assert regulator.latest_settle([3.0, 7.5], 60.0) == pytest.approx(7.5)
    assert regulator.latest_settle([7.5, 3.0], 60.0) == pytest.approx(7.5)
    assert regulator.latest_settle([3.0, None], 60.0) == pytest.approx(60.0)
    with pytest.raises(regulator.BenchError):
        regulator.latest_settle([], 60.0)


# ------------------------------------------------------------------------------
# Cells after the power-up run
# ------------------------------------------------------------------------------

def cell_table(initial, vdda, vssa, middle=None):
    table = {"time": [0.0, 1e-6]}
    for (row, column), state in macro.cell_states(initial).items():
        for node in ("q", "qb"):
            level = vdda if state[node] else vssa
            if (row, column) == middle:
                level = (vdda + vssa) / 2
            table[f"v({macro.cell_node(row, column, node, '')})"] = [0.0, level]
    return table


def test_resolved_cells_pass_and_a_metastable_one_is_found():
    initial = {word: macro.checkerboard(word) for word in range(32)}
    assert regulator.unresolved_cells(cell_table(initial, 1.08, 0.2), initial, 1.08, 0.2) == []
    assert regulator.unresolved_cells(cell_table(initial, 1.08, 0.2, (5, 9)), initial, 1.08, 0.2) == [(5, 9)]


def test_missing_cell_waveform_fails():
    initial = {word: macro.checkerboard(word) for word in range(32)}
    table = cell_table(initial, 1.08, 0.2)
    del table["v(xarray.xcell_3_3.qb)"]
    with pytest.raises(regulator.BenchError):
        regulator.unresolved_cells(table, initial, 1.08, 0.2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_supply_is_set_inside_expressions_only():
    deck = "Vvdda vdda 0 {vdda}\n.nodeset v(xarray.xcell_0_0.q)={1*vdda}\nXretention sleep_n vssa vdda 0 retention_switch\n"
    out = regulator.at_supply(deck, 1.32)
    assert "Vvdda vdda 0 {1.32}" in out and "{1*1.32}" in out and "vssa vdda 0 retention_switch" in out


def test_step_levels_stay_inside_the_range():
    assert regulator.step_levels(1.32) == (1.32, pytest.approx(1.22))
    assert regulator.step_levels(1.2) == (1.2, pytest.approx(1.1))
    assert regulator.step_levels(1.08) == (1.08, pytest.approx(1.18))


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


def test_startup_deck_ramps_from_zero(bench_env):
    path, _ = regulator.startup_deck(bench_env)
    deck = path.read_text()
    assert "Vvdda vdda 0 PWL(0 0 1.0u {vdda})" in deck
    assert "Vsleep_n sleep_n 0 PWL(0 0 1.0u {vdda} 5.0u {vdda} 5.0001u 0)" in deck
    assert "Vbl7 bl7 0 PWL(0 0 1.0u {vdda})" in deck and "Vblb15 blb15 0 PWL(0 0 1.0u {vdda})" in deck
    assert ".nodeset" not in deck and " uic" in deck
    # the stored nodes of cell 0,1 (Q = 1) start 10 mV up, its MIM inner nodes too
    assert "v(xarray.xcell_0_1.q)=0.01" in deck and "v(xarray.xcell_0_1.xc1.1)=0.01" in deck
    assert "v(xarray.xcell_0_1.qb)=0 " in deck


def test_step_deck_moves_vdda_and_the_bitlines(bench_env):
    path, away, back, stop = regulator.step_deck(bench_env, 1.08)
    deck = path.read_text()
    wave = "PWL(0.0000u 1.08 1.0000u 1.08 1.0010u 1.18 201.0000u 1.18 201.0010u 1.08)"
    assert f"Vvdda vdda 0 {wave}" in deck and f"Vblb3 blb3 0 {wave}" in deck
    assert (away, back, stop) == (pytest.approx(1.0), pytest.approx(201.0), pytest.approx(401.0))
    assert "{vdda}" not in deck and ".nodeset" in deck and " uic" not in deck
