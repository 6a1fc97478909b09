# ==============================================================================
# test_macro.py : patterns and figures of the macro benches
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro  # noqa: E402


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

def complement_of_first_read(steps):
    return next(step["data"] for step in steps if not step["write"]) ^ 0xFF


@pytest.mark.parametrize("bench", ["function", "unique"])
def test_every_read_moves_dout(bench):
    for name, steps, initial, _ in macro.parts(bench):
        assert all(macro.observable(steps, complement_of_first_read(steps))), name


def test_checkerboard_is_physical():
    # cell (row, column) holds (row + column) mod 2; bit b of word w is column 2b + w0 of row w >> 1
    assert macro.checkerboard(0) == 0x00
    assert macro.checkerboard(1) == 0xFF
    assert macro.checkerboard(2) == 0xFF
    assert macro.checkerboard(3) == 0x00
    assert macro.checkerboard(3, inverse=True) == 0xFF
    assert macro.location(5) == (2, [1, 3, 5, 7, 9, 11, 13, 15])


def test_checkerboard_parts_cover_128_accesses_and_every_word():
    parts = [part for part in macro.parts("function") if part[0].startswith("pattern")]
    writes = [step for _, steps, _, _ in parts for step in steps if step["write"]]
    reads = [step for _, steps, _, _ in parts for step in steps[1:] if not step["write"]]
    assert len(writes) + len(reads) == 128
    assert sorted(step["word"] for step in writes) == sorted(list(range(32)) * 2)
    assert sorted(step["word"] for step in reads) == sorted(list(range(32)) * 2)


def test_parts_start_from_the_opposite_data():
    for name, steps, initial, _ in macro.parts("function") + macro.parts("unique"):
        first_write = {}
        for step in steps:
            if step["write"]:
                first_write.setdefault(step["word"], step["data"])
        for word, data in first_write.items():
            assert initial[word] == data ^ 0xFF, (name, word)


def test_wake_reads_every_word_from_the_checkerboard():
    (name, steps, initial, retention), = [part for part in macro.parts("function") if part[3]]
    assert sorted({step["word"] for step in steps}) == list(range(32))
    assert not any(step["write"] for step in steps)
    assert initial == {word: macro.checkerboard(word) for word in range(32)}


def test_unique_bytes_differ():
    data = macro.unique_data()
    assert len(data) == 32 and len(set(data)) == 32


def test_no_two_data_bits_share_a_sequence():
    data = macro.unique_data()
    sequences = [tuple(value >> bit & 1 for value in data) for bit in range(8)]
    assert len(set(sequences)) == 8


def test_unique_run_writes_and_reads_all_32_words():
    parts = macro.parts("unique")
    written = sorted(step["word"] for _, steps, _, _ in parts for step in steps if step["write"])
    read = {step["word"] for _, steps, _, _ in parts for step in steps if not step["write"]}
    assert written == list(range(32)) and read == set(range(32))


def test_unknown_bench_fails():
    with pytest.raises(macro.BenchError):
        macro.parts("nokit")


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_inputs_move_half_a_period_before_their_edge():
    steps = [macro.access(True, 5, 0xA5)]
    timing = macro.Timing(steps)
    levels = macro.stimulus(timing, False)
    assert levels["EN"][timing.first] == 1 and levels["EN"][timing.first - 1] == 0
    assert [levels[f"ADDR{n}"][timing.first] for n in range(5)] == [1, 0, 1, 0, 0]
    assert [levels[f"DIN{n}"][timing.first] for n in range(8)] == [1, 0, 1, 0, 0, 1, 0, 1]
    text = macro.pwl(levels["EN"], timing, "vdd")
    rise = timing.edge(timing.first) - macro.PERIOD_NS / 2
    assert f"{rise:.3f}n {{vdd*0}} {rise + macro.EDGE_NS:.3f}n {{vdd*1}}" in text


def test_sleep_falls_a_period_before_the_first_access():
    steps = [macro.access(False, 0)]
    timing = macro.Timing(steps, sleep_cycles=2)
    levels = macro.stimulus(timing, True)
    assert levels["SLEEP"][0] == 1
    last_high = max(cycle for cycle, level in enumerate(levels["SLEEP"]) if level)
    fall = timing.edge(last_high + 1) - macro.PERIOD_NS / 2
    assert timing.edge(timing.first) - fall >= macro.PERIOD_NS


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def dout_table(tmp_path, words, edges, vdd=1.2, delay_ns=2.0):
    """DOUT moves to each word delay_ns after its edge."""
    times, rows, level = [0.0], [], words[0] ^ 0xFF
    points = [(0.0, level)]
    for word, edge in zip(words, edges):
        points += [((edge + delay_ns) * 1e-9, level), ((edge + delay_ns + 0.1) * 1e-9, word)]
        level = word
    points.append(((edges[-1] + 20) * 1e-9, level))
    for time, value in points:
        rows.append([time] + [vdd * (value >> bit & 1) for bit in range(8)] + [-1e-3, 0.0])
    path = tmp_path / "run.txt"
    write_table(path, ["time"] + [f"v(dout{bit})" for bit in range(8)] + ["i(vvdd)", "i(vvdda)"], rows)
    return macro.read_table(path)


def test_reads_right_give_no_errors(tmp_path):
    steps = [macro.access(False, 0, 0x5A), macro.access(False, 1, 0xA5)]
    table = dout_table(tmp_path, [0x5A, 0xA5], [10.0, 20.0])
    assert macro.read_errors(table, steps, [10.0, 20.0], 1.2) == (0, [])


def test_missing_read_counts_every_bit(tmp_path):
    steps = [macro.access(False, 0, 0x5A), macro.access(False, 1, 0xA5)]
    table = dout_table(tmp_path, [0x5A, 0x5A], [10.0, 20.0])
    errors, wrong = macro.read_errors(table, steps, [10.0, 20.0], 1.2)
    assert errors == 8 and {word for word, _ in wrong} == {1}


def test_late_read_is_wrong(tmp_path):
    # data that arrives after the sample instant is a missed read
    steps = [macro.access(False, 0, 0x0F)]
    table = dout_table(tmp_path, [0x0F], [10.0], delay_ns=macro.SAMPLE_NS + 0.5)
    assert macro.read_errors(table, steps, [10.0], 1.2)[0] == 8


def test_half_level_is_wrong(tmp_path):
    steps = [macro.access(False, 0, 0xFF)]
    table = dout_table(tmp_path, [0xFF], [10.0], vdd=0.6)
    assert macro.read_errors(table, steps, [10.0], 1.2)[0] == 8


def test_energy_of_a_known_current(tmp_path):
    # 1 mA from 1.2 V and 0.5 mA from 1.0 V for 10 ns: 12 pJ + 5 pJ
    path = tmp_path / "energy.txt"
    write_table(path, ["time", "i(vvdd)", "i(vvdda)"], [[0.0, -1e-3, -0.5e-3], [30e-9, -1e-3, -0.5e-3]])
    table = macro.read_table(path)
    assert macro.energy(table, 10.0, 20.0, 1.2, 1.0) == pytest.approx((12e-12, 5e-12), rel=1e-6)
    assert macro.energy(table, 10.0, 20.0, 1.0, 1.2) == pytest.approx((10e-12, 6e-12), rel=1e-6)


def test_energy_follows_a_ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    write_table(path, ["time", "i(vvdd)", "i(vvdda)"], [[0.0, 0.0, 0.0], [10e-9, -2e-3, 0.0]])
    # the mean current over 5..10 ns is 1.5 mA
    assert macro.energy(macro.read_table(path), 5.0, 10.0, 1.0, 1.0) == pytest.approx((7.5e-12, 0.0), rel=1e-6)


def test_energy_window_outside_the_run_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, ["time", "i(vvdd)", "i(vvdda)"], [[0.0, 0.0, 0.0], [10e-9, 0.0, 0.0]])
    with pytest.raises(macro.BenchError):
        macro.energy(macro.read_table(path), 5.0, 20.0, 1.0, 1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(macro.BenchError):
        macro.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(dout0)\n0 1.2\n1e-9 nokit\n")
    with pytest.raises(macro.BenchError):
        macro.read_table(path)
    path.write_text("time v(dout0)\n0 1.2 3\n")
    with pytest.raises(macro.BenchError):
        macro.read_table(path)


def test_sample_outside_the_run_fails():
    with pytest.raises(macro.BenchError):
        macro.value_at([0.0, 1e-9], [0.0, 1.0], 2e-9)


def test_interpolation_known_answer():
    assert macro.value_at([0.0, 1e-9, 3e-9], [0.0, 1.0, 0.0], 2e-9) == pytest.approx(0.5)


def retention_points(tmp_path, initial, vssa, vdda, flip=None):
    lines = [f"vssa = {vssa:e}", "n.xarray.xcell_0_0.xn1.nsg13_lv_nmos#gp = 1.0e+00"]
    for (row, column), state in sorted(macro.cell_states(initial).items()):
        for node, value in state.items():
            level = vdda if value else vssa
            if (row, column, node) == flip:
                level = vssa + vdda - level
            lines.append(f"xarray.xcell_{row}_{column}.{node} = {level:e}")
    path = tmp_path / "op.txt"
    path.write_text("\n".join(lines) + "\n")
    return macro.read_points(path)


def test_retention_levels_follow_the_operating_point(tmp_path):
    initial = {word: macro.checkerboard(word) for word in range(32)}
    vssa, levels = macro.retention_levels(retention_points(tmp_path, initial, 0.42, 1.32), initial, 1.32)
    assert vssa == pytest.approx(0.42)
    # cell (0, 1) holds (0 + 1) mod 2 = 1 on Q
    assert float(levels[(0, 1)]["q"]) == pytest.approx(1.32) and float(levels[(0, 1)]["qb"]) == pytest.approx(0.42)
    assert float(levels[(0, 0)]["q"]) == pytest.approx(0.42) and float(levels[(0, 0)]["s0"]) == pytest.approx(1.32)


def test_retention_levels_find_a_flipped_cell(tmp_path):
    initial = {word: macro.checkerboard(word) for word in range(32)}
    points = retention_points(tmp_path, initial, 0.42, 1.32, flip=(3, 4, "s1"))
    with pytest.raises(macro.BenchError):
        macro.retention_levels(points, initial, 1.32)


def test_retention_levels_need_vssa(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("xarray.xcell_0_0.q = 0.0\n")
    with pytest.raises(macro.BenchError):
        macro.retention_levels(macro.read_points(path), {0: 0}, 1.2)


def test_garbled_points_fail(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vssa = 0.1\nnokit\n")
    with pytest.raises(macro.BenchError):
        macro.read_points(path)
    path.write_text("vssa = nokit\n")
    with pytest.raises(macro.BenchError):
        macro.read_points(path)
    with pytest.raises(macro.BenchError):
        macro.read_points(tmp_path / "absent.txt")


def test_state_check_finds_a_lost_cell(tmp_path):
    initial = {word: macro.checkerboard(word) for word in range(32)}
    names, high, low = ["time"], [0.0], [0.0]
    for (row, column), state in sorted(macro.cell_states(initial).items()):
        names.append(f"v(xdut.xarray.xcell_{row}_{column}.q)")
        level = 1.2 if state["q"] else 0.0
        high.append(level)
        low.append(level)
    high[0], low[0] = 0.0, 20e-9
    path = tmp_path / "cells.txt"
    write_table(path, names, [high, low])
    macro.check_states(macro.read_table(path), initial, 10e-9, 1.2, 0.0)
    low[names.index("v(xdut.xarray.xcell_5_2.q)")] = 0.6
    write_table(path, names, [high, low])
    with pytest.raises(macro.BenchError):
        macro.check_states(macro.read_table(path), initial, 15e-9, 1.2, 0.0)


def test_array_leakage_sums_vdda_and_bitlines():
    # 100 nA from VDDA and 10 nA from each of 32 bitlines over 256 bits
    points = {"vvdda#branch": -100e-9} | {f"v{line}{column}#branch": -10e-9 for line in ("bl", "blb") for column in range(16)}
    assert macro.array_leakage(points) == pytest.approx(420e-9 / 256)
    points["vvdda#branch"] = 100e-9
    assert macro.array_leakage(points) == pytest.approx(220e-9 / 256)


def test_array_leakage_needs_every_bitline():
    points = {"vvdda#branch": -100e-9} | {f"vbl{column}#branch": -10e-9 for column in range(16)}
    with pytest.raises(macro.BenchError):
        macro.array_leakage(points)


def test_peak_finds_the_largest_value_inside_the_window(tmp_path):
    path = tmp_path / "vssa.txt"
    write_table(path, ["time", "v(xdut.vssa)"], [[0.0, 0.5], [10e-9, 0.01], [12e-9, 0.03], [14e-9, 0.02], [30e-9, 0.9]])
    table = macro.read_table(path)
    assert macro.peak(table, "v(xdut.vssa)", 10.0, 14.0) == pytest.approx(0.03)
    # unequal values in both orders: the later and the earlier maximum are both found
    write_table(path, ["time", "v(xdut.vssa)"], [[0.0, 0.0], [11e-9, 0.04], [13e-9, 0.02], [30e-9, 0.0]])
    assert macro.peak(macro.read_table(path), "v(xdut.vssa)", 10.0, 20.0) == pytest.approx(0.04)
    write_table(path, ["time", "v(xdut.vssa)"], [[0.0, 0.0], [11e-9, 0.02], [13e-9, 0.04], [30e-9, 0.0]])
    assert macro.peak(macro.read_table(path), "v(xdut.vssa)", 10.0, 20.0) == pytest.approx(0.04)


def test_a_failing_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* deliberately broken deck\nR1 a 0 1k\nXnokit a 0 nokit_cell\n.control\ntran 1n 2n\n.endc\n.end\n")
    with pytest.raises(macro.BenchError):
        macro.simulate(deck, 1)


def test_a_working_deck_reports_its_cpu_time(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    text, cpu = macro.simulate(deck, 1)
    assert "v(b) = 5.000000e-01" in text and cpu >= 0.0
