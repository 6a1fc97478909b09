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
    assert regulator.phase_margin(None, -60.0) == 0.0
    assert regulator.phase_margin(1e6, None) == 0.0
    assert regulator.phase_margin(1e6, float("nan")) == 0.0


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
