# ==============================================================================
# test_snm.py : cell parser and flip detection of the snm bench
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import snm  # noqa: E402

CELL = """** a netlist with two cells
.subckt other A B
XN9 A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt bitcell_lean WL BL BLB VDDA VSSA VSS
*.PININFO WL:B BL:B BLB:B VDDA:B VSSA:B VSS:B
XP1 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.55u ng=1 m=1
XP2 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.55u ng=1 m=1
XP3 S0 Q VDDA VDDA sg13_lv_pmos w=0.4u l=0.35u ng=1 m=1
XP4 S1 QB VDDA VDDA sg13_lv_pmos w=0.4u l=0.35u ng=1 m=1
XN1 S1 S0 VSSA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN2 S0 S1__2 VSSA VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN3 QB S1 VSSA VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XN4 Q S0 VSSA VSS sg13_lv_nmos
+ w=0.2u l=0.13u ng=1 m=1
XN5 S0 WL BLB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XC0 S0 VSS cap_cmim w=3.8e-6 l=3.8e-6 m=1
C1 Q VSS 0.12f
.ends
"""


def variant(text=CELL):
    ports, body = snm.find_subcircuit(text, "bitcell_lean")
    return ports, snm.noise_variant(ports, snm.parse_devices(body))


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_every_storage_gate_is_fed_in_its_group():
    ports, (text, fed) = variant()
    assert ports == ["WL", "BL", "BLB", "VDDA", "VSSA", "VSS"]
    assert fed == {"q": ["XP1", "XP3"], "s1": ["XN2", "XN3"], "qb": ["XP2", "XP4"], "s0": ["XN1", "XN4"]}
    assert "EXP1 g_XP1 Q UQ 0 1" in text
    assert "EXN1 g_XN1 S0 UQB 0 1" in text
    # an extracted piece keeps its own net behind the source
    assert "EXN2 g_XN2 S1__2 UQ 0 1" in text
    # continuation joined, the access gate, capacitors and parasitics kept
    assert "XN4 Q g_XN4 VSSA VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1" in text
    assert "XN5 S0 WL BLB VSS sg13_lv_nmos" in text
    assert "XC0 S0 VSS cap_cmim" in text and "C1 Q VSS 0.12f" in text
    assert "XN9" not in text
    assert text.startswith(".subckt bitcell_lean_noise WL BL BLB VDDA VSSA VSS UQ UQB\n")


def test_the_real_cell_has_eight_fed_gates():
    netlist = ROOT / "build" / "xschem" / "bitcell_lean.spice"
    if not netlist.exists():
        pytest.skip("the cell netlist is not built")
    _, (_, fed) = variant(netlist.read_text())
    assert sum(len(gates) for gates in fed.values()) == 8


@pytest.mark.parametrize("line", ["L1 Q QB 1n", "XD1 Q VSS dantenna w=1u", ".param x=1", "XP9 Q QB VDDA sg13_lv_pmos w=1u"])
def test_unknown_or_garbled_lines_fail(line):
    text = CELL.replace("C1 Q VSS 0.12f", line)
    with pytest.raises(snm.BenchError):
        variant(text)


def test_missing_cell_or_devices_fail():
    with pytest.raises(snm.BenchError, match="no subcircuit"):
        variant(CELL.replace("bitcell_lean", "bitcell"))
    with pytest.raises(snm.BenchError, match="no .ends"):
        variant(CELL[:CELL.rindex(".ends")])
    # a cell whose S0-driven gates were lost
    text = "\n".join(line for line in CELL.split("\n") if not line.startswith(("XN1 ", "XN4 ", "+")))
    with pytest.raises(snm.BenchError, match="s0"):
        variant(text)


def test_unknown_port_fails():
    ports, _ = variant()
    with pytest.raises(snm.BenchError):
        snm.instance("x0", ports + ["VBODY"], "noise", "noise_n")
    assert snm.instance("x0", ports, "noise", "noise_n") == "x0 vdda vdda vdda vdda 0 0 noise noise_n bitcell_lean_noise"


# ------------------------------------------------------------------------------
# Flip detection
# ------------------------------------------------------------------------------

SWEEP = [n * 0.01 for n in range(40)]


def waves(state, flip_index, sweep=SWEEP):
    """Q and S1 at the stored level (QB and S0 opposite) up to flip_index, then swapped."""
    high, low = 1.2, 0.0
    result = {node: [] for node in snm.STORAGE}
    for index, _ in enumerate(sweep):
        level = state if index < flip_index else 1 - state
        for node in snm.STORAGE:
            on = level if node in snm.GROUP_Q else 1 - level
            result[node].append(high if on else low)
    return result


@pytest.mark.parametrize("state", [0, 1])
def test_margin_is_the_last_point_held(state):
    assert snm.margin(SWEEP, waves(state, 23), state) == pytest.approx(0.22)
    assert snm.margin(SWEEP, waves(state, 7), state) == pytest.approx(0.06)


@pytest.mark.parametrize("state", [0, 1])
def test_the_wrong_state_gives_zero_and_no_flip_gives_none(state):
    assert snm.margin(SWEEP, waves(1 - state, 30), state) == 0.0
    assert snm.margin(SWEEP, waves(state, len(SWEEP)), state) is None


def test_a_half_flipped_cell_counts_as_flipped():
    found = waves(0, 30)
    found["s1"][12] = 1.2
    assert snm.margin(SWEEP, found, 0) == pytest.approx(0.11)


def test_figures_read_each_state_and_fail_without_a_flip(tmp_path):
    for state, flip in ((0, 20), (1, 31)):
        data = waves(state, flip)
        names = [f"v(x{state}.{node})" for node in snm.STORAGE]
        rows = [" ".join(["v-sweep", *names])]
        rows += [" ".join(f"{value:.6e}" for value in [sweep] + [data[node][i] for node in snm.STORAGE])
                 for i, sweep in enumerate(SWEEP)]
        path = tmp_path / f"snm{state}.txt"
        path.write_text("\n".join(rows) + "\n")
        assert snm.figures(snm.read_table(path), state) == pytest.approx(SWEEP[flip - 1])
    with pytest.raises(snm.BenchError, match="no column"):
        snm.figures(snm.read_table(tmp_path / "snm0.txt"), 1)
    data = waves(0, len(SWEEP))
    rows = ["v-sweep " + " ".join(f"v(x0.{node})" for node in snm.STORAGE)]
    rows += [f"{sweep} " + " ".join(str(data[node][i]) for node in snm.STORAGE) for i, sweep in enumerate(SWEEP)]
    (tmp_path / "held.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(snm.BenchError, match="never flips"):
        snm.figures(snm.read_table(tmp_path / "held.txt"), 0)


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(snm.BenchError):
        snm.read_table(tmp_path / "absent.txt")
    path = tmp_path / "short.txt"
    path.write_text("v-sweep v(x0.q)\n0 1.2\n0.001\n0.002 1.2\n")
    with pytest.raises(snm.BenchError):
        snm.read_table(path)
    path.write_text("v-sweep v(x0.q)\n0 1.2\n0.001 nan\n0.002 1.2\n")
    with pytest.raises(snm.BenchError):
        snm.read_table(path)
    with pytest.raises(snm.BenchError, match="does not rise"):
        snm.margin([0.0, 0.02, 0.01], waves(0, 3, [0, 1, 2]), 0)
