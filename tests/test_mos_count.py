# ==============================================================================
# test_mos_count.py : MOS count of a deck by block
# ==============================================================================

import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import mos_count  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "mos_count"


def test_known_counts():
    rows, split = mos_count.count(CASES / "deck.sp")
    # three 6-MOS cells and a 2-MOS buffer in the macro; two buffers and a cell on the bench; the MIM and the wire count nothing
    assert rows == [("macro xbuffer", "inverter", 1, 2), ("macro xcell0", "cell", 1, 6), ("macro xcell1", "cell", 1, 6),
                    ("macro xcell2", "cell", 1, 6), ("bench", "cell", 1, 6), ("bench", "inverter", 2, 4)]
    assert split["cell"] == [("inverter", 2, 4), ("sg13_lv_nmos", 2, 2)]
    lines = mos_count.report(rows, split)
    assert "| macro | all | | 20 |" in lines and "| bench | all | | 10 |" in lines and "| total | | | 30 |" in lines


def garbled(tmp_path, old, new, name="blocks.sp"):
    for file in CASES.iterdir():
        shutil.copy(file, tmp_path / file.name)
    text = (tmp_path / name).read_text()
    assert old in text
    (tmp_path / name).write_text(text.replace(old, new))
    return tmp_path / "deck.sp"


@pytest.mark.parametrize("old, new, name", [
    ("cap_cmim w=1u", "cap_unknown w=1u", "blocks.sp"),          # a device that nothing defines
    (".ends top", "", "blocks.sp"),                                 # a subcircuit left open
    (".include blocks.sp", ".include none.sp", "deck.sp"),          # a missing file
    (".lib models.lib mos_tt", ".lib none.lib mos_tt", "deck.sp"),  # a missing model file
    ("Xdut a y wl vdd 0 top", "Xmacro a y wl vdd 0 top", "deck.sp"),  # no macro instance
    ("XN y a vss vss", "MN y a vss vss", "blocks.sp"),              # a bare MOS card
])
def test_a_garbled_deck_fails(tmp_path, old, new, name):
    with pytest.raises(mos_count.CountError):
        mos_count.count(garbled(tmp_path, old, new, name))


def test_a_continuation_with_no_line_fails(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("* title\n+ Xdut a b top\n")
    with pytest.raises(mos_count.CountError):
        mos_count.count(path)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(mos_count.CountError):
        mos_count.main([str(tmp_path / "none.sp")])
