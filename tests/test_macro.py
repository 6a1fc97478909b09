# ==============================================================================
# test_macro.py : patterns and figures of the macro benches
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "macro"


# ------------------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["function", "unique"])
def test_every_read_moves_dout(bench):
    for name, steps, initial, _ in macro.parts(bench):
        assert all(macro.observable(steps, macro.dout_start(steps))), name


def test_dout_start_is_the_complement_of_the_first_read():
    steps = [macro.access(True, 3, 0x12), macro.access(False, 5, 0xA5), macro.access(False, 6, 0x0F)]
    assert macro.dout_start(steps) == 0x5A


def test_write_changes_finds_dout_moved_by_a_write():
    # edges at 10, 20, 30 ns: write, read of 0x0F, write; bit 6 jumps high during the last write
    steps = [macro.access(True, 1, 0xFF), macro.access(False, 2, 0x0F), macro.access(True, 3, 0x00)]
    times = [0.0, 19.5e-9, 19.6e-9, 35e-9, 35.1e-9, 40e-9]
    table = {"time": times}
    for bit in range(8):
        held_start = 0x30 >> bit & 1
        read = 0x0F >> bit & 1
        late = 1 if bit == 6 else read
        table[f"v(dout{bit})"] = [1.2 * level for level in (held_start, held_start, read, read, late, late)]
    assert macro.write_changes(table, steps, [10.0, 20.0, 30.0], 1.2, 0x30) == [(3, 6)]
    # against a start value that differs in bit 7, the first write is charged with that bit
    assert macro.write_changes(table, steps, [10.0, 20.0, 30.0], 1.2, 0xB0) == [(1, 7), (3, 6)]
    with pytest.raises(macro.BenchError):
        macro.write_changes(table, steps, [10.0, 20.0, 35.0], 1.2, 0x30)


def test_start_wrong_finds_the_bits_off_their_start_value():
    # bit 0 starts high and holds, bit 1 should start low but sits high, the rest low as they should
    table = {"time": [0.0, 20e-9]}
    for bit in range(8):
        table[f"v(dout{bit})"] = [1.2, 1.2] if bit in (0, 1) else [0.0, 0.0]
    assert macro.start_wrong(table, 0x01, 19.5, 1.2) == [1]
    assert macro.start_wrong(table, 0x03, 19.5, 1.2) == []
    assert macro.start_wrong(table, 0xFC, 19.5, 1.2) == [0, 1, 2, 3, 4, 5, 6, 7]
    with pytest.raises(macro.BenchError):
        macro.start_wrong(table, 0x01, 25.0, 1.2)


def test_output_latches_hold_the_start_value():
    cards = macro.output_latches(0x01)
    assert len(cards) == 8
    assert "v(xdut.xcolumn.xlatch0.q)={vdd}" in cards[0] and "v(xdut.xcolumn.xlatch0.qb)=0" in cards[0]
    assert "v(xdut.xcolumn.xlatch1.q)=0" in cards[1] and "v(xdut.xcolumn.xlatch1.qb)={vdd}" in cards[1]
    assert "v(dout0)={vdd}" in cards[0] and "v(dout1)=0" in cards[1]
    assert all("set_n" in card and "reset_n" in card for card in cards)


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
    reads = [step for _, steps, _, _ in parts for step in steps if not step["write"]]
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


def test_wake_reads_the_far_end_words_from_the_checkerboard():
    (name, steps, initial, retention), = [part for part in macro.parts("function") if part[3]]
    assert [step["word"] for step in steps] == [31, 29, 31]
    assert not any(step["write"] for step in steps)
    assert all(macro.observable(steps[1:], steps[0]["data"]))
    assert macro.checkerboard(29) ^ macro.checkerboard(31) == 0xFF
    assert initial == {word: macro.checkerboard(word) for word in range(32)}


def test_no_part_is_much_longer_than_another():
    for bench in ("function", "unique"):
        lengths = [len(steps) for name, steps, _, retention in macro.parts(bench) if not retention]
        assert max(lengths) <= 16, bench


def test_unique_bytes_differ():
    data = macro.unique_data()
    assert len(data) == 32 and len(set(data)) == 32


def test_no_two_data_bits_share_a_sequence():
    data = macro.unique_data()
    sequences = [tuple(value >> bit & 1 for value in data) for bit in range(8)]
    assert len(set(sequences)) == 8


def test_unique_run_writes_and_reads_each_word_once():
    parts = macro.parts("unique")
    written = sorted(step["word"] for _, steps, _, _ in parts for step in steps if step["write"])
    read = sorted(step["word"] for _, steps, _, _ in parts for step in steps if not step["write"])
    assert written == list(range(32)) and read == list(range(32))
    assert sum(len(steps) for _, steps, _, _ in parts) == 64
    data = macro.unique_data()
    for _, steps, _, _ in parts:
        reads = [step for step in steps if not step["write"]]
        assert all(step["data"] == data[step["word"]] for step in reads)
        assert all(now["data"] != before["data"] for before, now in zip(reads, reads[1:]))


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


def test_the_stop_time_reads_the_last_point_despite_rounding():
    assert macro.value_at([0.0, 1.8e-07], [0.0, 1.0], 180.0 * 1e-9) == 1.0
    with pytest.raises(macro.BenchError):
        macro.value_at([0.0, 1.8e-07], [0.0, 1.0], 180.001 * 1e-9)


def test_a_crossing_window_that_ends_at_the_stop_time_reads_despite_rounding():
    times, values = [0.0, 5e-8, 6e-08], [0.0, 0.0, 1.0]
    assert macro.crossing(times, values, 0.5, 4.75e-8, 60.0 * 1e-9, True) == pytest.approx(5.5e-8)
    with pytest.raises(macro.BenchError):
        macro.crossing(times, values, 0.5, 4.75e-8, 60.01 * 1e-9, True)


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


def test_wake_node_check_names_every_wrong_node(tmp_path):
    # cells 3,4 and 7,0 hold 1: S0 of the first lifted, QB of the second lowered
    initial = {word: macro.checkerboard(word) for word in range(32)}
    names, levels = ["time"], [20e-9]
    for (row, column), state in sorted(macro.cell_states(initial).items()):
        for node in macro.CELL_NODES:
            names.append(f"v(xdut.xarray.xcell_{row}_{column}.{node})")
            levels.append(1.2 if state[node] else 0.0)
    path = tmp_path / "cells.txt"
    write_table(path, names, [[0.0] + levels[1:], levels])
    assert macro.wrong_nodes(macro.read_table(path), initial, 20e-9, 1.2, 0.0, macro.CELL_NODES) == []
    levels[names.index("v(xdut.xarray.xcell_3_4.s0)")] = 0.7
    levels[names.index("v(xdut.xarray.xcell_7_0.qb)")] = 0.5
    write_table(path, names, [[0.0] + levels[1:], levels])
    wrong = macro.wrong_nodes(macro.read_table(path), initial, 20e-9, 1.2, 0.0, macro.CELL_NODES)
    assert wrong == [(3, 4, "s0"), (7, 0, "qb")]
    # only Q saved: the node check can't run on the other nodes
    write_table(path, names[:2], [[0.0, 0.0], [20e-9, 0.0]])
    with pytest.raises(macro.BenchError):
        macro.wrong_nodes(macro.read_table(path), initial, 20e-9, 1.2, 0.0, macro.CELL_NODES)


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


# ------------------------------------------------------------------------------
# Read, write and hold figures
# ------------------------------------------------------------------------------

def ramp_table(tmp_path, columns):
    """A table from {name: [(time ns, value), ...]} sampled on one 10 ps grid by linear interpolation."""
    grid = [n * 10e-12 for n in range(0, 5001)]
    rows = []
    for time in grid:
        row = [time]
        for points in columns.values():
            times = [point[0] * 1e-9 for point in points]
            row.append(macro.value_at(times, [point[1] for point in points], time))
        rows.append(row)
    path = tmp_path / "figures.txt"
    write_table(path, ["time"] + list(columns), rows)
    return macro.read_table(path)


def test_crossing_known_answer_and_direction(tmp_path):
    table = ramp_table(tmp_path, {"v(x)": [(0, 0.0), (10, 0.0), (12, 1.2), (30, 1.2), (32, 0.0), (50, 0.0)]})
    times, values = table["time"], table["v(x)"]
    assert macro.crossing(times, values, 0.6, 0, 50e-9, True) == pytest.approx(11e-9, abs=1e-12)
    assert macro.crossing(times, values, 0.6, 0, 50e-9, False) == pytest.approx(31e-9, abs=1e-12)
    assert macro.crossing(times, values, 0.6, 12e-9, 30e-9, True) is None
    with pytest.raises(macro.BenchError):
        macro.crossing(times, values, 0.6, 0, 60e-9, True)


def read_case(tmp_path, delays_ns, differentials_mv, sense=True, wordline_fall_ns=(2.0, 2.0), phases=False):
    """Two timed reads of words 29 (0xFF) and 31 (0x00), edges at 20 and 30 ns, after a first read at 10 ns.

    DOUT bit b reaches its level delays_ns[read][b] after CLK 50% (0.05 ns
    after the edge); the bitlines of the selected columns split by the given
    differential at the amplifier enable, 1.5 ns after the edge. The word's
    wordline is at 50% 0.8 ns after the edge and falls wordline_fall_ns[read]
    after it; phases returns the read's parts instead of its access figures.
    """
    steps = [macro.access(False, 31, 0x00), macro.access(False, 29, 0xFF), macro.access(False, 31, 0x00)]
    edges = [10.0, 20.0, 30.0]
    columns = {"v(clk)": [(0, 0.0)], "v(xdut.xcolumn.sae_drive)": [(0, 0.0)]}
    for edge in edges:
        columns["v(clk)"] += [(edge, 0.0), (edge + 0.1, 1.2), (edge + 5, 1.2), (edge + 5.1, 0.0)]
        if sense:
            columns["v(xdut.xcolumn.sae_drive)"] += [(edge + 1.4, 0.0), (edge + 1.6, 1.2), (edge + 3, 1.2), (edge + 3.1, 0.0)]
    levels = {bit: [(0, 0.0)] for bit in range(8)}
    for read, (step, edge) in enumerate(zip(steps[1:], edges[1:])):
        for bit in range(8):
            start = edge + 0.05 + delays_ns[read][bit]
            old, new = 1.2 * (1 - (step["data"] >> bit & 1)), 1.2 * (step["data"] >> bit & 1)
            levels[bit] += [(start - 0.05, old), (start + 0.05, new)]
    for bit in range(8):
        columns[f"v(dout{bit})"] = levels[bit] + [(50, levels[bit][-1][1])]
    for column in range(1, 16, 2):
        falls = {"bl": [(0, 1.2)], "blb": [(0, 1.2)]}
        for read, (step, edge) in enumerate(zip(steps[1:], edges[1:])):
            low = "blb" if step["data"] else "bl"
            split = differentials_mv[read] * 1e-3
            falls[low] += [(edge + 0.5, 1.2), (edge + 1.5, 1.2 - split), (edge + 2.5, 1.2 - split), (edge + 4, 1.2)]
            falls["bl" if low == "blb" else "blb"] += [(edge + 0.5, 1.2), (edge + 4, 1.2)]
        for line, points in falls.items():
            columns[f"v(xdut.{line}{column})"] = sorted(points) + [(50, 1.2)]
    for word in (29, 31):
        columns[f"v(xdut.wl{word})"] = [(0, 0.0)]
    for read, (step, edge) in enumerate(zip(steps[1:], edges[1:])):
        fall = edge + wordline_fall_ns[read]
        columns[f"v(xdut.wl{step['word']})"] += [(edge + 0.75, 0.0), (edge + 0.85, 1.2), (fall - 0.05, 1.2), (fall + 0.05, 0.0)]
    for name in list(columns):
        columns[name] = columns[name] + ([(50, columns[name][-1][1])] if columns[name][-1][0] < 50 else [])
    if phases:
        return macro.read_phases(ramp_table(tmp_path, columns), steps, edges, 1.2, 1.2)
    return macro.read_figures(ramp_table(tmp_path, columns), steps, edges, 1.2)


def test_access_time_known_answer(tmp_path):
    found = read_case(tmp_path, [[1.0] * 8, [1.5] * 8], [200, 150])
    assert macro.worst_access(found) == pytest.approx(1.5, abs=2e-3)
    assert macro.least_differential(found) == pytest.approx(0.150, abs=2e-3)


def test_access_time_worst_in_both_orders(tmp_path):
    early_late = read_case(tmp_path, [[1.0] * 7 + [2.5], [1.5] * 8], [120, 300])
    late_early = read_case(tmp_path, [[1.5] * 8, [2.5] + [1.0] * 7], [300, 120])
    assert macro.worst_access(early_late) == pytest.approx(2.5, abs=2e-3)
    assert macro.worst_access(late_early) == pytest.approx(2.5, abs=2e-3)
    assert macro.least_differential(early_late) == pytest.approx(0.120, abs=2e-3)
    assert macro.least_differential(late_early) == pytest.approx(0.120, abs=2e-3)


def test_a_read_that_never_moves_reports_the_whole_cycle(tmp_path):
    # bit 3 moves 12 ns after its edge: past the cycle, so it never reaches its level in time
    found = read_case(tmp_path, [[1.0] * 3 + [12.0] + [1.0] * 4, [1.0] * 8], [200, 200])
    assert macro.worst_access(found) == macro.PERIOD_NS


def test_a_read_without_sense_enable_fails_its_differential(tmp_path):
    found = read_case(tmp_path, [[1.0] * 8, [1.0] * 8], [200, 200], sense=False)
    assert macro.least_differential(found) < 0


def test_a_split_the_wrong_way_is_negative(tmp_path):
    found = read_case(tmp_path, [[1.0] * 8, [1.0] * 8], [200, -100])
    assert macro.least_differential(found) == pytest.approx(-0.100, abs=2e-3)


def test_read_phases_known_answer(tmp_path):
    # CLK 50% at edge + 0.05, WL at + 0.8, SAE at + 1.5, last DOUT at + 0.05 + 1.0, WL down at + 2.0
    found = read_case(tmp_path, [[1.0] * 7 + [1.2], [1.0] * 8], [200, 150], phases=True)
    word, clock_to_wordline, wordline_to_sense, sense_to_output, wordline_off, swing = found[0]
    assert word == 29
    assert clock_to_wordline == pytest.approx(0.75, abs=2e-3)
    assert wordline_to_sense == pytest.approx(0.70, abs=2e-3)
    assert sense_to_output == pytest.approx(-0.25, abs=2e-3)
    assert wordline_off == pytest.approx(0.50, abs=2e-3)
    assert swing == pytest.approx(0.200, abs=2e-3)
    assert found[1][5] == pytest.approx(0.150, abs=2e-3)


def test_read_phases_latest_in_both_orders(tmp_path):
    early_late = read_case(tmp_path, [[1.0] * 8, [1.0] * 8], [200, 300], wordline_fall_ns=(1.8, 2.4), phases=True)
    late_early = read_case(tmp_path, [[1.0] * 8, [1.0] * 8], [300, 200], wordline_fall_ns=(2.4, 1.8), phases=True)
    for found in (early_late, late_early):
        assert macro.latest(found, 4) == pytest.approx(0.90, abs=2e-3)
        assert max(entry[5] for entry in found) == pytest.approx(0.300, abs=2e-3)


def test_read_phases_without_sense_enable_report_the_whole_cycle(tmp_path):
    found = read_case(tmp_path, [[1.0] * 8, [1.0] * 8], [200, 200], sense=False, phases=True)
    assert macro.latest(found, 2) == macro.PERIOD_NS
    assert macro.latest(found, 4) == macro.PERIOD_NS


def write_case(tmp_path, crossings, pulse_ns=2.0, undo=False):
    """Two writes of the far cell at edges 10 and 20 ns, WL rising 1 ns after each edge.

    crossings[n] = (Q/QB ns, S0/S1 ns) after WL 50%; undo makes the second
    write fall back to the old value after its wordline falls.
    """
    row, column = macro.FAR_CELL
    steps = [macro.access(True, 31, 0xFF), macro.access(True, 31, 0x00)]
    edges = [10.0, 20.0]
    wordline = [(0, 0.0)]
    nodes = {"q": [(0, 0.0)], "qb": [(0, 1.2)], "s0": [(0, 1.2)], "s1": [(0, 0.0)]}
    for number, (edge, (q_ns, s_ns)) in enumerate(zip(edges, crossings)):
        rise = edge + 1.0
        wordline += [(rise - 0.05, 0.0), (rise + 0.05, 1.2), (rise + pulse_ns - 0.05, 1.2), (rise + pulse_ns + 0.05, 0.0)]
        bit = 1 - number
        for names, at in ((("q", "qb"), q_ns), (("s1", "s0"), s_ns)):
            for name, level in zip(names, (bit, 1 - bit)):
                nodes[name] += [(rise + at - 0.05, 1.2 * (1 - level)), (rise + at + 0.05, 1.2 * level)]
                if undo and number == 1:
                    nodes[name] += [(rise + pulse_ns + 0.5, 1.2 * level), (rise + pulse_ns + 0.7, 1.2 * (1 - level))]
    columns = {f"v(xdut.wl{macro.wordline_of(*macro.FAR_CELL)})": wordline + [(50, 0.0)]}
    columns |= {f"v({macro.cell_node(row, column, name)})": points + [(50, points[-1][1])] for name, points in nodes.items()}
    return macro.write_figures(ramp_table(tmp_path, columns), steps, edges, 1.2, 1.2)


def test_write_time_known_answer(tmp_path):
    found = write_case(tmp_path, [(0.2, 0.5), (0.3, 0.4)])
    assert [bit for bit, *_ in found] == [1, 0]
    assert macro.write_time(found) == pytest.approx(0.3, abs=2e-3)
    assert found[0][2] == pytest.approx(0.5, abs=2e-3)
    assert found[0][3] == pytest.approx(2.0, abs=2e-3)
    # pulse 2.0 ns over twice the slower crossing of each write: 2.0 / 1.0 and 2.0 / 0.8
    assert macro.pulse_ratio(found) == pytest.approx(2.0, abs=0.01)


def test_write_time_worst_in_both_orders(tmp_path):
    assert macro.write_time(write_case(tmp_path, [(0.6, 0.7), (0.3, 0.4)])) == pytest.approx(0.6, abs=2e-3)
    assert macro.write_time(write_case(tmp_path, [(0.3, 0.4), (0.6, 0.7)])) == pytest.approx(0.6, abs=2e-3)
    assert macro.pulse_ratio(write_case(tmp_path, [(0.2, 0.8), (0.2, 0.4)])) == pytest.approx(1.25, abs=0.01)
    assert macro.pulse_ratio(write_case(tmp_path, [(0.2, 0.4), (0.2, 0.8)])) == pytest.approx(1.25, abs=0.01)


def test_a_write_the_cell_undoes_fails(tmp_path):
    found = write_case(tmp_path, [(0.2, 0.5), (0.3, 0.4)], undo=True)
    assert macro.write_time(found) == macro.PERIOD_NS
    assert macro.pulse_ratio(found) == 0.0


def test_a_crossing_after_the_wordline_counts(tmp_path):
    # S0/S1 crossing 2.5 ns after WL 50%, past a 2 ns pulse: the pulse ratio falls below 1
    found = write_case(tmp_path, [(0.2, 2.5), (0.2, 0.4)])
    assert macro.pulse_ratio(found) == pytest.approx(2.0 / 5.0, abs=0.01)


def test_settled_average_known_answer_and_unsettled_fails(tmp_path):
    path = tmp_path / "idle.txt"
    write_table(path, ["time", "i(vvdda)"], [[0.0, -5e-6], [10e-9, -1e-6], [300e-9, -1e-6]])
    assert macro.settled_average(macro.read_table(path), "i(vvdda)", 100.0, 300.0) == pytest.approx(-1e-6, rel=1e-6)
    write_table(path, ["time", "i(vvdda)"], [[0.0, -5e-6], [100e-9, -2e-6], [300e-9, -1e-6]])
    with pytest.raises(macro.BenchError):
        macro.settled_average(macro.read_table(path), "i(vvdda)", 100.0, 300.0)


# ------------------------------------------------------------------------------
# Stalled runs
# ------------------------------------------------------------------------------

def fake_ngspice(folder, text, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'LOG'\n{text}\nLOG\nexit {code}\n")
    script.chmod(0o755)
    return script


def test_a_stall_is_told_apart_from_other_failures(tmp_path, monkeypatch):
    deck = tmp_path / "part.sp"
    deck.write_text("* part\n")
    monkeypatch.setenv("PATH", f"{tmp_path}:" + __import__("os").environ["PATH"])
    fake_ngspice(tmp_path, 'doAnalyses: TRAN:  Timestep too small; time = 8.59917e-08, timestep = 1.25e-21: trouble with node "clk"')
    with pytest.raises(macro.StallError, match='trouble with node "clk"'):
        macro.simulate(deck, 1)
    fake_ngspice(tmp_path, "Error: unknown subckt: sg13g2_nokit_1")
    with pytest.raises(macro.BenchError) as error:
        macro.simulate(deck, 1)
    assert not isinstance(error.value, macro.StallError)
    fake_ngspice(tmp_path, "ngspice-45 done", code=1)
    with pytest.raises(macro.BenchError):
        macro.simulate(deck, 1)


def test_the_rerun_of_a_stalled_part_caps_its_step(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(macro, "kit_cells", lambda: CASES / "register.spice")
    steps, initial = macro.read_part()
    levels = macro.awake_levels(initial)
    plain, _ = macro.deck("plain", steps, initial, levels, None, "h.spice", "n.spice", tmp_path)
    capped, _ = macro.deck("capped", steps, initial, levels, None, "h.spice", "n.spice", tmp_path, max_step_ns=0.02)
    tran = [line for line in plain.read_text().split("\n") if line.startswith("tran ")]
    assert tran == ["tran 1n 60.000n uic"]
    tran = [line for line in capped.read_text().split("\n") if line.startswith("tran ")]
    assert tran == ["tran 1n 60.000n 0 20p uic"]


def test_part_slots_let_no_more_runs_through_than_there_are_slots(tmp_path):
    import threading
    inside, most, lock = [0], [0], threading.Lock()

    def part():
        with macro.part_slot(tmp_path, slots=2, poll_s=0.01):
            with lock:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            __import__("time").sleep(0.1)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=part) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2 and inside[0] == 0


def test_switch_current_known_answer_and_missing(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vssa = 0.4\nvswitch#branch = 2.15e-08\nvvdda#branch = -7.4e-07\n")
    assert macro.switch_current(macro.read_points(path)) == pytest.approx(21.5e-9)
    path.write_text("vssa = 0.4\nvvdda#branch = -7.4e-07\n")
    with pytest.raises(macro.BenchError):
        macro.switch_current(macro.read_points(path))


def test_retention_deck_measures_the_switch_supply(tmp_path):
    path = macro.retention_deck("ret", {0: 0}, "header.spice", "cells.spice", tmp_path)
    deck = path.read_text()
    assert "Vswitch vdda vdda_switch 0" in deck and "Xretention sleep_n vssa vdda_switch 0 retention_switch" in deck


def test_the_wake_deck_holds_vssa_and_ref_until_before_sleep_falls(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(macro, "kit_cells", lambda: CASES / "register.spice")
    steps, initial = macro.wake_part()
    levels = macro.awake_levels(initial)
    path, timing = macro.deck("wake", steps, initial, levels, 0.4, "h.spice", "n.spice", tmp_path, switch={"ref": 0.3})
    text = path.read_text()
    assert "Vclamp vssa_clamp 0 0.4" in text and "Sclamp xdut.vssa vssa_clamp release 0 clamp" in text
    assert "Vref_clamp ref_clamp 0 0.3" in text
    assert macro.HOLD_CLAMP_NS + 1 < timing.sleep_fall() - 1


def test_an_awake_deck_has_no_start_clamp(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(macro, "kit_cells", lambda: CASES / "register.spice")
    steps, initial = macro.read_part()
    path, _ = macro.deck("read", steps, initial, macro.awake_levels(initial), None, "h.spice", "n.spice", tmp_path)
    assert "Sclamp" not in path.read_text()


def test_every_deck_starts_the_predecode_lines_idle(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    monkeypatch.setattr(macro, "kit_cells", lambda: CASES / "register.spice")
    steps, initial = macro.read_part()
    path, _ = macro.deck("read", steps, initial, macro.awake_levels(initial), None, "h.spice", "n.spice", tmp_path)
    cards = [line for line in path.read_text().split("\n") if "xdecoder" in line]
    assert len(cards) == 1
    for line in ["prea0_n", "prea3_n", "preb0_n", "preb3_n", "repl_n"]:
        assert f"v(xdut.xdecoder.{line})={{vdd}}" in cards[0]


def high_case(tmp_path, dips, pulse_ns=2.0, names=("bl", "blb")):
    """Two writes of the far cell (1 then 0) at edges 10 and 20 ns, WL rising 1 ns after each edge.

    dips[n] = (volts on BL, volts on BLB) reached in the middle of write n's
    pulse; each line is back at 1.2 V before the wordline falls. A bitline
    also dips to 0.1 V at 15 ns, while no wordline is up.
    """
    row, column = macro.FAR_CELL
    steps = [macro.access(True, 31, 0xFF), macro.access(True, 31, 0x00)]
    edges = [10.0, 20.0]
    wordline = [(0, 0.0)]
    lines = {"bl": [(0, 1.2), (14.9, 1.2), (15.0, 0.1), (15.1, 1.2)], "blb": [(0, 1.2)]}
    for edge, dip in zip(edges, dips):
        rise = edge + 1.0
        wordline += [(rise - 0.05, 0.0), (rise + 0.05, 1.2), (rise + pulse_ns - 0.05, 1.2), (rise + pulse_ns + 0.05, 0.0)]
        for line, volts in zip(("bl", "blb"), dip):
            lines[line] += [(rise + 0.2, 1.2), (rise + pulse_ns / 2, volts), (rise + pulse_ns - 0.2, 1.2)]
    columns = {f"v(xdut.wl{macro.wordline_of(*macro.FAR_CELL)})": wordline + [(50, 0.0)]}
    columns |= {f"v(xdut.{name}{column})": sorted(lines[line]) + [(50, 1.2)] for name, line in zip(names, ("bl", "blb"))}
    table = ramp_table(tmp_path, columns)
    return macro.high_bitline(table, steps, edges, 1.2)


def test_high_bitline_known_answer(tmp_path):
    # writing 1 holds BL high, writing 0 holds BLB high; the low side's 0 V is not counted
    found = high_case(tmp_path, [(0.9, 0.0), (0.0, 1.1)])
    assert [bit for bit, _ in found] == [1, 0]
    assert found[0][1] == pytest.approx(0.9, abs=2e-3)
    assert found[1][1] == pytest.approx(1.1, abs=2e-3)
    assert macro.least_high_bitline(found) == pytest.approx(0.9, abs=2e-3)


def test_high_bitline_least_in_both_orders(tmp_path):
    assert macro.least_high_bitline(high_case(tmp_path, [(0.4, 0.0), (0.0, 0.8)])) == pytest.approx(0.4, abs=2e-3)
    assert macro.least_high_bitline(high_case(tmp_path, [(0.8, 0.0), (0.0, 0.4)])) == pytest.approx(0.4, abs=2e-3)


def test_high_bitline_with_swapped_lines_reads_the_low_side(tmp_path):
    found = high_case(tmp_path, [(0.9, 0.0), (0.0, 1.1)], names=("blb", "bl"))
    assert macro.least_high_bitline(found) == pytest.approx(0.0, abs=2e-3)


def test_high_bitline_without_a_wordline_fall_reports_zero(tmp_path):
    # a 9.5 ns pulse falls only after its cycle has ended
    found = high_case(tmp_path, [(0.9, 0.0), (0.0, 1.1)], pulse_ns=9.5)
    assert [least for _, least in found] == [None, None]
    assert macro.least_high_bitline(found) == 0.0


def test_high_bitline_needs_its_waveform(tmp_path):
    row, _ = macro.FAR_CELL
    table = ramp_table(tmp_path, {f"v(xdut.wl{macro.wordline_of(*macro.FAR_CELL)})": [(0, 0.0), (50, 0.0)]})
    with pytest.raises(macro.BenchError):
        macro.high_bitline(table, [macro.access(True, 31, 0xFF)], [10.0], 1.2)


def test_far_cell_wordline_is_the_odd_one_of_its_row():
    assert macro.wordline_of(*macro.FAR_CELL) == 31
    assert macro.wordline_of(15, 14) == 30 and macro.wordline_of(0, 0) == 0


def test_metered_top_gives_each_block_its_own_supplies():
    text = "\n".join([".subckt simgard A B VDD VDDA VSS", "Xone A N1 VDD VSS one", "Xtwo N1", "+ B VDD VDDA VSS two",
                      "Cwire N1 VSS 1f", ".ends simgard"])
    metered, supplies, owners = macro.metered_top(text)
    assert supplies == [("one", "VDD"), ("two", "VDD"), ("two", "VDDA")] and owners == {}
    lines = metered.split("\n")
    assert lines[0] == ".subckt simgard_metered A B VDD VDDA VSS VDD_one VDD_two VDDA_two"
    assert "Xone A N1 VDD_one VSS one" in lines and "Xtwo N1 B VDD_two VDDA_two VSS two" in lines
    assert "Cwire N1 VSS 1f" in lines and lines[-1] == ".ends simgard_metered"


def test_metered_top_puts_a_metered_block_and_its_meters_in_place():
    text = "\n".join([".subckt simgard A VDD VSS", "Xone A N1 VDD VSS one", "Xtwo N1 VDD VSS two", ".ends simgard"])
    metered, supplies, owners = macro.metered_top(text, {"two": ("two_metered", ["m_a", "m_b"])})
    lines = metered.split("\n")
    assert lines[0] == ".subckt simgard_metered A VDD VSS VDD_one VDD_two m_a m_b"
    assert "Xtwo N1 VDD_two VSS m_a m_b two_metered" in lines and "Xone A N1 VDD_one VSS one" in lines
    assert owners == {"two": "two"}
    with pytest.raises(macro.BenchError, match="no instance of three"):
        macro.metered_top(text, {"three": ("three_metered", ["m_c"])})


def test_a_missing_block_source_fails(tmp_path):
    with pytest.raises(macro.BenchError, match="is missing"):
        macro.source_text(tmp_path / "column.sp", "the column netlist")


def test_metered_top_rejects_a_top_level_without_its_end():
    with pytest.raises(macro.BenchError):
        macro.metered_top(".subckt simgard A VDD VSS\nXone A VDD VSS one\n")
    with pytest.raises(macro.BenchError):
        macro.metered_top("+ A VDD\n")



def test_output_loads_keep_the_register_input_nand():
    lines = macro.output_loads(CASES / "register.spice")
    text = "\n".join(lines)
    assert "sg13g2_dfrbpq_1" not in text
    assert sum(line.endswith("vbench vbench 0 register_input") for line in lines) == 8 and "Xload7 DOUT7 vbench vbench 0 register_input" in lines
    body = text.split(".subckt register_input", 1)[1].split(".ends register_input", 1)[0]
    assert sorted(line.split()[0] for line in body.strip().split("\n")[1:]) == ["XN0", "XN1", "XP0", "XP1"]
    assert sum(line.startswith("Cload") for line in lines) == 8


def test_output_loads_need_the_whole_input_nand(tmp_path):
    broken = tmp_path / "register.spice"
    broken.write_text((CASES / "register.spice").read_text().replace("XN1 ", "XN9 "))
    with pytest.raises(macro.BenchError):
        macro.output_loads(broken)
    with pytest.raises(macro.BenchError):
        macro.output_loads(CASES / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no register here\n")
    with pytest.raises(macro.BenchError):
        macro.output_loads(empty)
