# ==============================================================================
# test_column.py : column block wiring against the bit-to-column map
# ==============================================================================

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCK = ROOT / "blocks" / "column.sp"
LEAVES = ["precharge", "write_driver", "read_mux", "strongarm", "sr_latch", "col_control"]
BITS = range(8)
COLUMNS = range(16)

PORTS = (["PCH_N", "WDEN", "SAE", "SEL0", "SEL1"] + [f"D{b}" for b in BITS]
         + [f"BL{c}" for c in COLUMNS] + [f"BLB{c}" for c in COLUMNS]
         + [f"DOUT{b}" for b in BITS] + ["VDD", "VDDA", "VSS"])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_leaf(text):
    """Ports and devices (name: drain, gate, source, body) of one xschem netlist."""
    ports, devices = None, {}
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx" and len(words) >= 6:
            devices[words[0][1:]] = tuple(words[1:5])
        elif not words[0].startswith("."):
            raise ValueError(f"unparsed line: {line}")
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, devices


def parse_block(text, leaves):
    """Ports and instances (name: subcircuit, {port: net}) of a block built from known leaves."""
    ports, instances, inside = None, {}, False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise ValueError("nested .subckt")
            ports, inside = words[2:], True
        elif head.startswith(".ends"):
            inside = False
        elif head[0] == "x" and inside:
            cell = words[-1]
            if cell not in leaves:
                raise ValueError(f"unknown subcircuit in: {line}")
            nets = words[1:-1]
            if len(nets) != len(leaves[cell]):
                raise ValueError(f"{len(nets)} nets for {len(leaves[cell])} ports in: {line}")
            if words[0] in instances:
                raise ValueError(f"instance named twice: {words[0]}")
            instances[words[0]] = (cell, dict(zip(leaves[cell], nets)))
        elif head[0] == "c" and inside and len(words) == 4:
            continue
        else:
            raise ValueError(f"unparsed line: {line}")
    if ports is None or inside:
        raise ValueError("no complete .subckt")
    return ports, instances


def only(instances, cell, **pins):
    found = [(name, nets) for name, (kind, nets) in instances.items()
             if kind == cell and all(nets[p] == n for p, n in pins.items())]
    assert len(found) == 1, f"{len(found)} {cell} with {pins}"
    return found[0][1]


def check_wiring(ports, instances):
    assert ports == PORTS
    control = only(instances, "col_control")
    assert [control[p] for p in ("SEL0", "SEL1", "WDEN", "SAE")] == ["SEL0", "SEL1", "WDEN", "SAE"]

    for c in COLUMNS:
        only(instances, "precharge", BL=f"BL{c}", BLB=f"BLB{c}", PCH_N="PCH_N", VDDA="VDDA")

    owner = {}
    for b in BITS:
        even, odd = 2 * b, 2 * b + 1
        lines = {"BL0": f"BL{even}", "BLB0": f"BLB{even}", "BL1": f"BL{odd}", "BLB1": f"BLB{odd}"}
        write = only(instances, "write_driver", D=f"D{b}")
        assert {p: write[p] for p in lines} == lines, f"bit {b} write columns"
        assert write["WSEL0"] == control["WSEL0"] and write["WSEL1"] == control["WSEL1"]
        assert write["WDEN_N"] == control["WDEN_N"]

        mux = only(instances, "read_mux", BL0=f"BL{even}")
        assert {p: mux[p] for p in lines} == lines, f"bit {b} read columns"
        assert mux["SEL0_N"] == control["SEL0_N"] and mux["SEL1_N"] == control["SEL1_N"]

        # stored 1 keeps BL high, so the OUTN side falls and sets DOUT
        sense = only(instances, "strongarm", INP=mux["RBL"], INN=mux["RBLB"])
        assert sense["SAE"] == control["SAE_DRIVE"]
        latch = only(instances, "sr_latch", S_N=sense["OUTN"], R_N=sense["OUTP"])
        assert latch["DOUT"] == f"DOUT{b}", f"bit {b} output"

        for net in (mux["RBL"], mux["RBLB"], sense["OUTP"], sense["OUTN"], f"D{b}", f"DOUT{b}"):
            assert owner.setdefault(net, b) == b, f"{net} shared by bits {owner[net]} and {b}"

    # every data line reaches exactly one leaf pin
    for net in [f"D{b}" for b in BITS] + [f"DOUT{b}" for b in BITS]:
        uses = [name for name, (_, nets) in instances.items() for n in nets.values() if n == net]
        assert len(uses) == 1, f"{net} on {uses}"


@pytest.fixture(scope="module")
def leaves():
    found = {}
    for leaf in LEAVES:
        subprocess.run(["make", "-C", str(ROOT), f"build/xschem/{leaf}.spice"], check=True)
        found[leaf] = parse_leaf((ROOT / "build" / "xschem" / f"{leaf}.spice").read_text())
    return found


@pytest.fixture(scope="module")
def block(leaves):
    return parse_block(BLOCK.read_text(), {name: ports for name, (ports, _) in leaves.items()})


def test_block_wiring(block):
    check_wiring(*block)


@pytest.mark.parametrize("old, new", [
    ("D0 BL0 BLB0", "D1 BL0 BLB0"),                       # data bits swapped
    ("WDEN_N D3 BL6 BLB6 BL7 BLB7", "WDEN_N D3 BL7 BLB7 BL6 BLB6"),  # columns swapped
    ("RBL2 RBLB2 RESET_N2 SET_N2", "RBLB2 RBL2 RESET_N2 SET_N2"),    # amplifier inputs swapped
    ("Xlatch5  SET_N5 RESET_N5 DOUT5", "Xlatch5  SET_N5 RESET_N5 DOUT6"),
])
def test_wiring_check_catches_slips(leaves, old, new):
    text = BLOCK.read_text()
    assert old in text
    if old.startswith("D0"):
        text = text.replace("WDEN_N D1 BL2", "WDEN_N D0 BL2")
    ports, instances = parse_block(text.replace(old, new), {n: p for n, (p, _) in leaves.items()})
    with pytest.raises(AssertionError):
        check_wiring(ports, instances)


def test_write_polarity(leaves):
    _, devices = leaves["write_driver"]
    drains = {}
    for d, g, s, _ in devices.values():
        drains.setdefault(d, []).append((g, s))

    def pulldown_inputs(bitline):
        # bitline -> mux -> write node -> pull-down gate -> gates of the NOR's NMOS
        node = next(s for d, g, s, _ in devices.values() if d == bitline and g == "WSEL0")
        gate = next(g for d, g, s, _ in devices.values() if d == node and s == "VSS")
        return {g for g, s in drains[gate] if s == "VSS"}

    pulled_up = {d for d, g, s, _ in devices.values() if g == "D" and s == "VDD"}
    inverted = next(d for d, g, s, _ in devices.values() if g == "D" and s == "VSS" and d in pulled_up)
    # D = 1 must pull BLB low, D = 0 must pull BL low
    assert pulldown_inputs("BLB0") == {inverted, "WDEN_N"}
    assert pulldown_inputs("BL0") == {"D", "WDEN_N"}


def check_high_side(devices):
    """Every bitline reaches its write node through an NMOS on its select and a PMOS on the inverted select,
    and the write node is pulled up to VDD by a PMOS that shares the gate of its pull-down."""
    nmos = [(d, g, s) for d, g, s, b in devices.values() if b == "VSS"]
    pmos = [(d, g, s) for d, g, s, b in devices.values() if b == "VDD"]

    def joins(kind, a, b, gate):
        return [(d, g, s) for d, g, s in kind if {d, s} == {a, b} and g == gate]

    for bitline, select in (("BL0", "WSEL0"), ("BLB0", "WSEL0"), ("BL1", "WSEL1"), ("BLB1", "WSEL1")):
        passes = [(d, g, s) for d, g, s in nmos if bitline in (d, s) and g == select]
        assert len(passes) == 1, f"{bitline}: {len(passes)} NMOS on {select}"
        d, _, s = passes[0]
        node = s if d == bitline else d
        inverted = [g for d, g, s in pmos if {d, s} == {bitline, node}]
        assert len(inverted) == 1, f"{bitline}: no PMOS beside the NMOS mux"
        assert joins(pmos, inverted[0], "VDD", select) and joins(nmos, inverted[0], "VSS", select), \
            f"{bitline}: PMOS mux gate {inverted[0]} is not the inverse of {select}"
        pulldown = [g for d, g, s in nmos if {d, s} == {node, "VSS"}]
        pullup = [g for d, g, s in pmos if {d, s} == {node, "VDD"}]
        assert len(pulldown) == 1 and pullup == pulldown, f"{node}: pull-up gates {pullup}, pull-down gates {pulldown}"


def test_high_side_is_driven_to_vdd(leaves):
    _, devices = leaves["write_driver"]
    check_high_side(devices)


@pytest.mark.parametrize("name, pin, net", [
    ("PM0", 1, "WSEL0"),    # PMOS mux on the select itself: never on while writing
    ("PH0", 1, "WBLB"),     # cross-coupled holder: on only once the other side has fallen
    ("PM2", 2, "WBLB"),     # PMOS mux to the wrong write node
])
def test_high_side_check_catches_slips(leaves, name, pin, net):
    _, devices = leaves["write_driver"]
    changed = dict(devices)
    pins = list(changed[name])
    pins[pin] = net
    changed[name] = tuple(pins)
    with pytest.raises(AssertionError):
        check_high_side(changed)


def test_sense_polarity(leaves):
    _, devices = leaves["strongarm"]
    node = next(d for d, g, s, _ in devices.values() if g == "INP")
    above = {d for d, g, s, _ in devices.values() if s == node}
    assert above == {"OUTN"}


def test_parser_rejects_garbage(leaves):
    known = {n: p for n, (p, _) in leaves.items()}
    body = ".subckt column A\n{}\n.ends column\n"
    with pytest.raises(ValueError):
        parse_block(body.format("Xwrite0 WSEL0 WSEL1 write_driver"), known)
    with pytest.raises(ValueError):
        parse_block(body.format("Xbad A B C no_such_cell"), known)
    with pytest.raises(ValueError):
        parse_block(body.format("R1 A B 1k"), known)
    with pytest.raises(ValueError):
        parse_block(body.format("Xwrite0 WSEL0 WSEL1 WDEN_N D0 BL0 BLB0 BL1 BLB1 VDD VSS write_driver").replace(
            ".ends column\n", ""), known)
    with pytest.raises(ValueError):
        parse_leaf("XN1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
