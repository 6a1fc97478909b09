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
