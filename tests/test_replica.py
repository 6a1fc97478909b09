# ==============================================================================
# test_replica.py : replica column wiring against the array cell
# ==============================================================================

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "replica.sp"
CELL = ROOT / "build" / "xschem" / "bitcell_lean.spice"
LEAVES = ["precharge", "write_driver", "read_mux"]

PORTS = ["RWL", "READ", "RBLR", "PCH_N", "VDD", "VDDA", "VSSA", "VSS"]
ACTIVE = 8
CELLS = 16
BITLINE_FF = 28.16


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def size(words, key):
    for word in words:
        if word.startswith(key + "="):
            return word.split("=", 1)[1]
    raise ValueError(f"no {key} in {' '.join(words)}")


def parse(text):
    """Ports, MOS (name: drain, gate, source, body, model, w, l), subcircuit
    instances (name: cell, nets) and capacitors (name: nets, value)."""
    ports, mos, instances, capacitors, inside = None, {}, {}, {}, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports, inside = words[2:], True
        elif head.startswith(".ends"):
            inside = False
        elif not inside:
            continue
        elif head[0] == "x" and words[5].startswith("sg13_lv_"):
            mos[words[0]] = tuple(words[1:6]) + (size(words, "w"), size(words, "l"))
        elif head[0] == "x" and words[3] == "cap_cmim":
            capacitors[words[0]] = (tuple(words[1:3]), "mim")
        elif head[0] == "x":
            instances[words[0]] = (words[-1], words[1:-1])
        elif head[0] == "c":
            capacitors[words[0]] = (tuple(words[1:3]), words[3])
        else:
            raise ValueError(f"unparsed line: {line}")
    return ports, mos, instances, capacitors


def cell_sizes():
    """Width and length of the array cell's access and read pull-down devices."""
    _, mos, _, _ = parse(CELL.read_text())
    return {name[1:]: (w, l) for name, (_, _, _, _, _, w, l) in mos.items()}


@pytest.fixture(scope="module")
def block():
    for leaf in ["bitcell_lean"] + LEAVES:
        subprocess.run(["make", "-C", str(ROOT), f"build/xschem/{leaf}.spice"], check=True)
    return parse(BLOCK.read_text())


def read_paths(mos, wordline, source):
    """Access devices on RBLR with the given gate, each with its pull-down to source as in the array."""
    paths = []
    for name, (drain, gate, _, body, model, w, l) in mos.items():
        if drain == "RBLR" and gate == wordline and model == "sg13_lv_nmos":
            node = mos[name][2]
            down = [(n, d) for n, d in mos.items() if d[0] == node and d[2] == source]
            assert len(down) == 1, f"{name}: {len(down)} pull-downs from {node} to {source}"
            paths.append(((w, l), down[0]))
    return paths


def source_driver(instances):
    """Input of the kit inverter that drives the read cells' source line SRC."""
    drivers = [(cell, nets) for cell, nets in instances.values() if nets and nets[0] == "SRC"]
    assert len(drivers) == 1, f"{len(drivers)} drivers on SRC"
    cell, nets = drivers[0]
    assert cell.startswith("sg13g2_inv_") and nets[2:] == ["VDD", "VSS"], f"SRC driven by {cell} {nets}"
    return nets[1]


def test_ports(block):
    ports, _, _, _ = block
    assert ports == PORTS


def test_active_and_off_cells(block):
    _, mos, _, _ = block
    sizes = cell_sizes()
    active = read_paths(mos, "RWL", "SRC")
    off = read_paths(mos, "VSS", "VSSA")
    others = {d[1] for d in mos.values() if d[0] == "RBLR"} - {"RWL", "VSS"}
    assert not others, f"replica access gates on {others}"
    assert len(active) == 2 * ACTIVE, f"{len(active)} access devices read on the replica wordline"
    assert len(off) == 2 * (CELLS - ACTIVE), f"{len(off)} access devices held off"
    for access, (name, (_, gate, _, body, model, w, l)) in active + off:
        assert access == sizes["N8"] == sizes["N6"], f"access device {access}, cell {sizes['N8']}"
        assert gate == "VDDA" and body == "VSS", f"{name}: stored state not tied to 0"
        assert (w, l) in (sizes["N4"], sizes["N1"]), f"{name}: {w}/{l} is no cell pull-down"
    pulls = sorted((w, l) for _, (_, (_, _, _, _, _, w, l)) in active)
    assert pulls == sorted([sizes["N4"], sizes["N1"]] * ACTIVE), "each active cell reads through N8-N4 and N6-N1"
    # the read cells' other two access devices load RWL as in a real row
    gate_loads = [d for d in mos.values() if d[1] == "RWL" and d[0] != "RBLR"]
    assert len(gate_loads) == 2 * ACTIVE and all((w, l) == sizes["N8"] for *_, w, l in gate_loads)


def test_source_line_low_in_reads_only(block):
    _, _, instances, _ = block
    assert source_driver(instances) == "READ"


def test_bitline_load(block):
    _, _, instances, capacitors = block
    cells = sorted(cell for cell, _ in instances.values())
    assert cells == sorted(LEAVES + ["sg13g2_inv_4"])
    by_cell = {cell: nets for cell, nets in instances.values()}
    assert by_cell["precharge"][:2] == ["PCH_N", "RBLR"]
    assert by_cell["write_driver"][4] == "RBLR" and by_cell["write_driver"][:3] == ["VSS", "VSS", "VDD"]
    assert by_cell["read_mux"][2] == "RBLR" and by_cell["read_mux"][0] == "VSS"
    wire = [value for nets, value in capacitors.values() if nets == ("RBLR", "VSS")]
    assert wire == [f"{BITLINE_FF:g}f"]


@pytest.mark.parametrize("old, new", [
    ("XN8_3  RBLR  RWL", "XN8_3  RBLR  VSS "),     # one replica cell too few
    ("XN8_8  RBLR  VSS ", "XN8_8  RBLR  RWL "),    # one too many
    ("XN4_2  Q2    VDDA  SRC", "XN4_2  Q2    VDDA  VSSA"),    # a read cell that pulls RBLR in writes
    ("XN4_2  Q2    VDDA", "XN4_2  Q2    VSS "),    # state left floating
    ("XN5_1  VDDA  RWL", "XN5_1  VDDA  VSS"),      # wordline lighter than a real row's
])
def test_checks_catch_slips(block, old, new):
    text = BLOCK.read_text()
    assert old in text
    _, mos, _, _ = parse(text.replace(old, new))
    with pytest.raises(AssertionError):
        test_active_and_off_cells((None, mos, None, None))


@pytest.mark.parametrize("old, new", [
    ("Xsource SRC READ VDD", "Xsource SRC VSS VDD"),       # source line low in writes too
    ("Xsource SRC READ VDD", "Xsource SRX READ VDD"),      # source line undriven
])
def test_source_checks_catch_slips(block, old, new):
    text = BLOCK.read_text()
    assert old in text
    _, _, instances, _ = parse(text.replace(old, new))
    with pytest.raises(AssertionError):
        assert source_driver(instances) == "READ"
