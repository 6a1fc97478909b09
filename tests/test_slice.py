# ==============================================================================
# test_slice.py : netlists, pattern and figures of the bit-slice bench
# ==============================================================================

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import macro  # noqa: E402
import slice as bench  # noqa: E402

VDD = VDDA = 1.2


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def cells(text):
    return {(int(row), int(column)) for row, column in re.findall(r"^Xcell_(\d+)_(\d+)\s", text, re.M)}


def test_reduced_array_keeps_row_15_and_columns_14_and_15():
    found = cells(bench.array_netlist())
    assert len(found) == 16 + 2 * 15
    assert {(15, column) for column in range(16)} <= found
    assert {(row, column) for row in range(16) for column in (14, 15)} <= found
    assert (0, 0) not in found and (14, 13) not in found


def test_reduced_array_has_the_full_wire_and_the_left_out_junctions():
    text = bench.array_netlist(junction_ff=0.5)
    assert len(re.findall(r"^Cwl\d+\s+WL\d+\s+VSS 19.2f$", text, re.M)) == 32
    assert len(re.findall(r"^Cblb?\d+\s+BLB?\d+\s+VSS 28.16f$", text, re.M)) == 32
    junctions = dict(re.findall(r"^Cjblb?\d+\s+(BLB?\d+)\s+VSS (\S+)$", text, re.M))
    assert sorted(junctions) == sorted([f"BL{n}" for n in range(14)] + [f"BLB{n}" for n in range(14)])
    assert set(junctions.values()) == {"7.5000f"}


def test_reduced_array_wire_matches_the_whole_array():
    whole = (bench.ROOT / "blocks" / "array.sp").read_text()
    wire = re.compile(r"^(Cwl\d+|Cblb?\d+)\s+(\S+)\s+VSS (\S+)$", re.M)
    assert wire.findall(bench.array_netlist()) == wire.findall(whole)
    assert "140.8 um" in bench.array_netlist() and "140.8 um" in whole


def test_reduced_array_ports_match_the_whole_array():
    whole = (bench.ROOT / "blocks" / "array.sp").read_text()
    ports = re.search(r"^\.subckt array (.*?)\n(?!\+)", whole, re.S | re.M)[1].replace("\n+", " ").split()
    reduced = re.search(r"^\.subckt array_slice (.*?)\n(?!\+)", bench.array_netlist(), re.S | re.M)[1].replace("\n+", " ").split()
    assert reduced == ports


def test_top_level_swaps_only_the_array():
    text = bench.top_netlist()
    assert text.count(".subckt simgard_slice ") == 1 and text.count(".ends simgard_slice") == 1
    assert text.count(" array_slice\n") == 1
    assert "Xretention SLEEP_N VSSA VDDA VSS retention_switch" in text


def test_top_level_that_lacks_the_array_fails():
    text = (bench.ROOT / "blocks" / "simgard.sp").read_text().replace("VDDA VSSA VSS array\n", "VDDA VSSA VSS cells\n")
    with pytest.raises(macro.BenchError):
        bench.top_netlist(text)


def test_deck_sets_every_kept_cell_and_its_capacitor_nodes(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    path, timing = bench.deck("slice", "header.spice", "cells.spice", tmp_path)
    text = path.read_text()
    assert "set num_threads=1" in text and "simgard_slice" in text
    assert text.count("xc0.1)=") == 46 and text.count("xc1.1)=") == 46
    assert "v(xdut.xarray.xcell_3_14.q)={vdda}" in text and "v(xdut.xarray.xcell_3_15.q)=0" in text
    assert f"tran 1n {timing.stop():.3f}n uic" in text
    assert timing.access_edges() == [20.0, 30.0, 40.0, 50.0] and timing.stop() == pytest.approx(59.5)


# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

def test_each_read_fights_the_other_cells_of_its_column():
    data = bench.initial_data()
    reads = [step for step in bench.STEPS if not step["write"]]
    expected = {}
    for step in reads:
        row, columns = macro.location(step["word"])
        expected[columns[bench.BIT]] = step["data"] >> bench.BIT & 1
    assert expected == {15: 1, 14: 0}
    for column, value in expected.items():
        assert all(data[(row, column)] == 1 - value for row in range(15))


def test_far_cell_is_written_both_ways():
    writes = [step for step in bench.STEPS if step["write"]]
    row, columns = macro.location(writes[0]["word"])
    assert (row, columns[bench.BIT]) == bench.WRITTEN == (15, 15)
    assert bench.initial_data()[bench.WRITTEN] == 0
    assert [step["data"] >> bench.BIT & 1 for step in writes] == [1, 0]


def test_the_two_reads_expect_opposite_bytes_so_a_stuck_dout_fails_one():
    reads = [step["data"] for step in bench.STEPS if not step["write"]]
    assert reads == [0xFF, 0x00]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ramp(times, start, stop, low, high):
    """A level that moves from low to high between start and stop."""
    return [low if t <= start else high if t >= stop else low + (high - low) * (t - start) / (stop - start) for t in times]


TIMES = [n * 0.05e-9 for n in range(1201)]      # 0 .. 60 ns


def sense_table(fire_ns=(32.0, 52.0)):
    """SAE_DRIVE rises at each fire time; RBLB falls 150 mV a ns from 31 ns and RBL 100 mV a ns from 51 ns."""
    sae = [0.0] * len(TIMES)
    for fire in fire_ns:
        pulse = [0.0 if t > (fire + 2) * 1e-9 else level for t, level in zip(TIMES, ramp(TIMES, (fire - 0.1) * 1e-9, (fire + 0.1) * 1e-9, 0, VDD))]
        sae = [max(level, value) for level, value in zip(sae, pulse)]
    rblb = [1.2 if t > 35e-9 else level for t, level in zip(TIMES, ramp(TIMES, 31e-9, 33e-9, 1.2, 0.9))]
    rbl = [1.2 if t > 55e-9 else level for t, level in zip(TIMES, ramp(TIMES, 51e-9, 53e-9, 1.2, 1.0))]
    # the amplifier decides 0.1 ns after its enable: SET_N falls for the 1, RESET_N for the 0
    set_n = [0.0 if 32.1e-9 <= t <= 34e-9 else VDD for t in TIMES]
    reset_n = [0.0 if 52.1e-9 <= t <= 54e-9 else VDD for t in TIMES]
    return {"time": TIMES, "v(xdut.xcolumn.sae_drive)": sae, "v(xdut.xcolumn.rbl7)": rbl, "v(xdut.xcolumn.rblb7)": rblb,
            "v(xdut.xcolumn.set_n7)": set_n, "v(xdut.xcolumn.reset_n7)": reset_n}


def test_crossing_finds_each_direction_and_nothing_else():
    rise = ramp(TIMES, 10e-9, 11e-9, 0, 1.2)
    assert bench.crossing(TIMES, rise, 0.6, 0, 60e-9, rising=True) == pytest.approx(10.5e-9)
    assert bench.crossing(TIMES, rise, 0.6, 0, 60e-9, rising=False) is None
    assert bench.crossing(TIMES, [1.2 - v for v in rise], 0.3, 0, 60e-9, rising=False) == pytest.approx(10.75e-9)
    assert bench.crossing(TIMES, rise, 0.6, 12e-9, 60e-9, rising=True) is None


def test_differentials_are_read_at_the_amplifier_enable_with_the_data_sign():
    # 1 read at 30 ns: RBLB 1.2 -> 0.9 V over 31..33 ns, so 150 mV at 32 ns
    # 0 read at 50 ns: RBL 1.2 -> 1.0 V over 51..53 ns, so 100 mV at 52 ns
    found = bench.differentials(sense_table(), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD)
    assert found == [pytest.approx(150.0, abs=0.5), pytest.approx(100.0, abs=0.5)]


def test_a_late_enable_sees_more_and_a_missing_enable_fails():
    found = bench.differentials(sense_table(fire_ns=(33.0, 52.0)), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD)
    assert found[0] == pytest.approx(300.0, abs=0.5)
    found = bench.differentials(sense_table(fire_ns=(32.0,)), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD)
    assert found[1] == bench.FAILING_MV


def test_a_differential_of_the_wrong_sign_is_negative():
    table = sense_table()
    table["v(xdut.xcolumn.rbl7)"], table["v(xdut.xcolumn.rblb7)"] = table["v(xdut.xcolumn.rblb7)"], table["v(xdut.xcolumn.rbl7)"]
    found = bench.differentials(table, bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD)
    assert found[0] == pytest.approx(-150.0, abs=0.5)


def test_both_reads_decided():
    assert bench.undecided(sense_table(), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD) == []


def test_a_swapped_decision_or_a_missing_enable_is_undecided():
    table = sense_table()
    table["v(xdut.xcolumn.set_n7)"], table["v(xdut.xcolumn.reset_n7)"] = table["v(xdut.xcolumn.reset_n7)"], table["v(xdut.xcolumn.set_n7)"]
    assert bench.undecided(table, bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD) == [31, 30]
    assert bench.undecided(sense_table(fire_ns=(32.0,)), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD) == [30]


def test_a_decision_before_the_enable_does_not_count():
    table = sense_table()
    table["v(xdut.xcolumn.set_n7)"] = [0.0 if 0.1e-9 <= t <= 0.3e-9 else VDD for t in TIMES]
    assert bench.undecided(table, bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD) == [31]


@pytest.mark.parametrize("found", [[300.0, 200.0], [200.0, 300.0]])
def test_margin_takes_the_smaller_less_the_budgets(found):
    # 200 mV x (1 - 3.5 x 0.0367) - 6 x 13.51 mV = 174.31 - 81.06
    assert bench.margin(found, []) == pytest.approx(93.25)


def test_margin_fails_on_a_wrong_read_or_a_missing_enable():
    assert bench.margin([300.0, 200.0], [(31, 7)]) == bench.FAILING_MV
    assert bench.margin([300.0, bench.FAILING_MV], []) == bench.FAILING_MV
    assert bench.margin([], []) == bench.FAILING_MV


def commit_table(new_levels, fall_ns=(22.9, 42.9), switch_ns=(22.0, 42.0)):
    """WL15 high from 1.5 ns after each write edge until fall_ns; the written cell moves to new_levels[k] at switch_ns[k]."""
    wl = [0.0] * len(TIMES)
    for fall in fall_ns:
        edge = (fall // 10) * 10
        wl = [max(level, value) for level, value in
              zip(wl, [VDD if (edge + 1.5) * 1e-9 <= t <= fall * 1e-9 else 0.0 for t in TIMES])]
    table = {"time": TIMES, "v(xdut.wl31)": wl, "v(xdut.vssa)": [0.0] * len(TIMES)}
    nodes = {"q": [], "qb": [], "s0": [], "s1": []}
    for t in TIMES:
        q = 0.0 if t < switch_ns[0] * 1e-9 else new_levels[0] if t < switch_ns[1] * 1e-9 else new_levels[1]
        nodes["q"].append(q)
        nodes["qb"].append(VDDA - q)
        nodes["s0"].append(VDDA - q)
        nodes["s1"].append(q)
    for name, values in nodes.items():
        table[f"v({macro.cell_node(15, 15, name)})"] = values
    return table


def test_commit_passes_a_cell_that_holds_both_writes():
    failures, swing, latch = bench.commits(commit_table([1.2, 0.0]), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD, VDDA)
    assert failures == 0 and swing == pytest.approx(1200.0) and latch == pytest.approx(1200.0)


@pytest.mark.parametrize("levels", [[0.0, 0.0], [1.2, 1.2]])
def test_commit_counts_a_write_that_is_undone(levels):
    failures, swing, latch = bench.commits(commit_table(levels), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD, VDDA)
    assert failures == 1 and swing == pytest.approx(-1200.0) and latch == pytest.approx(-1200.0)


def test_commit_counts_a_cell_left_between_the_rails():
    failures, swing, latch = bench.commits(commit_table([1.0, 0.0]), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD, VDDA)
    assert failures == 1 and swing == pytest.approx(800.0) and latch == pytest.approx(800.0)


def test_latch_figure_is_read_at_the_wordline_fall():
    # the cell settles 0.5 ns after the second fall: it holds the write 2 ns later, but S1 - S0 was still old at the fall
    failures, swing, latch = bench.commits(commit_table([1.2, 0.0], switch_ns=(22.0, 43.4)), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD, VDDA)
    assert failures == 0 and swing == pytest.approx(1200.0) and latch == pytest.approx(-1200.0)


def test_commit_fails_without_a_wordline_fall():
    failures, swing, latch = bench.commits(commit_table([1.2, 0.0], fall_ns=(22.9,)), bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD, VDDA)
    assert failures == 1 and swing == bench.FAILING_MV and latch == bench.FAILING_MV


def test_start_check_rejects_a_cell_flipped_at_power_up():
    table = {"time": TIMES}
    for (row, column), q in bench.initial_data().items():
        table[f"v({macro.cell_node(row, column, 'q')})"] = [q * VDDA] * len(TIMES)
    bench.check_start(table, 20.0, VDDA)
    table[f"v({macro.cell_node(3, 14, 'q')})"] = [0.0] * len(TIMES)
    with pytest.raises(macro.BenchError):
        bench.check_start(table, 20.0, VDDA)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(macro.BenchError):
        macro.read_table(tmp_path / "slice.txt")
    (tmp_path / "slice.txt").write_text("time v(xdut.wl31)\n0 0\n1e-9 nan?\n")
    with pytest.raises(macro.BenchError):
        macro.read_table(tmp_path / "slice.txt")
    with pytest.raises(KeyError):
        bench.differentials({"time": TIMES}, bench.STEPS, [20.0, 30.0, 40.0, 50.0], VDD)


def test_junction_deck_drives_one_bitline_of_each_cell(tmp_path):
    path, names = bench.junction_deck("header.spice", "cells.spice", tmp_path)
    text = path.read_text()
    assert len(names) == 4 and text.count(" ac 1") == 4
    assert re.search(r"^Vbl0 bl0 0 \{vdda\} ac 1$", text, re.M) and re.search(r"^Vblb0 blb0 0 \{vdda\}$", text, re.M)
    assert "v(xcell3.q)={1*vdda}" in text and "v(xcell0.q)={0*vdda}" in text


def test_deck_tightens_the_current_tolerance_after_the_corner_header(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    path, _ = bench.deck("slice", "header.spice", "cells.spice", tmp_path)
    lines = path.read_text().split("\n")
    assert lines.index(".option abstol=1e-13") > lines.index(".include header.spice")
    assert lines.index(".option rshunt=1e12") > lines.index(".include header.spice")
