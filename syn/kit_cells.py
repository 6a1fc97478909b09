# ==============================================================================
# kit_cells.py : kit cell pin order for Yosys SPICE output
# ==============================================================================
"""Two steps around write_spice.

stubs    : blackbox modules whose ports follow the kit subcircuits' own order,
           directions from the Liberty, VDD and VSS last as inout
supplies : ties each instance's VDD and VSS pins, puts the ports in the order
           of the RTL module header (Yosys keeps no port order) and adds the
           supplies last
"""

import argparse
import pathlib
import re
import sys

SUPPLIES = ("VDD", "VSS")


def subcircuits(spice_path, devices=None):
    """Name to pin list, from the .subckt lines of the kit netlist; fills
    devices with the number of MOS instances of each subcircuit."""
    cells, name = {}, None
    for line in pathlib.Path(spice_path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = words[2:]
            if devices is not None:
                devices[name] = 0
        elif words[0].lower() == ".ends":
            name = None
        elif name and devices is not None and words[0][0] in "Xx":
            devices[name] += 1
    return cells


def directions(liberty_path):
    """Cell name to {pin: direction}, from the Liberty pin groups."""
    cells, cell = {}, None
    pin = None
    for line in pathlib.Path(liberty_path).read_text().splitlines():
        match = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if match:
            cell = cells.setdefault(match.group(1), {})
            continue
        match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if match and cell is not None:
            pin = match.group(1)
            continue
        match = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if match and cell is not None and pin is not None:
            cell[pin] = match.group(1)
            pin = None
    return cells


def write_stubs(spice_path, liberty_path, out):
    pins = subcircuits(spice_path)
    sides = directions(liberty_path)
    for name, ports in pins.items():
        if name not in sides:
            continue
        lines = [f"(* blackbox *)\nmodule {name} ({', '.join(ports)});"]
        for port in ports:
            if port in SUPPLIES:
                lines.append(f"  inout {port};")
            elif port in sides[name]:
                lines.append(f"  {sides[name][port]} {port};")
            else:
                sys.exit(f"{name}: pin {port} not in the Liberty")
        lines.append("endmodule\n")
        out.write("\n".join(lines) + "\n")


def header_ports(rtl_path, module):
    """Scalar port names in the order of the module's ANSI header."""
    text = pathlib.Path(rtl_path).read_text()
    start = re.search(rf"\bmodule\s+{module}\b", text)
    if not start:
        sys.exit(f"no module {module} in {rtl_path}")
    body = text[start.end():]
    body = body[body.index(") (") + 3 if "#(" in body.split(";")[0] else body.index("(") + 1:]
    body = body[:body.index(");")]
    ports = []
    for line in body.splitlines():
        line = line.split("//")[0].strip()
        match = re.match(r"(input|output|inout)\s+(?:logic\s+|wire\s+)?(.*)", line)
        if not match:
            continue
        if "[" in match.group(2):
            sys.exit(f"vector port in {line}")
        ports += [name.strip() for name in match.group(2).split(",") if name.strip()]
    return ports


def tie_supplies(spice_path, raw_path, rtl_path, module, out):
    """Replace each instance's unconnected supply pins by VDD and VSS."""
    devices = {}
    pins = subcircuits(spice_path, devices)
    order = header_ports(rtl_path, module)
    raw = pathlib.Path(raw_path).read_text().splitlines()
    cells = [line.split()[-1] for line in raw if line[:1] in ("X", "x")]
    # transistor count, for the benches' time estimates
    out.write(f".param {module}_devices = {sum(devices[cell] for cell in cells)}\n")
    for line in raw:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if words[1] != module or sorted(words[2:]) != sorted(order):
                sys.exit(f"ports of {words[1]} differ from the RTL header")
            out.write(" ".join([".subckt", module, *order, *SUPPLIES]) + "\n")
        elif words[0].lower() == ".ends":
            out.write(".ends " + module + "\n")
        elif words[0][0] in "Xx":
            cell, nets = words[-1], words[1:-1]
            if cell not in pins or len(nets) != len(pins[cell]):
                sys.exit(f"pin count of {words[0]} does not match {cell}")
            for index, port in enumerate(pins[cell]):
                if port in SUPPLIES:
                    if not nets[index].startswith("_NC"):
                        sys.exit(f"{words[0]}: {port} already on {nets[index]}")
                    nets[index] = port
            out.write(" ".join([words[0], *nets, cell]) + "\n")
        else:
            out.write(line + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("stubs", "supplies"))
    parser.add_argument("--spice", required=True, help="kit stdcell SPICE")
    parser.add_argument("--liberty", help="kit Liberty, for stubs")
    parser.add_argument("--raw", help="write_spice output, for supplies")
    parser.add_argument("--rtl", help="RTL source, for the port order")
    parser.add_argument("--module", default="sequencer")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    with open(args.out, "w") as out:
        if args.step == "stubs":
            write_stubs(args.spice, args.liberty, out)
        else:
            tie_supplies(args.spice, args.raw, args.rtl, args.module, out)


if __name__ == "__main__":
    main()
