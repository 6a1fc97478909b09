# ==============================================================================
# test_sequencer.py : sequencer RTL bench and synthesised netlist checks
# ==============================================================================

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "sequencer_tb.sv"
BUILD = ROOT / "build" / "sequencer"
NETLIST = BUILD / "sequencer.spice"
GATES = BUILD / "sequencer.v"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_SPICE = KIT / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_VERILOG = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]

PORTS = (
    "CLK RST_N EN SLEEP WE ADDR0 ADDR1 ADDR2 ADDR3 ADDR4 "
    "DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 WLR RBLR READ PCH_N WLEN WDEN SAE SAE_ROW SLEEP_N "
    "A0 A1 A2 A3 SEL0 SEL1 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS"
).split()
INPUTS = PORTS[:PORTS.index("RBLR") + 1]
OUTPUTS = PORTS[PORTS.index("READ"):PORTS.index("VDD")]

# delay chains of the RTL: from net, to net, kit cell, parameter giving the count
CHAINS = {
    "settle": ("PCH_N", "armed", "sg13g2_dlygate4sd1_1", None),
    "write": ("write_start", "write_end", "sg13g2_dlygate4sd2_1", "WRITE_CELLS"),
}


def kit_pins():
    pins = {}
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def kit_outputs():
    """Output pins of each kit cell, from the Liberty."""
    outputs, cell, pin = {}, None, None
    for line in KIT_LIBERTY.read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell = outputs.setdefault(match.group(1), set())
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            pin = match.group(1)
            continue
        if cell is not None and pin and re.match(r'\s*direction\s*:\s*"?output', line):
            cell.add(pin)
    return outputs


def parse(text):
    """Ports and instances (name, cell, nets) of the sequencer subcircuit."""
    ports, instances, inside = None, [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and words[1] == "sequencer":
            ports, inside = words[2:], True
        elif key == ".ends":
            inside = False
        elif inside and key[0] == "x":
            instances.append((words[0], words[-1], words[1:-1]))
        elif inside:
            raise ValueError(f"unexpected line in the sequencer: {line}")
    if ports is None:
        raise ValueError("no .subckt sequencer line")
    return ports, instances


def parameter(name):
    match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", RTL.read_text())
    assert match, f"no parameter {name} in the RTL"
    return int(match.group(1))


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-C", str(ROOT), "build/sequencer/sequencer.spice"], check=True)
    return parse(NETLIST.read_text())


def test_ports(netlist):
    ports, _ = netlist
    assert ports == PORTS


def test_pins_follow_the_kit(netlist):
    _, instances = netlist
    pins = kit_pins()
    for name, cell, nets in instances:
        assert cell in pins, f"{name}: {cell} is not a kit cell"
        assert len(nets) == len(pins[cell]), f"{name}: pin count of {cell}"
        wiring = dict(zip(pins[cell], nets))
        assert wiring["VDD"] == "VDD" and wiring["VSS"] == "VSS", f"{name}: supplies"
        assert not any(net.startswith("_NC") for net in nets), f"{name}: open pin"


def test_every_net_has_one_driver(netlist):
    """A pin order slip puts outputs on inputs: nets with two drivers or none."""
    _, instances = netlist
    pins, outputs = kit_pins(), kit_outputs()
    drivers = {net: ["port"] for net in INPUTS}
    loads = set(OUTPUTS)
    for name, cell, nets in instances:
        for pin, net in zip(pins[cell], nets):
            if pin in ("VDD", "VSS"):
                continue
            if pin in outputs[cell]:
                drivers.setdefault(net, []).append(name)
            else:
                loads.add(net)
    multiple = {net: who for net, who in drivers.items() if len(who) > 1}
    assert not multiple, f"nets with several drivers: {multiple}"
    undriven = sorted(loads - set(drivers))
    assert not undriven, f"nets without a driver: {undriven}"
    for port in INPUTS:
        assert port in loads, f"input {port} drives nothing"


def test_delay_cells_survive(netlist):
    _, instances = netlist
    pins = kit_pins()
    delays = [(name, cell, dict(zip(pins[cell], nets)))
              for name, cell, nets in instances if cell.startswith("sg13g2_dlygate")]
    by_input = {wiring["A"]: (name, cell, wiring["X"]) for name, cell, wiring in delays}
    expected = 0
    for chain, (start, end, kind, count) in CHAINS.items():
        cells = parameter(count) if count else 1
        expected += cells
        net, found = start, 0
        while net != end:
            assert net in by_input, f"{chain} chain broken after {found} cells at {net}"
            _, cell, net = by_input[net]
            assert cell == kind, f"{chain} chain holds {cell}"
            found += 1
        assert found == cells, f"{chain} chain has {found} cells, the RTL {cells}"
    assert len(delays) == expected, "delay cells outside the chains"


def simulate(design, tmp_path):
    program = tmp_path / "bench.vvp"
    sources = [str(BENCH), str(design)] + [str(path) for path in KIT_VERILOG]
    subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    print(run.stdout)
    assert run.returncode == 0
    assert "FAIL" not in run.stdout
    assert "failures = 0" in run.stdout and "PASS" in run.stdout


def test_rtl_bench(tmp_path):
    simulate(RTL, tmp_path)


def test_netlist_bench(netlist, tmp_path):
    simulate(GATES, tmp_path)
