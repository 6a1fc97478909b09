# ==============================================================================
# test_bitcell.py : bitcell netlist against its connection table
# ==============================================================================

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ("bitcell", "bitcell_lean")

# drain, gate, source of each device, state Q = 0 holds QB = S0 = 1, S1 = 0
# NMOS sources on VSSA, bodies on VSS
TABLE = {
    "P1": ("QB", "Q", "VDDA"),
    "P2": ("Q", "QB", "VDDA"),
    "P3": ("S0", "Q", "VDDA"),
    "P4": ("S1", "QB", "VDDA"),
    "N1": ("S1", "S0", "VSSA"),
    "N2": ("S0", "S1", "VSSA"),
    "N3": ("QB", "S1", "VSSA"),
    "N4": ("Q", "S0", "VSSA"),
    "N5": ("S0", "WL", "BLB"),
    "N6": ("S1", "WL", "BL"),
    "N7": ("QB", "WL", "BLB"),
    "N8": ("Q", "WL", "BL"),
}


def parse(text):
    devices = {}
    ports = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Xx":
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            devices[words[0][1:]] = {"nets": tuple(positional[:-1]), "model": positional[-1], **params}
        elif not words[0].startswith("."):
            raise ValueError(f"unparsed line: {line}")
    if ports is None:
        raise ValueError("no .subckt line")
    return ports, devices


def um(value):
    assert value.endswith("u"), value
    return float(value[:-1])


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    netlist = f"build/xschem/{request.param}.spice"
    subprocess.run(["make", "-C", str(ROOT), netlist], check=True)
    return parse((ROOT / netlist).read_text())


def test_ports(cell):
    ports, _ = cell
    assert ports == ["WL", "BL", "BLB", "VDDA", "VSSA", "VSS"]


def transistors(devices):
    return {name: d for name, d in devices.items() if d["model"].startswith("sg13_lv_")}


def test_connections(cell):
    _, devices = cell
    assert set(transistors(devices)) == set(TABLE)
    for name, (drain, gate, source) in TABLE.items():
        nets = devices[name]["nets"]
        kind = "pmos" if name[0] == "P" else "nmos"
        bulk = "VDDA" if kind == "pmos" else "VSS"
        assert devices[name]["model"] == f"sg13_lv_{kind}"
        # a MOS is symmetric, so drain and source may swap
        assert nets[1] == gate and {nets[0], nets[2]} == {drain, source} and nets[3] == bulk, name


def test_sizing_relations(cell):
    _, devices = cell
    ratio = {name: um(d["w"]) / um(d["l"]) for name, d in transistors(devices).items()}
    for access in ("N5", "N6", "N7", "N8"):
        assert min(ratio["N1"], ratio["N2"], ratio["N3"], ratio["N4"]) > ratio[access]
        assert ratio[access] > max(ratio["P1"], ratio["P2"], ratio["P3"], ratio["P4"])


def test_capacitors_hang_on_the_s_nodes(cell):
    _, devices = cell
    capacitors = {d["nets"] for d in devices.values() if d["model"] == "cap_cmim"}
    assert capacitors in (set(), {("S0", "VSS"), ("S1", "VSS")})


def test_parser_rejects_garbage():
    with pytest.raises(ValueError):
        parse("XN1 a b c d sg13_lv_nmos w=1u l=0.13u\n")
    with pytest.raises(ValueError):
        parse(".subckt bitcell A\nR1 a b 1k\n.ends\n")
