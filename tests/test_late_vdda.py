# ==============================================================================
# test_late_vdda.py : schedule, deck and figures of the late-VDDA bench
# ==============================================================================

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import late_vdda as bench  # noqa: E402
import macro  # noqa: E402

VDD = 1.2


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def grid(stop_ns, step_ns=0.05):
    return [n * step_ns * 1e-9 for n in range(int(round(stop_ns / step_ns)) + 1)]


def pulses(times, windows, level=VDD, edge_ns=0.1):
    """A waveform at 0 V, at level inside each (rise, fall) window in ns, with linear edges."""
    values = []
    for time in times:
        now, value = time * 1e9, 0.0
        for rise, fall in windows:
            if rise <= now <= fall:
                value = level * min(1.0, (now - rise) / edge_ns, (fall - now) / edge_ns + 1.0)
        values.append(max(0.0, min(level, value)))
    return values


def phase_table(stop_ns, windows):
    """Every phase output of bench.IDLE with its own windows (default none)."""
    times = grid(stop_ns)
    table = {"time": times}
    for name in bench.IDLE:
        table[name] = pulses(times, windows.get(name, []))
    return table


# ------------------------------------------------------------------------------
# Schedule and deck
# ------------------------------------------------------------------------------

def test_accesses_run_through_vdda_low_and_the_checked_ones_come_after_vdda():
    found = bench.schedule()
    cycles = [cycle for cycle, _ in found]
    edge = macro.Timing([]).edge
    low = [cycle for cycle in cycles if edge(cycle) < bench.VDDA_RISE_NS]
    assert low == list(range(1, low[-1] + 1, bench.SPARSE_EVERY)) and len(low) >= 20
    assert cycles[len(low):] == list(range(cycles[len(low)], cycles[-1] + 1))
    assert edge(cycles[len(low)]) - bench.VDDA_RISE_NS < macro.PERIOD_NS
    assert [step for _, step in found[-len(bench.CHECKED):]] == bench.CHECKED
    first = macro.Timing([]).edge(cycles[-len(bench.CHECKED)])
    assert first >= bench.VDDA_RISE_NS + bench.VDDA_EDGE_NS + bench.SETTLE_NS > first - macro.PERIOD_NS
    early = [step for cycle, step in found if macro.Timing([]).edge(cycle) < bench.VDDA_RISE_NS]
    assert any(step["write"] for step in early) and any(not step["write"] for step in early)


def test_first_checked_cycle_on_and_off_an_edge():
    assert bench.first_checked_cycle(1000.0, 100.0, 20.0) == 111
    assert bench.first_checked_cycle(1000.0, 100.0, 25.0) == 112


def test_checked_reads_move_dout_after_the_first():
    reads = [step["data"] for step in bench.CHECKED if not step["write"]]
    assert reads == [0x00, 0xFF, 0x00]
    written = {}
    for step in bench.CHECKED:
        if step["write"]:
            written[step["word"]] = step["data"]
        else:
            assert written[step["word"]] == step["data"]


def test_stimulus_enables_every_access_and_holds_the_data():
    timing = bench.LateTiming([(1, macro.access(True, 31, 0xA5)), (2, macro.access(False, 30)), (3, macro.access(True, 1, 0x0F))])
    levels = bench.stimulus(timing)
    assert levels["RST_N"] == [0, 1, 1, 1, 1]
    assert levels["EN"] == [0, 1, 1, 1, 0]
    assert levels["WE"] == [0, 1, 0, 1, 1]
    assert [levels[f"ADDR{bit}"][2] for bit in range(5)] == [0, 1, 1, 1, 1]
    assert [levels[f"DIN{bit}"][2] for bit in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    assert [levels[f"DIN{bit}"][4] for bit in range(8)] == [1, 1, 1, 1, 0, 0, 0, 0]


def test_schedule_that_goes_back_fails():
    with pytest.raises(macro.BenchError):
        bench.LateTiming([(2, macro.access(True, 31)), (1, macro.access(False, 31))])
    with pytest.raises(macro.BenchError):
        bench.LateTiming([(0, macro.access(True, 31))])


def test_deck_ramps_vdda_and_starts_near_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    path, timing = bench.deck("header.spice", "cells.spice", tmp_path)
    text = path.read_text()
    assert "Vvdda vdda 0 PWL(0 0 1000.000n 0 1100.000n {vdda})" in text
    assert not re.search(r"^\.ic .*\{vdda\}", text, re.M)
    assert "v(xdut.rblr)=0.01" in text and "v(xdut.xcolumn.set_n7)={vdd}" in text
    assert f"tran 1n {timing.stop():.3f}n uic" in text
    for command in ("save", f"wrdata {bench.NAME}.txt"):
        line = next(line for line in text.split("\n") if line.startswith(command + " "))
        assert all(probe in line.split() for probe in bench.EXTRA_PROBES) and "v(dout7)" in line
    assert len(re.findall(r"^V\w+_src ", text, re.M)) == 1 + 17
    enable = next(line for line in text.split("\n") if line.startswith("Ven_src"))
    cycles = [cycle for cycle, _ in bench.schedule()]
    runs = 1 + sum(later != earlier + 1 for earlier, later in zip(cycles, cycles[1:]))
    assert enable.count("{vdd*1}") == 2 * runs and enable.count("{vdd*0}") == 2 * runs + 1 and enable.endswith(f"{timing.edge(timing.cycles - 1) - 5 + 0.1:.3f}n {{vdd*0}})")


def test_deck_that_changed_shape_fails():
    text = "Vvdda vdda 0 {vdda}\nVclk_src clk_src 0 0\n.ic v(x)={vdda}\ntran 1n 60n uic\nsave v(a)\nwrdata late_vdda.txt v(a)\n"
    timing = bench.LateTiming([(1, macro.access(True, 31))])
    with pytest.raises(macro.BenchError, match="drives the inputs"):
        bench.late_deck(text, timing)
    with pytest.raises(macro.BenchError, match="Vvdda"):
        bench.late_deck(text.replace("Vvdda vdda 0 {vdda}", "Vvdda vdda 0 1.2"), timing)


# ------------------------------------------------------------------------------
# Hung and missed accesses
# ------------------------------------------------------------------------------

def test_deadlines_stop_at_the_rise_while_vdda_is_low():
    assert bench.deadlines([980.0, 990.0, 1000.0, 1010.0], 1020.0, 995.0) == [990.0, 995.0, 1010.0, 1020.0]


def test_an_access_left_high_is_hung_and_an_idle_one_is_not():
    table = phase_table(40.0, {"v(xdut.pch_n)": [(10.3, 13.0), (20.3, 40.0)], "v(xdut.wlen)": [(10.8, 11.6), (20.8, 40.0)],
                               "v(xdut.read)": [(10.6, 12.5)]})
    assert bench.hung(table, [10.0, 20.0], [20.0, 30.0], VDD) == [(20.0, ["PCH_N", "WLEN"])]
    assert bench.hung(table, [20.0, 10.0], [30.0, 20.0], VDD) == [(20.0, ["PCH_N", "WLEN"])]


def test_a_line_that_falls_only_after_the_idle_instant_is_hung():
    table = phase_table(30.0, {"v(xdut.sae)": [(11.0, 19.7)]})
    assert bench.hung(table, [10.0], [20.0], VDD) == [(10.0, ["SAE"])]
    assert bench.hung(table, [10.0], [20.5], VDD) == []


def test_swapped_edges_are_hung():
    table = phase_table(30.0, {"v(xdut.pch_n)": [(0.0, 10.2), (19.0, 30.0)], "v(xdut.wden)": [(0.0, 10.5), (18.0, 30.0)]})
    assert bench.hung(table, [10.0], [20.0], VDD) == [(10.0, ["PCH_N", "WDEN"])]


def test_a_run_that_stopped_early_is_hung():
    table = phase_table(25.0, {})
    assert bench.hung(table, [10.0, 20.0], [20.0, 30.0], VDD) == [(20.0, ["end of run"])]


def test_no_time_to_go_idle_fails():
    with pytest.raises(macro.BenchError):
        bench.hung(phase_table(30.0, {}), [10.0], [10.4], VDD)


def test_missing_phase_waveform_fails():
    table = phase_table(30.0, {})
    del table["v(xdut.read)"]
    with pytest.raises(macro.BenchError, match="read"):
        bench.hung(table, [10.0], [20.0], VDD)


def test_access_that_never_starts_is_missed():
    table = phase_table(40.0, {"v(xdut.pch_n)": [(10.3, 13.0), (30.3, 33.0)]})
    assert bench.missed(table, [10.0, 20.0, 30.0], [20.0, 30.0, 40.0], VDD) == [20.0]
    table["v(xdut.pch_n)"] = pulses(table["time"], [(10.3, 13.0), (30.3, 33.0)], level=0.7 * VDD)
    assert bench.missed(table, [10.0, 20.0, 30.0], [20.0, 30.0, 40.0], VDD) == [10.0, 20.0, 30.0]


# ------------------------------------------------------------------------------
# Late reads
# ------------------------------------------------------------------------------

def read_table(stop_ns, dout_windows, sense_ns, set_fall_ns=None, reset_fall_ns=None):
    times = grid(stop_ns)
    table = {"time": times}
    for bit in range(8):
        table[f"v(dout{bit})"] = pulses(times, dout_windows.get(bit, []))
    table["v(xdut.xcolumn.sae_drive)"] = pulses(times, [(sense_ns, sense_ns + 1.0)])
    table["v(xdut.xcolumn.set_n7)"] = [VDD - value for value in pulses(times, [(set_fall_ns, set_fall_ns + 1.0)] if set_fall_ns else [])]
    table["v(xdut.xcolumn.reset_n7)"] = [VDD - value for value in pulses(times, [(reset_fall_ns, reset_fall_ns + 1.0)] if reset_fall_ns else [])]
    return table


def test_right_read_has_no_errors_and_a_wrong_bit_is_counted():
    steps = [macro.access(True, 31, 0xFF), macro.access(False, 31, 0xFF)]
    table = read_table(30.0, {bit: [(13.0, 30.0)] for bit in range(8)}, 12.0, set_fall_ns=12.2)
    assert bench.late_read_errors(table, steps, [10.0, 10.0], VDD)[0] == 0
    table = read_table(30.0, {bit: [(13.0, 30.0)] for bit in range(8) if bit != 3}, 12.0, set_fall_ns=12.2)
    assert bench.late_read_errors(table, steps, [10.0, 10.0], VDD)[:2] == (1, [(31, 3)])


def test_read_of_the_other_value_is_wrong_in_every_bit():
    steps = [macro.access(False, 31, 0x00)]
    table = read_table(30.0, {bit: [(13.0, 30.0)] for bit in range(8)}, 12.0, set_fall_ns=12.2)
    errors, wrong, undecided = bench.late_read_errors(table, steps, [10.0], VDD)
    assert errors == 9 and len(wrong) == 8 and undecided == [31]


def test_read_that_only_keeps_dout_needs_its_amplifier():
    steps = [macro.access(False, 30, 0x00)]
    assert bench.late_read_errors(read_table(30.0, {}, 12.0, reset_fall_ns=12.2), steps, [10.0], VDD)[0] == 0
    assert bench.late_read_errors(read_table(30.0, {}, 12.0), steps, [10.0], VDD)[2] == [30]


def test_read_past_the_end_of_the_run_is_wrong():
    steps = [macro.access(False, 31, 0xFF)]
    errors, wrong, _ = bench.late_read_errors(read_table(15.0, {bit: [(13.0, 15.0)] for bit in range(8)}, 12.0, set_fall_ns=12.2),
                                              steps, [10.0], VDD)
    assert len(wrong) == 8 and errors == 8


def test_missing_dout_or_amplifier_waveform_fails():
    steps = [macro.access(False, 31, 0xFF)]
    for name in ("v(dout5)", "v(xdut.xcolumn.reset_n7)"):
        table = read_table(30.0, {}, 12.0)
        del table[name]
        with pytest.raises(macro.BenchError):
            bench.late_read_errors(table, steps, [10.0], VDD)


def test_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "late_vdda.txt"
    path.write_text("time v(xdut.pch_n)\n0 0\n1e-9 garbled\n")
    with pytest.raises(macro.BenchError):
        macro.read_table(path)
    path.write_text("time v(xdut.pch_n)\n0 0\n1e-9\n")
    with pytest.raises(macro.BenchError):
        macro.read_table(path)
    with pytest.raises(macro.BenchError):
        macro.read_table(tmp_path / "absent.txt")


def test_figures_need_a_read_after_vdda_settles():
    timing = bench.LateTiming([(1, macro.access(True, 31, 0xFF)), (2, macro.access(False, 31, 0xFF))])
    table = phase_table(40.0, {})
    with pytest.raises(macro.BenchError, match="no read after VDDA"):
        bench.figures(table, timing, VDD)
