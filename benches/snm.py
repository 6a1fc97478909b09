#!/usr/bin/env python3
# ==============================================================================
# snm.py : read static noise margin of the lean cell
# ==============================================================================
"""Read static noise margin of the lean cell, both stored states.

The cell is read from the netlist that sign-off built, so a drawn and
extracted cell is benched the same way as its schematic. A variant of the
subcircuit feeds every gate that a storage node (Q, QB, S0, S1) drives through
a series voltage source, in the direction that flips the cell: in the state
Q = 0 the gates driven by Q and S1 (at 0) are raised by vn and the gates driven
by QB and S0 (at 1) are lowered by vn; the state Q = 1 is the mirror. The
wordline and both bitlines sit at VDDA (read condition), VSSA at 0.

A DC sweep of vn holds the cell from a .nodeset operating point, one run for
each state; each point starts from the one before, so the cell keeps its state
until the state stops existing. snm_mv is the largest vn that both states
survive.

Usage, from the project root as a sign-off command bench:
    python3 benches/snm.py
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro  # noqa: E402

CELL = "bitcell_lean"
VARIANT = "bitcell_lean_noise"
STEP_MV = 1.0                   # sweep resolution
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TWO_TERMINAL = {"cap_cmim"}
# storage nodes by group: each group holds one level, the other group its complement
GROUP_Q = ("q", "s1")
GROUP_QB = ("qb", "s0")
STORAGE = GROUP_Q + GROUP_QB
# the bench's nets for the cell's ports
PORT_NETS = {"wl": "vdda", "bl": "vdda", "blb": "vdda", "vdda": "vdda", "vssa": "0", "vss": "0"}

FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|unable to open|undefined parameter|"
                    r"too (few|many) parameters|no such (vector|command)|could not find|"
                    r"dc solution failed|iteration limit reached|gmin stepping failed|source stepping failed",
                    re.I | re.M)


BenchError = macro.BenchError


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE netlist with '+' continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.split("\n"), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def find_subcircuit(text, name):
    """Ports and body lines of one subcircuit; body lines keep their line numbers."""
    ports, body, inside = None, [], False
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise BenchError(f"line {number}: subcircuit {name} defined twice")
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".subckt":
            raise BenchError(f"line {number}: subcircuit inside {name}")
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if ports is None:
        raise BenchError(f"no subcircuit {name} in the netlist")
    if inside:
        raise BenchError(f"subcircuit {name} has no .ends")
    return ports, body


def base_net(net):
    """The logical net of a net piece: an extracted Q__3 is a piece of Q."""
    return net.lower().split("__")[0]


def parse_devices(body):
    """Devices of a subcircuit body as dicts: name, kind (mos, passive, parasitic), nets, rest.

    Any line that is neither a comment, a kit MOS, a kit MIM capacitor nor a
    plain R or C element is an error, so that nothing of the cell is dropped.
    """
    devices = []
    for number, line in body:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        first = words[0][0].lower()
        if first == "x":
            positional = [word for word in words if "=" not in word]
            model = positional[-1].lower()
            nets = positional[1:-1]
            rest = words[len(positional):]
            if any("=" not in word for word in rest):
                raise BenchError(f"line {number}: parameters before nets: {line[:60]}")
            if model in MOS:
                kind, count = "mos", 4
            elif model in TWO_TERMINAL:
                kind, count = "passive", 2
            else:
                raise BenchError(f"line {number}: unknown device {model}: {line[:60]}")
            if len(nets) != count:
                raise BenchError(f"line {number}: {model} with {len(nets)} nets: {line[:60]}")
            devices.append({"name": words[0], "kind": kind, "nets": nets, "model": positional[-1], "rest": rest})
        elif first in ("c", "r") and len(words) >= 4:
            devices.append({"name": words[0], "kind": "parasitic", "nets": words[1:3], "model": None, "rest": words[3:]})
        else:
            raise BenchError(f"line {number}: unknown line: {line[:60]}")
    return devices


def noise_variant(ports, devices):
    """The variant subcircuit text: each storage-driven gate behind a series source, and the gates so fed.

    Port UQ carries the noise added to gates driven by Q and S1, port UQB the
    noise added to gates driven by QB and S0.
    """
    lines = [f".subckt {VARIANT} {' '.join(ports)} UQ UQB"]
    fed = {node: [] for node in STORAGE}
    sources = []
    for device in devices:
        nets = list(device["nets"])
        if device["kind"] == "mos" and base_net(nets[1]) in fed:
            node = base_net(nets[1])
            gate = f"g_{device['name']}"
            control = "UQ" if node in GROUP_Q else "UQB"
            sources.append(f"E{device['name']} {gate} {nets[1]} {control} 0 1")
            fed[node].append(device["name"])
            nets[1] = gate
        model = [device["model"]] if device["model"] else []
        lines.append(" ".join([device["name"], *nets, *model, *device["rest"]]))
    if missing := [node for node in STORAGE if not fed[node]]:
        raise BenchError(f"no gate driven by {', '.join(missing)} in {CELL}: the cell's devices were not found")
    lines += ["* series noise sources", *sources, f".ends {VARIANT}"]
    return "\n".join(lines) + "\n", fed


def instance(name, ports, first, second):
    """An instance of the variant with its ports on the bench nets and the noise on first (UQ) and second (UQB)."""
    nets = []
    for port in ports:
        if port.lower() not in PORT_NETS:
            raise BenchError(f"{CELL} has a port {port} that the bench does not know")
        nets.append(PORT_NETS[port.lower()])
    return f"{name} {' '.join(nets)} {first} {second} {VARIANT}"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, variant, ports, vdda, state, folder):
    """One cell holding Q = state under a DC sweep of the noise.

    Each state has its own run: when one cell's flip sends ngspice into gmin
    or source stepping, the whole circuit is solved afresh, and a second cell
    in the same run loses its state with the first.
    """
    stop = round(vdda, 3)
    nodes = [f"v(x{state}.{node})" for node in STORAGE]
    levels = {"q": state, "s1": state, "qb": 1 - state, "s0": 1 - state}
    # UQ feeds the gates driven by Q and S1: raised when they hold 0
    first, second = ("noise", "noise_n") if state == 0 else ("noise_n", "noise")
    lines = [f"* simgard snm, Q = {state}", f".include {header}", f".include {variant}", "",
             "* supply; wordline and both bitlines at VDDA", "Vvdda vdda 0 {vdda}", "",
             "* noise and its mirror", "Vnoise noise 0 0", "Enoise noise_n 0 noise 0 -1", "",
             "* gates driven by a node at 0 raised, by a node at 1 lowered",
             instance(f"x{state}", ports, first, second), "",
             ".nodeset " + " ".join(f"v(x{state}.{node})={'{vdda}' if level else 0}" for node, level in levels.items()), "",
             ".control", "set num_threads=1", "save " + " ".join(nodes),
             f"dc Vnoise 0 {stop} {STEP_MV / 1000:g}",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             f"wrdata snm{state}.txt " + " ".join(nodes), "rusage time", "quit", ".endc", ".end"]
    path = pathlib.Path(folder) / f"snm{state}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with a single scale and vector names; the scale is named 'sweep'."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds fewer than two points")
    names = ["sweep"] + [name.lower() for name in lines[0][1:]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(words)} values for {len(names)} names")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path.name} line {number}: not a number: {word[:30]}") from None
            if not math.isfinite(value):
                raise BenchError(f"{path.name} line {number}: {word}")
            columns[name].append(value)
    return columns


def holds(levels, state):
    """True when the four nodes still hold the stored state: Q and S1 on one side of QB and S0."""
    sign = 1 if state else -1
    return sign * (levels["q"] - levels["qb"]) > 0 and sign * (levels["s1"] - levels["s0"]) > 0


def margin(sweep, waves, state):
    """The largest noise that the cell survives: the last point before its first flip.

    Returns 0 when the state is already lost at the first point, and None when
    the cell never flips inside the sweep.
    """
    if any(later <= earlier for earlier, later in zip(sweep, sweep[1:])):
        raise BenchError("the sweep does not rise")
    for index, value in enumerate(sweep):
        if not holds({node: waves[node][index] for node in STORAGE}, state):
            return sweep[index - 1] if index else 0.0
    return None


def figures(table, state):
    """snm of the cell holding Q = state, in volts."""
    names = {node: f"v(x{state}.{node})" for node in STORAGE}
    if missing := [name for name in names.values() if name not in table]:
        raise BenchError(f"no column {missing[0]}")
    value = margin(table["sweep"], {node: table[name] for node, name in names.items()}, state)
    if value is None:
        raise BenchError(f"the cell in state Q = {state} never flips up to {table['sweep'][-1]:.3f} V: the noise sources do not reach it")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdda = float(os.environ.get("SIGNOFF_VDDA", os.environ["SIGNOFF_VDD"]))
    ports, body = find_subcircuit(pathlib.Path(netlist).read_text(), CELL)
    text, fed = noise_variant(ports, parse_devices(body))
    variant = folder / "snm_cell.spice"
    variant.write_text(text)
    found, cpu = {}, 0.0
    for state in (0, 1):
        cpu += macro.simulate(deck(header, variant, ports, vdda, state, folder), 5, FAILED)[1]
        found[state] = figures(read_table(folder / f"snm{state}.txt"), state)
    print(f"noise_gates = {sum(len(gates) for gates in fed.values())}")
    print(f"snm_q0_mv = {1e3 * found[0]:.1f}")
    print(f"snm_q1_mv = {1e3 * found[1]:.1f}")
    print(f"snm_mv = {1e3 * min(found.values()):.1f}")
    print(f"cpu_s = {cpu:.2f}")

if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"snm bench failed: {error}", file=sys.stderr)
        sys.exit(1)
