# ==============================================================================
# test_array.py : wire loads of the generated array netlist
# ==============================================================================

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_array  # noqa: E402


def test_line_lengths_follow_the_cell_pitch():
    assert gen_array.WORDLINE_UM == pytest.approx(16 * 6.0)
    assert gen_array.BITLINE_UM == pytest.approx(16 * 8.8)
    assert gen_array.WORDLINE_FF == pytest.approx(19.2)
    assert gen_array.BITLINE_FF == pytest.approx(28.16)


def test_bitlines_carry_the_longer_wire():
    text = gen_array.netlist()
    wordlines = set(re.findall(r"^Cwl\d+\s+WL\d+\s+VSS (\S+)$", text, re.M))
    bitlines = re.findall(r"^Cblb?\d+\s+BLB?\d+\s+VSS (\S+)$", text, re.M)
    assert wordlines == {"19.2f"}
    assert len(bitlines) == 32 and set(bitlines) == {"28.16f"}


def test_header_states_each_length():
    text = gen_array.netlist()
    assert "wordlines 96 um (19.2 fF), bitlines 140.8 um (28.16 fF)" in text


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "blocks" / "array.sp").read_text() == gen_array.netlist()


def capacitors(block):
    text = (ROOT / "blocks" / block).read_text()
    return {name: float(value) for name, value in re.findall(r"^(C\w+)\s+\S+\s+VSS\s+([\d.]+)f\s*$", text, re.M)}


def test_periphery_lines_follow_the_same_pitch():
    decoder, column, top = capacitors("decoder.sp"), capacitors("column.sp"), capacitors("simgard.sp")
    row = gen_array.CELL_HEIGHT_UM * gen_array.WIRE_FF_PER_UM
    assert [decoder[f"Cprea{n}"] for n in range(4)] == pytest.approx([gen_array.BITLINE_FF] * 4)
    assert [decoder[f"Cpreb{n}"] for n in range(4)] == pytest.approx([4 * (n + 1) * row for n in range(4)])
    assert sum(decoder[f"Crwl{n}"] for n in range(1, 5)) == pytest.approx(gen_array.WORDLINE_FF)
    for name in ("Csel0n", "Csel1n", "Cwsel0", "Cwsel1", "Cwdenn", "Csaedrive"):
        assert column[name] == pytest.approx(gen_array.WORDLINE_FF)
    assert column["Crbl0"] == pytest.approx(2 * gen_array.CELL_WIDTH_UM * gen_array.WIRE_FF_PER_UM)
    for name in ("Cpch_n", "Csae_row", "Cwden", "Csel0", "Csel1", "Csleep"):
        assert top[name] == pytest.approx(gen_array.WORDLINE_FF)
    assert top["Csae"] == pytest.approx(gen_array.WORDLINE_FF / 4)
    for name in ("Ca0", "Ca1", "Ca2", "Ca3", "Cwlen", "Cwlr"):
        assert top[name] == pytest.approx(gen_array.BITLINE_FF)


def test_each_wordline_holds_one_word():
    cells = re.findall(r"^Xcell_(\d+)_(\d+)\s+WL(\d+)\s+BL(\d+)\s", gen_array.netlist(), re.M)
    assert len(cells) == 256
    words = {}
    for row, column, line, bitline in cells:
        assert int(bitline) == int(column)
        words.setdefault(int(line), []).append(int(column))
    assert sorted(words) == list(range(32))
    for line, columns in words.items():
        assert columns == list(range(line % 2, 16, 2))
    assert {int(line) // 2 for row, _, line, _ in cells if row == "15"} == {15}


def test_decoder_select_lines_span_the_array_height():
    decoder = capacitors("decoder.sp")
    assert [decoder["Cseld0"], decoder["Cseld1"]] == pytest.approx([gen_array.BITLINE_FF] * 2)
