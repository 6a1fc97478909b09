#!/usr/bin/env python3
# ==============================================================================
# macro.py : whole-macro function benches, patterns and figures
# ==============================================================================
"""Whole-macro transistor benches: the checkerboard function run and the
unique-data run.

Each run is split into independent parts that ngspice simulates side by side.
A part writes and reads back its own words, starting from cell states that
hold the opposite data, so a failed write still shows. Every read is placed so
that it must move DOUT: a read that never happens leaves DOUT at the previous
value, which is wrong in every bit.

The read, write and hold runs use the same deck: far-end words read in
turn across a row change, the far-end cell written both ways, and the macro
idle with the clock stopped, awake and in the settled retention state.

Usage, from the project root as a sign-off command bench:
    python3 benches/macro.py function
    python3 benches/macro.py unique
    python3 benches/macro.py retention
    python3 benches/macro.py read
    python3 benches/macro.py write
    python3 benches/macro.py hold
    python3 benches/macro.py blocks
"""

import bisect
import concurrent.futures
import contextlib
import fcntl
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gen_array  # noqa: E402
import metering  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD_NS = 10.0
EDGE_NS = 0.1
WORDS = 32
BITS = 8
ROWS = 16
READ_LEVEL = 0.2          # a read bit must lie within 20% of its rail
SAMPLE_NS = 9.0           # DOUT is sampled this long after the read's edge


class BenchError(Exception):
    """The bench could not run or its output can't be read: never a pass."""


# ------------------------------------------------------------------------------
# Data patterns
# ------------------------------------------------------------------------------

def location(word):
    """Row and column of bit 0 of a word, and the columns of all its bits."""
    row, select = word >> 1, word & 1
    return row, [2 * bit + select for bit in range(BITS)]


def checkerboard(word, inverse=False):
    """Cell (row, column) holds (row + column) mod 2, so a word is 0x00 or 0xFF."""
    row, columns = location(word)
    value = sum((((row + column) % 2) ^ inverse) << bit for bit, column in enumerate(columns))
    return value


def unique_data():
    """32 distinct bytes as 16 complementary pairs, word 2k holding x and word 2k+1 its complement.

    Bits 0 to 3 of x count k, bits 4 to 6 are parities of neighbouring count
    bits and bit 7 is 0, so every data bit has a sequence over the words that
    no other bit has, and no word equals another.
    """
    data = []
    for pair in range(WORDS // 2):
        bits = [(pair >> n) & 1 for n in range(4)]
        bits += [bits[0] ^ bits[1], bits[1] ^ bits[2], bits[2] ^ bits[3], 0]
        value = sum(bit << n for n, bit in enumerate(bits))
        data += [value, value ^ 0xFF]
    return data


def access(write, word, data=0):
    return {"write": write, "word": word, "data": data}


def checkerboard_part(first, count=8):
    """Write and read back the checkerboard, then its inverse, on words first .. first + count - 1.

    Reads go in the order 0, 1, 3, 2, 4, 5, 7, 6 for the checkerboard and 1,
    0, 2, 3, 5, 4, 6, 7 for its inverse, so that every read moves every bit of
    DOUT; the output latches start from the complement of the first read
    (dout_start).
    """
    words = list(range(first, first + count))
    forward = [first + (offset ^ (offset >> 1 & 1)) for offset in range(count)]
    backward = [first + (offset ^ (~offset >> 1 & 1)) for offset in range(count)]
    steps = [access(True, word, checkerboard(word)) for word in words]
    steps += [access(False, word, checkerboard(word)) for word in forward]
    steps += [access(True, word, checkerboard(word, True)) for word in words]
    steps += [access(False, word, checkerboard(word, True)) for word in backward]
    initial = {word: checkerboard(word, True) for word in range(WORDS)}
    return steps, initial


def dout_start(steps):
    """The output latches' state at the start of a run: the complement of its first read, so that that read moves every bit."""
    return next(step["data"] for step in steps if not step["write"]) ^ 0xFF


def wake_part():
    """Read the far-end words after waking from retention, the whole array holding the checkerboard.

    Words 29 and 31 differ in every bit, so the reads 31, 29, 31 move every
    bit of DOUT after the first: the output latches' initial state does not
    survive the start in retention at every corner (at ff_hot all eight fall
    within 0.3 ns). The cells themselves are checked node by node at the end
    of the run.
    """
    second, first = FAR_WORDS[1], FAR_WORDS[0]
    steps = [access(False, word, checkerboard(word)) for word in (second, first, second)]
    return steps, {word: checkerboard(word) for word in range(WORDS)}


def unique_part(first, count=8):
    """Write the unique bytes to words first .. first + count - 1 once each, and read each back once.

    Words 2k and 2k + 1 hold complementary bytes and bit 7 of word 2k is 0, so
    the read order 1, 0, 3, 2 and so on makes every read differ from the one
    before it.
    """
    data = unique_data()
    words = list(range(first, first + count))
    steps = [access(True, word, data[word]) for word in words]
    steps += [access(False, word ^ 1, data[word ^ 1]) for word in words]
    return steps, {word: data[word] ^ 0xFF for word in range(WORDS)}


# The far end of a row is column 15, bit 7 of an odd word; rows 14 and 15
# hold opposite data in the checkerboard, so words 29 and 31 differ in every bit.
FAR_WORDS = (29, 31)
FAR_CELL = (15, 15)


def read_part():
    """Read the far-end words of rows 14 and 15 in turn; the first read only sets DOUT."""
    first, second = FAR_WORDS
    steps = [access(False, word, checkerboard(word)) for word in (second, first, second, first)]
    return steps, {word: checkerboard(word) for word in range(WORDS)}


def write_part():
    """Write the far-end cell both ways: word 31 from the checkerboard 0x00 to 0xFF and back."""
    word = FAR_WORDS[1]
    steps = [access(True, word, checkerboard(word, True)), access(True, word, checkerboard(word))]
    return steps, {word: checkerboard(word) for word in range(WORDS)}


# Words a part: a part of four checkerboard words or eight unique words (16
# accesses) runs about eight CPU minutes at tt, so the parts pack onto the cores evenly.
PATTERN_WORDS = 4
UNIQUE_WORDS = 8


def parts(bench):
    if bench == "function":
        found = [("pattern%d" % n, *checkerboard_part(PATTERN_WORDS * n, PATTERN_WORDS), False) for n in range(WORDS // PATTERN_WORDS)]
        return found + [("wake", *wake_part(), True)]
    if bench == "unique":
        return [("unique%d" % n, *unique_part(UNIQUE_WORDS * n, UNIQUE_WORDS), False) for n in range(WORDS // UNIQUE_WORDS)]
    raise BenchError(f"no bench named {bench}")


def observable(steps, start=None):
    """The reads whose expected value differs from the read before it (all of them, for a good pattern)."""
    reads = [step["data"] for step in steps if not step["write"]]
    previous = [start] + reads[:-1]
    return [now != before for now, before in zip(reads, previous)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Timing:
    """Edge k of CLK is at (k + 1) periods. Inputs move half a period before their edge."""

    # RST_N rises half a period before the first access, and the run ends
    # with the last access's cycle, as the next clock edge starts
    lead = 1
    tail_ns = 0.0

    def __init__(self, steps, sleep_cycles=0):
        self.steps = steps
        self.first = self.lead + sleep_cycles
        self.cycles = self.first + len(steps) + 1

    def edge(self, cycle):
        return (cycle + 1) * PERIOD_NS

    def stop(self):
        return self.edge(self.cycles - 1) + self.tail_ns

    def sleep_fall(self):
        """SLEEP falls at the mid-cycle instant before the last edge of the sleep cycles."""
        return self.edge(self.first - 1) - PERIOD_NS / 2

    def access_edges(self):
        return [self.edge(self.first + n) for n in range(len(self.steps))]


def pwl(levels, timing, high):
    """A PWL that moves at the mid-cycle instant before each edge. levels[k] holds from edge k - 1/2."""
    points, level = [(0.0, levels[0])], levels[0]
    for cycle, value in enumerate(levels):
        if value != level:
            start = timing.edge(cycle) - PERIOD_NS / 2
            points += [(start, level), (start + EDGE_NS, value)]
            level = value
    text = " ".join(f"{time:.3f}n {{{high}*{value}}}" for time, value in points)
    return f"PWL({text})"


def enable_access(levels, cycle, step):
    """Set EN, WE, ADDR and, for a write, DIN in the per-cycle levels for one access."""
    levels["EN"][cycle] = 1
    levels["WE"][cycle] = int(step["write"])
    for bit in range(5):
        levels[f"ADDR{bit}"][cycle] = step["word"] >> bit & 1
    if step["write"]:
        for bit in range(BITS):
            levels[f"DIN{bit}"][cycle] = step["data"] >> bit & 1


def stimulus(timing, sleep_start):
    """Per-cycle input levels: RST_N, EN, SLEEP, WE, ADDR0..4, DIN0..7."""
    cycles = timing.cycles
    levels = {"RST_N": [0] + [1] * (cycles - 1), "EN": [0] * cycles, "SLEEP": [0] * cycles, "WE": [0] * cycles}
    levels |= {f"ADDR{n}": [0] * cycles for n in range(5)} | {f"DIN{n}": [0] * cycles for n in range(BITS)}
    if sleep_start:
        levels["SLEEP"] = [1] * (timing.first - 1) + [0] * (cycles - timing.first + 1)
    for n, step in enumerate(timing.steps):
        cycle = timing.first + n
        enable_access(levels, cycle, step)
        # Hold address and data after the access so that nothing moves needlessly
        for name in levels:
            if name not in ("RST_N", "EN", "SLEEP") and cycle + 1 < cycles:
                levels[name][cycle + 1] = levels[name][cycle]
    return levels


def clock(timing):
    points = ["0n 0"]
    for cycle in range(timing.cycles):
        rise = timing.edge(cycle)
        points += [f"{rise:.3f}n 0", f"{rise + EDGE_NS:.3f}n {{vdd}}", f"{rise + PERIOD_NS / 2:.3f}n {{vdd}}",
                   f"{rise + PERIOD_NS / 2 + EDGE_NS:.3f}n 0"]
    return "PWL(" + " ".join(points) + ")"


def cell_states(initial):
    """Q, QB, S0, S1 of every cell for the stored words, 1 or 0. State Q = 0 holds QB = S0 = 1, S1 = 0."""
    states = {}
    for word, value in initial.items():
        row, columns = location(word)
        for bit, column in enumerate(columns):
            q = value >> bit & 1
            states[(row, column)] = {"q": q, "qb": 1 - q, "s0": 1 - q, "s1": q}
    return states


def off_rail(level, bit, vdda, vssa):
    """A stored node more than 10% of the cell's supply away from its rail."""
    return abs(level - (vdda if bit else vssa)) > 0.1 * (vdda - vssa)


wordline_of = gen_array.wordline


def cell_node(row, column, node, prefix="xdut."):
    return f"{prefix}xarray.xcell_{row}_{column}.{node}"


# The MIM capacitor on S0 (XC0) and S1 (XC1) has an internal node behind its
# series resistor that an initial condition on S0 or S1 does not reach.
CAPACITOR = {"s0": "xc0.1", "s1": "xc1.1"}


def initial_conditions(levels):
    """.ic cards from {(row, column): {node: volts or expression}}, MIM internal nodes included."""
    cards = []
    for (row, column), state in sorted(levels.items()):
        items = dict(state) | {CAPACITOR[node]: state[node] for node in CAPACITOR}
        cards.append(".ic " + " ".join(f"v({cell_node(row, column, node)})={value}" for node, value in items.items()))
    return cards


def header_lines(name, header, netlist, blocks):
    lines = [f"* simgard {name}", f".include {header}", f".include {netlist}"]
    return lines + [f".include {ROOT}/blocks/{block}.sp" for block in blocks]


def retention_deck(name, initial, header, netlist, folder):
    """The array and the retention switch in retention: WL low, bitlines held at VDDA by the precharge, SLEEP_N low.

    The operating point with the states given by .nodeset is the settled
    retention state, which no transient of reasonable length reaches.
    """
    lines = header_lines(name, header, netlist, ["array"])
    lines += ["", "* supplies, precharged bitlines, wordlines low, footer off", "Vvdda vdda 0 {vdda}", "Vsleep_n sleep_n 0 0"]
    lines += [f"Vbl{column} bl{column} 0 {{vdda}}" for column in range(16)] + [f"Vblb{column} blb{column} 0 {{vdda}}" for column in range(16)]
    lines += [f"Vwl{line} wl{line} 0 0" for line in range(2 * ROWS)]
    lines += ["Xarray " + " ".join(f"wl{line}" for line in range(2 * ROWS)) + " " + " ".join(f"bl{column}" for column in range(16)),
              "+ " + " ".join(f"blb{column}" for column in range(16)) + " vdda vssa 0 array",
              "* the switch's own VDDA current", "Vswitch vdda vdda_switch 0",
              "Xretention sleep_n vssa vdda_switch 0 retention_switch", ""]
    for (row, column), state in sorted(cell_states(initial).items()):
        lines.append(".nodeset " + " ".join(f"v({cell_node(row, column, node, '')})={{{value}*vdda}}" for node, value in state.items()))
    lines += ["", ".control", "op", f"print all > {name}.txt", ".endc", ".end"]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_points(path):
    """'name = value' lines of ngspice's print all, by lower-case name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path.name} line {number}: not 'name = value': {line.strip()[:60]}")
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number: {match[2][:30]}") from None
    if not found:
        raise BenchError(f"{path.name} holds no values")
    return found


def retention_levels(points, initial, vdda):
    """Node voltages of every cell from the retention operating point, checked against the stored states."""
    if "vssa" not in points:
        raise BenchError("the retention operating point has no VSSA")
    vssa, levels = points["vssa"], {}
    for (row, column), state in cell_states(initial).items():
        levels[(row, column)] = {}
        for node, value in state.items():
            key = cell_node(row, column, node, "")
            if key not in points:
                raise BenchError(f"the retention operating point has no {key}")
            if off_rail(points[key], value, vdda, vssa):
                raise BenchError(f"the retention operating point has cell {row},{column} node {node} at {points[key]:.3f} V")
            levels[(row, column)][node] = f"{points[key]:.6g}"
    return vssa, levels


def switch_levels(points):
    """Node voltages inside the retention switch at the retention operating point.

    Under uic a node without an initial condition starts at 0 V, which would
    start the clamp's reference far from its settled level.
    """
    # KLU stops on an .ic that names a node with no matrix entry of its own: the
    # resistors' thermal nodes (dt) and the bleed's midpoints (bias), which only
    # kit resistors touch. Neither holds charge, so neither needs a start value.
    return {key.split(".", 1)[1]: value for key, value in points.items()
            if re.fullmatch(r"xretention\.[\w.]+", key) and not key.endswith(".dt") and not re.fullmatch(r"xretention\.bias\d*", key)}


def deck(name, steps, initial, levels, vssa, header, netlist, folder, probes=(), switch=None, nodes=("q",), max_step_ns=None, dout=None,
         top=None):
    """The whole macro from initial conditions: levels give every cell node, vssa the array source, dout the output latches."""
    retention = vssa is not None
    timing = Timing(steps, sleep_cycles=2 if retention else 0)
    inputs = stimulus(timing, retention)
    sources = [f"Vclk_src clk_src 0 {clock(timing)}"]
    sources += [f"V{pin.lower()}_src {pin.lower()}_src 0 {pwl(value, timing, 'vdd')}" for pin, value in inputs.items()]
    if retention:
        sources += start_clamp(vssa, switch)
    path = write_macro_deck(name, sources, levels, vssa, header, netlist, folder, timing.stop(), probes, switch, nodes, max_step_ns, dout, top)
    return path, timing


def hold_deck(name, levels, vssa, header, netlist, folder, stop_ns, switch=None):
    """The idle macro with the clock stopped: reset for the first 5 ns, EN low, SLEEP high in retention.

    VSSA and REF are held for the first HOLD_CLAMP_NS (start_clamp).
    """
    sources = ["Vclk_src clk_src 0 0", "Vrst_n_src rst_n_src 0 PWL(0 0 5n 0 5.1n {vdd})"]
    sources += [f"Vsleep_src sleep_src 0 {'{vdd}' if vssa is not None else 0}"]
    sources += [f"V{pin.lower()}_src {pin.lower()}_src 0 0" for pin in INPUTS if pin not in ("CLK", "RST_N", "SLEEP")]
    clamp = start_clamp(vssa or 0.0, switch)
    return write_macro_deck(name, sources + clamp, levels, vssa, header, netlist, folder, stop_ns, ["i(vvdd)", "i(vvdda)", "v(xdut.vssa)"], switch)


def start_clamp(vssa, switch):
    """Bench switches that hold VSSA, and REF where the switch has one, at their settled levels for the first HOLD_CLAMP_NS.

    The run starts from the cell states with uic, which leaves the gate nodes
    inside every kit MOS at 0 V for the first tens of picoseconds; the charge
    that they draw would lift VSSA far from its settled level, and with the
    footer off VSSA takes microseconds to return.
    """
    clamp = [f"Vclamp vssa_clamp 0 {vssa:.6g}", f"Vrelease release 0 PWL(0 1 {HOLD_CLAMP_NS}n 1 {HOLD_CLAMP_NS + 0.1}n 0)",
             "Sclamp xdut.vssa vssa_clamp release 0 clamp", ".model clamp sw vt=0.5 vh=0.1 ron=1 roff=1e15"]
    if switch and "ref" in switch:
        # REF is a nanoampere node: the charge that the gates draw at the start would drop it, and the clamp would then pull VSSA down
        clamp += [f"Vref_clamp ref_clamp 0 {switch['ref']:.6g}", "Sref xdut.xretention.ref ref_clamp release 0 clamp"]
    return clamp


CELL_NODES = ("q", "qb", "s0", "s1")
PREDECODE_LINES = [f"prea{n}_n" for n in range(4)] + [f"preb{n}_n" for n in range(4)] + ["repl_n"]
HOLD_CLAMP_NS = 10.0
HOLD_DRIFT = 0.01    # volts that VSSA may move from its settled level over the run


def output_latches(dout):
    """.ic cards that start each bit's output latch holding bit b of dout, its amplifier precharged.

    The amplifier's outputs start high, so that neither input of the latch is
    active at the start; Q, QB and DOUT start at the held value.
    """
    cards = []
    for bit in range(BITS):
        held = "{vdd}" if dout >> bit & 1 else "0"
        other = "0" if dout >> bit & 1 else "{vdd}"
        cards.append(f".ic v(xdut.xcolumn.set_n{bit})={{vdd}} v(xdut.xcolumn.reset_n{bit})={{vdd}} "
                     f"v(xdut.xcolumn.xlatch{bit}.q)={held} v(xdut.xcolumn.xlatch{bit}.qb)={other} v(dout{bit})={held}")
    return cards


def precharged(columns):
    """.ic card of the precharged bitlines and the replica bitline."""
    # RBLR at 0 V would fire SAE at the start and set every output latch
    return ".ic " + " ".join(f"v(xdut.{line}{column})={{vdda}}" for line in ("bl", "blb") for column in range(columns)) + " v(xdut.rblr)={vdda}"


# The DOUT load is a kit register's D input. Its D pin gates only the input
# NAND of D and RESET_B, so the bench keeps those four devices, copied from the
# kit netlist, and leaves out the other 28, which a held clock leaves idle.
REGISTER = "sg13g2_dfrbpq_1"
REGISTER_INPUT = ("XN0", "XN1", "XP0", "XP1")


def register_input(stdcells):
    """The kit register's input NAND as the subcircuit register_input D RESET_B VDD VSS."""
    try:
        text = pathlib.Path(stdcells).read_text()
    except OSError as error:
        raise BenchError(f"no kit cell netlist: {error}") from error
    body = re.search(rf"^\.subckt {REGISTER} (.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError(f"no {REGISTER} in {stdcells}")
    devices = [line for line in body[1].split("\n") if line.split()[:1] and line.split()[0] in REGISTER_INPUT]
    if sorted(line.split()[0] for line in devices) != sorted(REGISTER_INPUT) or not all(" D " in line or " RESET_B " in line for line in devices):
        raise BenchError(f"{REGISTER} in {stdcells} has no input NAND of the expected devices")
    return [".subckt register_input D RESET_B VDD VSS", *devices, ".ends register_input"]


def output_loads(stdcells):
    """Every DOUT loaded by a kit register's D input and 10 fF."""
    lines = register_input(stdcells)
    for bit in range(BITS):
        lines += [f"Xload{bit} DOUT{bit} vbench vbench 0 register_input", f"Cload{bit} DOUT{bit} 0 10f"]
    return lines


def kit_cells():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


INPUTS = ["CLK", "RST_N", "EN", "SLEEP", "WE"] + [f"ADDR{n}" for n in range(5)] + [f"DIN{n}" for n in range(BITS)]


def write_macro_deck(name, sources, levels, vssa, header, netlist, folder, stop_ns, probes, switch=None, nodes=("q",), max_step_ns=None, dout=None,
                     top=None):
    """The macro deck: inputs through kit buffers on the bench supply, DOUT loads, cell states, and the run.

    probes are the waveforms written to NAME.txt; the given nodes of every
    cell in levels go to NAME_cells.txt. The run starts from the given states
    (uic): the operating point of the whole macro does not converge.
    """
    buffers = [f"Xdrive_{pin.lower()} {pin} {pin.lower()}_src vbench 0 sg13g2_buf_1" for pin in INPUTS]
    outputs = " ".join(f"DOUT{n}" for n in range(BITS))
    loads = output_loads(kit_cells())
    bitlines = precharged(16)
    # At 0 V the predecode lines would select every row and raise all 16 wordlines for the first 0.2 ns
    predecode = ".ic " + " ".join(f"v(xdut.xdecoder.{line})={{vdd}}" for line in PREDECODE_LINES)
    source = [f".ic v(xdut.vssa)={vssa:.6g}"] if vssa is not None else []
    latches = output_latches(dout) if dout is not None else []
    if switch:
        source.append(".ic " + " ".join(f"v(xdut.xretention.{node})={value:.6g}" for node, value in sorted(switch.items())))
    states = [f"v({cell_node(row, column, node)})" for (row, column) in sorted(levels) for node in nodes]
    probes = " ".join(probes or [f"v(DOUT{bit})" for bit in range(BITS)] + ["i(vvdd)", "i(vvdda)", "v(xdut.vssa)"])
    control = ["save " + probes + " " + " ".join(states), f"tran 1n {stop_ns:.3f}n" + (f" 0 {max_step_ns * 1e3:g}p" if max_step_ns else "") + " uic",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {name}.txt {probes}",
               f"wrdata {name}_cells.txt " + " ".join(states), "rusage time tranpoints traniter", "quit"]
    lines = header_lines(name, header, netlist, ["array", "decoder", "column", "replica", "simgard"])
    lines += [f".include {ROOT}/build/sequencer/sequencer.spice", f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    lines += ["", "* supplies", "Vvdd vdd 0 {vdd}", "Vvdda vdda 0 {vdda}", "Vbench vbench 0 {vdd}"]
    lines += ["", "* inputs through kit buffers on the bench supply", *sources, *buffers]
    if top:
        lines.append(f".include {top['path']}")
        lines += ["", "* a supply of its own for each block", *top["sources"]]
    lines += ["", "* macro", f"Xdut {' '.join(INPUTS)} {outputs} vdd vdda 0" + (f" {' '.join(top['nets'])} {METERED}" if top else " simgard")]
    lines += ["", "* output loads: a kit register input and 10 fF", *loads]
    lines += ["", "* cell states, precharged bitlines, idle predecode and the array source", *initial_conditions(levels), bitlines, predecode, *source, *latches]
    lines += ["", ".control", *control, ".endc", ".end"]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def awake_levels(initial):
    return {cell: {node: "{vdda}" if value else "0" for node, value in state.items()} for cell, state in cell_states(initial).items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = path.read_text().split("\n")
    names = [name.lower() for name in rows[0].split()]
    if len(names) < 2:
        raise BenchError(f"{path.name} has no header")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        words = row.split()
        if len(words) != len(names):
            raise BenchError(f"{path.name} line {number}: {len(words)} values for {len(names)} columns")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise BenchError(f"{path.name} line {number}: not a number: {row.strip()[:60]}") from None
    if not columns[0]:
        raise BenchError(f"{path.name} holds no points")
    return dict(zip(names, columns))


def within_run(times, time):
    """A time at the run's stop may pass its last point by a rounding error (the table holds seven digits): it is that point."""
    return times[-1] if times and times[-1] < time <= times[-1] * (1 + 1e-9) else time


def value_at(times, values, time):
    """Linear interpolation; a time outside the run can't be read (within_run)."""
    time = within_run(times, time)
    if not times or time < times[0] or time > times[-1]:
        raise BenchError(f"no simulated point at {time * 1e9:.3f} ns")
    high = min(max(bisect.bisect_right(times, time), 1), len(times) - 1)
    low = high - 1
    if times[high] == times[low]:
        return values[low]
    share = (time - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def wrong_bits(table, time_ns, data, vdd):
    """The bits of DOUT that are not within READ_LEVEL of their rail in data at the given time."""
    levels = [value_at(table["time"], table[f"v(dout{bit})"], time_ns * 1e-9) / vdd for bit in range(BITS)]
    return [bit for bit, level in enumerate(levels) if abs(level - (data >> bit & 1)) > READ_LEVEL]


def start_wrong(table, dout, time_ns, vdd):
    """The bits of DOUT that are not on the rail of dout, the output latches' initial state, at the given time."""
    return wrong_bits(table, time_ns, dout, vdd)


def write_changes(table, steps, edges, vdd, dout):
    """Bits of DOUT that a write moved: DOUT must hold the last read (dout before the first) at the end of every write cycle."""
    held, changed = dout, []
    for step, edge in zip(steps, edges):
        if step["write"]:
            changed += [(step["word"], bit) for bit in wrong_bits(table, edge + SAMPLE_NS, held, vdd)]
        else:
            held = step["data"]
    return changed


def read_errors(table, steps, edges, vdd):
    """Wrong bits over every read: a bit counts as right only within READ_LEVEL of its expected rail."""
    errors, wrong = 0, []
    for step, edge in zip(steps, edges):
        if step["write"]:
            continue
        bits = wrong_bits(table, edge + SAMPLE_NS, step["data"], vdd)
        errors += len(bits)
        wrong += [(step["word"], bit) for bit in bits]
    return errors, wrong


def supply_energy(table, current, volts, start_ns, stop_ns):
    """Energy in joules drawn through one supply's source between two times, by the trapezoid rule."""
    times = table["time"]
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    # a window that ends at the run's stop time may pass it by a rounding error
    if start < times[0] or stop > times[-1] * (1 + 1e-9) or stop <= start:
        raise BenchError(f"energy window {start_ns}..{stop_ns} ns lies outside the run")
    # a source's current is negative while it delivers power
    power = [-volts * value for value in table[current]]
    # only the two segments cut by the window need interpolated ends
    total = 0.0
    for n in range(1, len(times)):
        left, right = max(times[n - 1], start), min(times[n], stop)
        if right <= left:
            continue
        first = power[n - 1] if left == times[n - 1] else value_at(times, power, left)
        last = power[n] if right == times[n] else value_at(times, power, right)
        total += (right - left) * (first + last) / 2
    return total


def peak(table, name, start_ns, stop_ns):
    """The largest value of a waveform between two times, the ends included."""
    start, stop = start_ns * 1e-9, stop_ns * 1e-9
    times, values = table["time"], table[name]
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    return max(inside + [value_at(times, values, start), value_at(times, values, stop)])


def energy(table, start_ns, stop_ns, vdd, vdda):
    """Energy drawn from VDD and from VDDA, in joules."""
    return (supply_energy(table, "i(vvdd)", vdd, start_ns, stop_ns), supply_energy(table, "i(vvdda)", vdda, start_ns, stop_ns))


def crossing(times, values, level, start, stop, rising):
    """The first time in [start, stop] (seconds) at which a waveform crosses level in one direction, or None (within_run)."""
    stop = within_run(times, stop)
    if not times or start < times[0] or stop > times[-1]:
        raise BenchError(f"crossing window {start * 1e9:.3f}..{stop * 1e9:.3f} ns lies outside the run")
    sign = 1 if rising else -1
    first = bisect.bisect_left(times, start)
    before = value_at(times, values, start)
    previous_time = start
    for n in range(first, len(times)):
        now_time = min(times[n], stop)
        now = values[n] if now_time == times[n] else value_at(times, values, now_time)
        if sign * (before - level) < 0 <= sign * (now - level):
            if now == before:
                return previous_time
            return previous_time + (level - before) / (now - before) * (now_time - previous_time)
        if now_time >= stop:
            break
        before, previous_time = now, now_time
    return None


def read_figures(table, steps, edges, vdd):
    """Access times and bitline differentials of every read after the first, which only sets DOUT.

    Returns a list of (word, bit, access time in ns or None, differential at
    SAE in volts or None). The access time runs from CLK 50% to DOUT 50% in the
    direction of the expected bit; the differential is taken on the bit's
    selected column at SAE 50%, positive when the bitline that should stay
    high is the higher one.
    """
    times, found = table["time"], []
    for step, edge in list(zip(steps, edges))[1:]:
        if step["write"]:
            continue
        start, stop = edge * 1e-9 - PERIOD_NS / 4 * 1e-9, (edge + PERIOD_NS) * 1e-9
        clock_edge = crossing(times, table["v(clk)"], vdd / 2, start, stop, True)
        sense = crossing(times, table["v(xdut.xcolumn.sae_drive)"], vdd / 2, start, stop, True)
        _, columns = location(step["word"])
        for bit, column in enumerate(columns):
            expected = step["data"] >> bit & 1
            output = crossing(times, table[f"v(dout{bit})"], vdd / 2, clock_edge, stop, bool(expected)) if clock_edge else None
            access_ns = (output - clock_edge) * 1e9 if output is not None else None
            differential = None
            if sense is not None:
                high, low = (f"v(xdut.bl{column})", f"v(xdut.blb{column})") if expected else (f"v(xdut.blb{column})", f"v(xdut.bl{column})")
                differential = value_at(times, table[high], sense) - value_at(times, table[low], sense)
            found.append((step["word"], bit, access_ns, differential))
    if not found:
        raise BenchError("the read run holds no timed read")
    return found


def worst_access(found):
    """The latest access time; a read that never reaches its level reports the whole cycle."""
    return max(PERIOD_NS if access is None else access for _, _, access, _ in found)


def least_differential(found):
    """The smallest bitline differential at SAE; a read without SAE reports minus the whole swing."""
    return min(-1.0 if differential is None else differential for _, _, _, differential in found)


def read_phases(table, steps, edges, vdd, vdda):
    """The parts of every read after the first, in ns, and its bitline swing in volts.

    Returns a list of (word, CLK to wordline, wordline to SAE, SAE to the last
    DOUT, wordline fall after SAE, swing), each None where a crossing is
    missing. The crossings are at 50% of VDD on CLK, the word's own wordline,
    SAE and DOUT; the swing is the deepest fall of any of the word's bitlines
    below VDDA within the cycle.
    """
    times, found = table["time"], []
    for step, edge in list(zip(steps, edges))[1:]:
        if step["write"]:
            continue
        start, stop = edge * 1e-9 - PERIOD_NS / 4 * 1e-9, (edge + PERIOD_NS) * 1e-9
        wordline = table[f"v(xdut.wl{step['word']})"]
        clock_edge = crossing(times, table["v(clk)"], vdd / 2, start, stop, True)
        rise = crossing(times, wordline, vdd / 2, clock_edge, stop, True) if clock_edge else None
        sense = crossing(times, table["v(xdut.xcolumn.sae_drive)"], vdd / 2, clock_edge, stop, True) if clock_edge else None
        fall = crossing(times, wordline, vdd / 2, rise, stop, False) if rise else None
        outputs = []
        for bit in range(BITS):
            expected = step["data"] >> bit & 1
            outputs.append(crossing(times, table[f"v(dout{bit})"], vdd / 2, clock_edge, stop, bool(expected)) if clock_edge else None)
        last = None if None in outputs else max(outputs)
        _, columns = location(step["word"])
        swing = max(vdda - min(value for time, value in zip(times, table[f"v(xdut.{line}{column})"]) if edge * 1e-9 <= time <= stop)
                    for column in columns for line in ("bl", "blb"))

        def span(early, late):
            return None if early is None or late is None else (late - early) * 1e9

        found.append((step["word"], span(clock_edge, rise), span(rise, sense), span(sense, last), span(sense, fall), swing))
    if not found:
        raise BenchError("the read run holds no timed read")
    return found


def latest(found, index):
    """The latest of one part of the reads; a part with a missing crossing reports the whole cycle."""
    return max(PERIOD_NS if entry[index] is None else entry[index] for entry in found)


def write_figures(table, steps, edges, vdd, vdda):
    """Crossings of the far-end cell for every write: WL 50% to the Q/QB and S0/S1 crossings, and the pulse.

    Returns a list of (data bit, Q/QB ns, S0/S1 ns, WL pulse ns, held), with
    None for a crossing that never happens. held says that the cell holds the
    new value on all four nodes within 10% of its rails at the end of the cycle.
    """
    times, found = table["time"], []
    row, column = FAR_CELL
    nodes = {node: table[f"v({cell_node(row, column, node)})"] for node in ("q", "qb", "s0", "s1")}
    for bit, stop, rise, fall in write_pulses(table, steps, edges, vdd):
        cell = []
        if rise is not None:
            # the new value drives Q - QB and S1 - S0 positive for a 1, negative for a 0
            q = [high - low for high, low in zip(nodes["q"], nodes["qb"])]
            s = [high - low for high, low in zip(nodes["s1"], nodes["s0"])]
            for difference in (q, s):
                moment = crossing(times, difference, 0.0, rise, stop, bool(bit))
                cell.append(None if moment is None else (moment - rise) * 1e9)
        else:
            cell = [None, None]
        held = all(not off_rail(value_at(times, nodes[node], stop), level, vdda, 0.0)
                   for node, level in (("q", bit), ("qb", 1 - bit), ("s0", 1 - bit), ("s1", bit)))
        pulse = (fall - rise) * 1e9 if rise is not None and fall is not None else None
        found.append((bit, cell[0], cell[1], pulse, held))
    return found


def write_pulses(table, steps, edges, vdd):
    """For every write: the data bit, the end of its cycle and the far wordline's 50% rise and fall, in seconds or None."""
    times, found = table["time"], []
    wordline = table[f"v(xdut.wl{wordline_of(*FAR_CELL)})"]
    for step, edge in zip(steps, edges):
        if not step["write"]:
            continue
        start, stop = edge * 1e-9, (edge + PERIOD_NS) * 1e-9 - 1e-12
        rise = crossing(times, wordline, vdd / 2, start, stop, True)
        fall = crossing(times, wordline, vdd / 2, rise, stop, False) if rise else None
        found.append((step["data"] >> 7 & 1, stop, rise, fall))
    if not found:
        raise BenchError("the write run holds no write")
    return found


def write_time(found):
    """The later Q/QB crossing; a write that never crosses or does not hold reports the whole cycle."""
    return max(PERIOD_NS if q is None or not held else q for _, q, _, _, held in found)


def pulse_ratio(found):
    """The least WL pulse over twice the slower of the Q/QB and S0/S1 crossings of the same write; 0 if one is missing."""
    ratios = []
    for _, q, s, pulse, held in found:
        if None in (q, s, pulse) or not held:
            return 0.0
        ratios.append(pulse / (2 * max(q, s)))
    return min(ratios)


def high_bitline(table, steps, edges, vdd):
    """The least voltage of the far cell's bitline that the driver holds high, between WL 50% rise and fall of every write.

    Returns a list of (data bit, volts), with None for a write whose
    wordline does not both rise and fall. A 1 is written with BL high.
    """
    times, found = table["time"], []
    column = FAR_CELL[1]
    for bit, _, rise, fall in write_pulses(table, steps, edges, vdd):
        name = f"v(xdut.{'bl' if bit else 'blb'}{column})"
        if name not in table:
            raise BenchError(f"no waveform {name}")
        if fall is None:
            found.append((bit, None))
            continue
        values = table[name]
        inside = [value for time, value in zip(times, values) if rise <= time <= fall]
        found.append((bit, min(inside + [value_at(times, values, rise), value_at(times, values, fall)])))
    return found


def least_high_bitline(found):
    """The lowest of the high bitlines; a write without a whole wordline pulse reports 0 V."""
    return min(0.0 if least is None else least for _, least in found)


def settled_average(table, name, start_ns, stop_ns, tolerance=0.1):
    """The average of a waveform over the second half of a window, checked against the first half.

    A current that still moves by more than the tolerance between the two
    halves has not settled, and can't be read.
    """
    middle = (start_ns + stop_ns) / 2
    width = (stop_ns - start_ns) / 2 * 1e-9
    first = supply_energy(table, name, -1.0, start_ns, middle) / width
    second = supply_energy(table, name, -1.0, middle, stop_ns) / width
    if abs(first - second) > tolerance * max(abs(first), abs(second)):
        raise BenchError(f"{name} has not settled: {first:.4g} then {second:.4g} A over the two halves of {start_ns}..{stop_ns} ns")
    return second


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|"
                    r"too (few|many) parameters|no such (vector|command)|could not find", re.I | re.M)


class StallError(BenchError):
    """ngspice gave up with 'timestep too small'."""


STALL = re.compile(r"timestep too small.*", re.I)

# A part that stalls is run once more with this largest step. The stall is
# the solver's: the same deck ran to the end with it (design notes, section 6).
STALL_STEP_NS = 0.02


# Every corner's function and unique parts share one slot a core. Forty-five
# whole-macro runs side by side on eight cores took at least 1.7 times the CPU
# time of one run alone (cache and memory traffic). Fewer slots than cores left
# cores idle once the other benches had ended, so the slots match the cores.
PART_SLOTS = os.cpu_count() or 1
SLOT_FOLDER = ROOT / "build" / "part_slots"


@contextlib.contextmanager
def part_slot(folder=SLOT_FOLDER, slots=PART_SLOTS, poll_s=1.0):
    """Hold one of the machine-wide slots for a macro part; the lock goes with the process."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for number in range(slots):
            handle = open(folder / f"slot{number}.lock", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll_s)


def simulate(path, minutes, failed=FAILED):
    """Run one deck; returns its log and the CPU seconds that ngspice used.

    A non-zero exit, a run past its minutes, or a log line that the pattern
    failed finds (an error, a failed operating point) is a BenchError.
    """
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=output, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise BenchError(f"{path.name} ran past {minutes} minutes")
            time.sleep(0.2)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    found = failed.search(text)
    if stall := STALL.search(text):
        error = StallError(f"{path.name} stalled: {stall[0].strip()}")
        error.cpu_s = usage.ru_utime + usage.ru_stime
        raise error
    if code or found:
        raise BenchError(f"{path.name} failed: {found[0].strip() if found else f'exit code {code}'} (see {log})")
    return text, usage.ru_utime + usage.ru_stime


def wrong_nodes(table, initial, time, vdda, vssa, nodes=("q",)):
    """The (row, column, node) of every given cell node that is off its stored rail at the given time."""
    wrong = []
    for (row, column), state in sorted(cell_states(initial).items()):
        for node in nodes:
            name = f"v({cell_node(row, column, node)})"
            if name not in table:
                raise BenchError(f"no waveform of {name}")
            if off_rail(value_at(table["time"], table[name], time), state[node], vdda, vssa):
                wrong.append((row, column, node))
    return wrong


def check_states(table, initial, time, vdda, vssa):
    """Every cell must still hold its initial state at the given time (before the first access)."""
    if wrong := wrong_nodes(table, initial, time, vdda, vssa):
        row, column, _ = wrong[0]
        raise BenchError(f"cell {row},{column} lost its initial state before the first access")


def supplies():
    """VDD and VDDA of the corner, as sign-off sets them."""
    return float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VDDA", os.environ["SIGNOFF_VDD"]))


def simulate_or_rerun(build, minutes, slot=contextlib.nullcontext):
    """Runs the deck that build(largest step or None) writes, and a stalled run once more with STALL_STEP_NS.

    Returns the timing, the log text, the CPU seconds of both runs and the stall message or None.
    """
    path, timing = build(None)
    try:
        with slot():
            text, cpu = simulate(path, minutes)
        return timing, text, cpu, None
    except StallError as stall:
        path.with_suffix(".log").rename(path.with_suffix(".stalled.log"))
        path, timing = build(STALL_STEP_NS)
        with slot():
            text, cpu = simulate(path, minutes)
        return timing, text, cpu + stall.cpu_s, str(stall)


def run_part(name, steps, initial, retention, folder, minutes):
    vdd, vdda = supplies()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    result = {"name": name, "reads": sum(not step["write"] for step in steps) * BITS, "cpu_s": 0.0}
    vssa, levels, switch = None, awake_levels(initial), None
    if retention:
        result["cpu_s"] += simulate(retention_deck(f"{name}_op", initial, header, netlist, folder), minutes)[1]
        points = read_points(folder / f"{name}_op.txt")
        vssa, levels = retention_levels(points, initial, vdda)
        switch = switch_levels(points)
        result["vssa_mv"] = 1e3 * vssa
    nodes = CELL_NODES if retention else ("q",)
    dout = dout_start(steps)
    timing, text, cpu, stall = simulate_or_rerun(
        lambda step: deck(name, steps, initial, levels, vssa, header, netlist, folder, switch=switch, nodes=nodes, max_step_ns=step, dout=dout),
        minutes, part_slot)
    if stall:
        result["stall"] = stall
    result["cpu_s"] += cpu
    table = read_table(folder / f"{name}.txt")
    edges = timing.access_edges()
    if table["time"][-1] < timing.stop() * 1e-9 * 0.999:
        raise BenchError(f"{name} stopped at {table['time'][-1] * 1e9:.1f} ns")
    # in retention the states are checked before SLEEP falls, awake before the first access
    checked = timing.sleep_fall() if retention else edges[0]
    cells = read_table(folder / f"{name}_cells.txt")
    check_states(cells, initial, (checked - 1) * 1e-9, vdda, vssa or 0.0)
    result["errors"], result["wrong"] = read_errors(table, steps, edges, vdd)
    if retention:
        # awake again, every node of every cell against the stored checkerboard at the end of the run
        result["cells_wrong"] = wrong_nodes(cells, initial, cells["time"][-1], vdda, 0.0, CELL_NODES)
        result["errors"] += len(result["cells_wrong"])
    if not retention:
        result["start_wrong"] = start_wrong(table, dout, edges[0] - 0.5, vdd)
        result["write_changes"] = write_changes(table, steps, edges, vdd, dout)
        result["errors"] += len(result["write_changes"])
        result["energy"] = energy(table, edges[0], edges[-1] + PERIOD_NS, vdd, vdda)
        result["accesses"] = len(steps)
        result["vssa_peak"] = peak(table, "v(xdut.vssa)", edges[0], edges[-1] + PERIOD_NS)
    points = re.search(r"Transient timepoints = (\d+)", text)
    result["points"] = int(points[1]) if points else 0
    return result


def array_leakage(points):
    """Current per bit drawn from VDDA and the precharged bitlines, in amperes."""
    names = ["vvdda#branch"] + [f"v{line}{column}#branch" for line in ("bl", "blb") for column in range(16)]
    if missing := [name for name in names if name not in points]:
        raise BenchError(f"the retention operating point has no {missing[0]}")
    return -sum(points[name] for name in names) / (ROWS * 16)


def switch_current(points):
    """Current that the retention switch draws from VDDA, in amperes; part of the array leakage."""
    if "vswitch#branch" not in points:
        raise BenchError("the retention operating point has no switch current")
    return points["vswitch#branch"]


def retention(folder, minutes):
    """The settled retention state of the array holding the checkerboard: VSSA, the cell voltage and the leakage."""
    _, vdda = supplies()
    initial = {word: checkerboard(word) for word in range(WORDS)}
    simulate(retention_deck("retention", initial, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder), minutes)
    points = read_points(folder / "retention.txt")
    vssa, _ = retention_levels(points, initial, vdda)
    print(f"vssa_mv = {1e3 * vssa:.2f}")
    print(f"vret_mv = {1e3 * (vdda - vssa):.2f}")
    print(f"array_leak_na_per_bit = {1e9 * array_leakage(points):.4f}")
    print(f"switch_vdda_na = {1e9 * switch_current(points):.3f}")


def timed_run(name, steps, initial, probes, folder, minutes):
    """One awake run of the macro from the given cell states; returns the waveforms, the timing and CPU seconds."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vdda = supplies()
    path, timing = deck(name, steps, initial, awake_levels(initial), None, header, netlist, folder, probes)
    _, cpu = simulate(path, minutes)
    table = read_table(folder / f"{name}.txt")
    if table["time"][-1] < timing.stop() * 1e-9 * 0.999:
        raise BenchError(f"{name} stopped at {table['time'][-1] * 1e9:.1f} ns")
    edges = timing.access_edges()
    check_states(read_table(folder / f"{name}_cells.txt"), initial, (edges[0] - 1) * 1e-9, vdda, 0.0)
    return table, edges, cpu


METERED = "simgard_metered"


def metered_top(text, split=None):
    """The macro's top level with each block's VDD and VDDA pins brought out as ports of their own.

    split maps a block's subcircuit to its metered copy and that copy's meter
    nodes, which become ports of the top level too. Returns the netlist, the
    new supply ports as (block, supply) pairs and the block of each split
    subcircuit. Wire capacitors at the top level stay on the nets that the
    blocks drive, so their charge counts in the driving block's share.
    """
    split = split or {}
    logical = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not logical:
                raise BenchError("the macro top level starts with a continuation line")
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    lines, supplies, owners, header = [], [], {}, None
    for line in logical:
        words = line.split()
        if words[:2] == [".subckt", "simgard"]:
            header = len(lines)
        elif words[:2] == [".ends", "simgard"]:
            line = f".ends {METERED}"
        elif words and words[0][0] in "Xx":
            block, model = words[0][1:].lower(), words[-1]
            nodes = words[1:-1]
            for supply in ("VDD", "VDDA"):
                if supply in nodes:
                    nodes = [f"{supply}_{block}" if node == supply else node for node in nodes]
                    supplies.append((block, supply))
            if model.lower() in split:
                owners[model.lower()] = block
                model, meters = split[model.lower()]
                nodes += meters
            line = " ".join([words[0], *nodes, model])
        lines.append(line)
    if header is None or not supplies or f".ends {METERED}" not in lines:
        raise BenchError("the macro top level has no subcircuit line, block instances or end")
    if missing := [model for model in split if model not in owners]:
        raise BenchError(f"the macro top level has no instance of {missing[0]}")
    ports = logical[header].split()[2:]
    meters = [node for model in split for node in split[model][1]]
    lines[header] = " ".join([".subckt", METERED, *ports, *(f"{supply}_{block}" for block, supply in supplies), *meters])
    return "\n".join(lines), supplies, owners


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


def source_text(path, what):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{what} {path} is missing")
    return path.read_text()


def metered_blocks(netlist):
    """The sequencer and the column with VDD meters by group: {subcircuit: (text, meters, notes, grouping)}."""
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    try:
        kit_cells = metering.subcircuits(source_text(kit / "spice" / "sg13g2_stdcell.spice", "the kit netlist"), "the kit netlist")
        registers = metering.kit_registers(source_text(kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib", "the kit Liberty"))
        leaves = metering.subcircuits(source_text(netlist, "the cell netlist"), "the cell netlist")
        sequencer = metering.meter_block(source_text(ROOT / "build" / "sequencer" / "sequencer.spice", "the sequencer netlist"),
                                         "sequencer", kit_cells, metering.SEQUENCER, registers)
        column = metering.meter_block(source_text(ROOT / "blocks" / "column.sp", "the column netlist"), "column", leaves, metering.COLUMN)
    except metering.NetlistError as error:
        raise BenchError(str(error)) from None
    return {"sequencer": (*sequencer, metering.SEQUENCER), "column": (*column, metering.COLUMN)}


def blocks(folder, minutes):
    """Each block's share of the energy per access at the corner, over a checkerboard part of the function bench.

    The sequencer's and the column's VDD shares are split further by group,
    and each split must add up to its block's share.
    """
    vdd, vdda = supplies()
    steps, initial = checkerboard_part(WORDS - PATTERN_WORDS, PATTERN_WORDS)
    split = metered_blocks(os.environ["SIGNOFF_NETLIST"])
    text, pins, owners = metered_top((ROOT / "blocks" / "simgard.sp").read_text(),
                                     {model: (f"{model}_metered", [meter.node for meter in found[1]]) for model, found in split.items()})
    path = pathlib.Path(folder) / "simgard_metered.sp"
    path.write_text("* Generated by benches/macro.py from the macro top level, one supply a block and a VDD meter a group of a cell\n"
                    + "\n\n".join(found[0] for found in split.values()) + "\n\n" + text + "\n")
    names = [f"{block}_{supply.lower()}" for block, supply in pins]
    meters = [(model, meter) for model, found in split.items() for meter in found[1]]
    # each meter sits between its block's supply node and its cells, so the block's source carries its meters' sum
    top = {"path": path, "nets": names + [meter.node for _, meter in meters],
           "sources": [f"V{name} {name} 0 {{{supply.lower()}}}" for name, (_, supply) in zip(names, pins)]
           + [f"V{meter.node} {meter.node} {owners[model]}_vdd 0" for model, meter in meters]}
    probes = [f"v(DOUT{bit})" for bit in range(BITS)] + [f"i(v{name})" for name in names] + [f"i(v{meter.node})" for _, meter in meters]
    arguments = ("blocks", steps, initial, awake_levels(initial), None, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, probes)
    timing, _, cpu, stall = simulate_or_rerun(lambda step: deck(*arguments, dout=dout_start(steps), top=top, max_step_ns=step), minutes)
    if stall:
        print(f"blocks: {stall}; run again with a {STALL_STEP_NS * 1e3:g} ps largest step")
    table = read_table(folder / "blocks.txt")
    edges = timing.access_edges()
    start, stop = edges[0], edges[-1] + PERIOD_NS

    # block shares
    errors, _ = read_errors(table, steps, edges, vdd)
    shares = {name: supply_energy(table, f"i(v{name})", vdd if supply == "VDD" else vdda, start, stop) / len(steps)
              for name, (_, supply) in zip(names, pins)}
    for name, share in shares.items():
        print(f"{name}_pj = {1e12 * share:.4f}")
    print(f"read_errors = {errors}")
    print(f"energy_pj = {1e12 * sum(shares.values()):.4f}")

    # VDD groups
    metered = {meter.name: supply_energy(table, f"i(v{meter.node})", vdd, start, stop) / len(steps) for _, meter in meters}
    with open(pathlib.Path(folder) / "blocks_cells.txt", "w") as listing:
        listing.write("# block cell model group pJ per access\n")
        for model, meter in meters:
            listing.write(f"{owners[model]} {meter.cell} {meter.model} {meter.group} {1e12 * metered[meter.name]:.4f}\n")
    failed = []
    for model, (_, found, notes, grouping) in split.items():
        block = owners[model]
        groups = metering.group_shares(found, metered, grouping)
        for group, share in groups:
            print(f"{grouping.prefix}_{group}_pj = {1e12 * share:.4f}")
        print(f"{block}_residual_pj = {1e12 * (shares[f'{block}_vdd'] - sum(share for _, share in groups)):.2e}")
        for note in notes:
            print(note)
        try:
            metering.check_split(block, shares[f"{block}_vdd"], groups)
        except metering.NetlistError as error:
            failed.append(str(error))
    print(f"cpu_minutes = {cpu / 60:.1f}")
    if failed:
        raise BenchError("; ".join(failed))


def read(folder, minutes):
    """Far-end words of rows 14 and 15 read in turn: the latest CLK to DOUT time and the least differential at SAE."""
    vdd, vdda = supplies()
    steps, initial = read_part()
    columns = sorted({column for word in FAR_WORDS for column in location(word)[1]})
    probes = ["v(clk)", "v(xdut.xcolumn.sae_drive)"] + [f"v(dout{bit})" for bit in range(BITS)]
    probes += [f"v(xdut.{line}{column})" for column in columns for line in ("bl", "blb")]
    probes += [f"v(xdut.wl{word})" for word in FAR_WORDS]
    table, edges, cpu = timed_run("read", steps, initial, probes, folder, minutes)
    found = read_figures(table, steps, edges, vdd)
    phases = read_phases(table, steps, edges, vdd, vdda)
    errors, _ = read_errors(table, steps[1:], edges[1:], vdd)
    for word, bit, access_ns, differential in found:
        shown = "none" if access_ns is None else f"{access_ns:.4f}"
        print(f"read word {word} bit {bit}: access {shown} ns, differential at SAE "
              + ("none" if differential is None else f"{1e3 * differential:.1f} mV"))
    print(f"read_errors = {errors}")
    print(f"tacc_ns = {worst_access(found):.4f}")
    print(f"dv_sae_mv = {1e3 * least_differential(found):.2f}")
    print(f"dv_sae_max_mv = {1e3 * max(-1.0 if differential is None else differential for *_, differential in found):.2f}")
    for word, *parts, swing in phases:
        shown = ", ".join("none" if part is None else f"{part:.4f} ns" for part in parts)
        print(f"read word {word}: CLK to WL, WL to SAE, SAE to last DOUT, WL fall after SAE {shown}; bitline swing {1e3 * swing:.1f} mV")
    for index, name in enumerate(("clk_to_wl_ns", "wl_to_sae_ns", "sae_to_dout_ns", "wl_off_after_sae_ns"), start=1):
        print(f"{name} = {latest(phases, index):.4f}")
    print(f"bl_swing_mv = {1e3 * max(swing for *_, swing in phases):.1f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


def write(folder, minutes):
    """The far-end cell written both ways: WL 50% to the Q/QB crossing, the S0/S1 crossing and the WL pulse."""
    vdd, vdda = supplies()
    steps, initial = write_part()
    row, column = FAR_CELL
    probes = [f"v(xdut.wl{wordline_of(row, column)})"] + [f"v({cell_node(row, column, node)})" for node in ("q", "qb", "s0", "s1")]
    probes += [f"v(xdut.bl{column})", f"v(xdut.blb{column})"]
    table, edges, cpu = timed_run("write", steps, initial, probes, folder, minutes)
    found = write_figures(table, steps, edges, vdd, vdda)
    for bit, q, s, pulse, held in found:
        shown = ", ".join("none" if value is None else f"{value:.4f} ns" for value in (q, s, pulse))
        print(f"write {bit}: Q/QB, S0/S1 crossings and WL pulse {shown}, " + ("holds" if held else "does not hold"))
    high = high_bitline(table, steps, edges, vdd)
    for bit, least in high:
        print(f"write {bit}: high bitline least " + ("none" if least is None else f"{least:.4f} V") + " while WL is up")
    slowest = max((max(q, s) for _, q, s, _, _ in found if q is not None and s is not None), default=PERIOD_NS)
    print(f"twrite_ns = {write_time(found):.4f}")
    print(f"tcommit_ns = {slowest:.4f}")
    print(f"wl_pulse_ns = {min(PERIOD_NS if pulse is None else pulse for _, _, _, pulse, _ in found):.4f}")
    print(f"pulse_ratio = {pulse_ratio(found):.3f}")
    print(f"bl_high_min_mv = {1e3 * least_high_bitline(high):.1f}")
    print(f"bl_high_min_ratio = {least_high_bitline(high) / vdda:.4f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


HOLD_NS = 300.0    # the idle run; the currents are read over its second half


def hold(folder, minutes):
    """The idle macro, awake and in the settled retention state: the VDDA current per bit and the VDD current."""
    vdd, vdda = supplies()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    initial = {word: checkerboard(word) for word in range(WORDS)}
    simulate(retention_deck("hold_op", initial, header, netlist, folder), minutes)
    points = read_points(folder / "hold_op.txt")
    vssa, levels = retention_levels(points, initial, vdda)
    runs = {"retention": (levels, vssa, switch_levels(points)), "awake": (awake_levels(initial), None, None)}
    paths = {mode: hold_deck(f"hold_{mode}", levels, source, header, netlist, folder, HOLD_NS, switch)
             for mode, (levels, source, switch) in runs.items()}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        cpu = sum(result[1] for result in pool.map(lambda path: simulate(path, minutes), paths.values()))
    figures = {}
    for mode, (_, source, _) in runs.items():
        table = read_table(folder / f"hold_{mode}.txt")
        if table["time"][-1] < HOLD_NS * 1e-9 * 0.999:
            raise BenchError(f"hold_{mode} stopped at {table['time'][-1] * 1e9:.1f} ns")
        check_states(read_table(folder / f"hold_{mode}_cells.txt"), initial, (HOLD_NS - 1) * 1e-9, vdda, source or 0.0)
        start = HOLD_NS / 3
        figures[mode] = {"vdda": -settled_average(table, "i(vvdda)", start, HOLD_NS), "vdd": -settled_average(table, "i(vvdd)", start, HOLD_NS),
                         "vssa": table["v(xdut.vssa)"][-1]}
    retained, awake = figures["retention"], figures["awake"]
    if abs(retained["vssa"] - vssa) > HOLD_DRIFT:
        raise BenchError(f"VSSA moved from {1e3 * vssa:.1f} mV to {1e3 * retained['vssa']:.1f} mV once released: not the settled state")
    print(f"leak_na_per_bit = {1e9 * retained['vdda'] / (ROWS * 16):.4f}")
    print(f"vssa_mv = {1e3 * retained['vssa']:.2f}")
    print(f"vssa_op_mv = {1e3 * vssa:.2f}")
    print(f"awake_vdda_na_per_bit = {1e9 * awake['vdda'] / (ROWS * 16):.4f}")
    print(f"vdd_retention_na = {1e9 * retained['vdd']:.2f}")
    print(f"vdd_awake_na = {1e9 * awake['vdd']:.2f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


def main(bench):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if bench == "retention":
        return retention(folder, 10)
    # a meter on every stage of the sequencer and the column makes the blocks deck slower than the others
    if bench in ("read", "write", "hold", "blocks"):
        return {"read": read, "write": write, "hold": hold, "blocks": blocks}[bench](folder, 45 if bench == "blocks" else 25)
    minutes = float(os.environ.get("MACRO_MINUTES", "100"))
    jobs = parts(bench)
    with concurrent.futures.ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(lambda job: run_part(*job, folder, minutes), jobs))
    for result in results:
        print(f"part {result['name']}: {result['errors']} wrong of {result['reads']} bits, "
              f"{result['cpu_s']:.0f} s CPU, {result['points']} points" + "".join(f", {word}.{bit}" for word, bit in result["wrong"][:16])
              + "".join(f", cell {row},{column} {node}" for row, column, node in result.get("cells_wrong", [])[:16]))
        if "stall" in result:
            print(f"part {result['name']}: {result['stall']}; run again with a {STALL_STEP_NS * 1e3:g} ps largest step")
    print(f"errors = {sum(result['errors'] for result in results)}")
    print(f"stalled_parts = {sum('stall' in result for result in results)}")
    print(f"reads = {sum(result['reads'] for result in results)}")
    # the awake parts' output latches start from the complement of their first read, so that it moves every bit
    print(f"dout_start_wrong = {sum(len(result['start_wrong']) for result in results if 'start_wrong' in result)}")
    # counted in errors too: a write must leave DOUT as the last read set it
    print(f"dout_write_changes = {sum(len(result['write_changes']) for result in results if 'write_changes' in result)}")
    patterned = [result for result in results if "energy" in result]
    if bench == "function":
        accesses = sum(result["accesses"] for result in patterned)
        periphery = sum(result["energy"][0] for result in patterned) / accesses
        array = sum(result["energy"][1] for result in patterned) / accesses
        print(f"energy_pj = {1e12 * (periphery + array):.4f}")
        print(f"energy_vdd_pj = {1e12 * periphery:.4f}")
        print(f"energy_vdda_pj = {1e12 * array:.4f}")
        print(f"vssa_peak_mv = {1e3 * max(result['vssa_peak'] for result in patterned):.2f}")
        print(f"wake_errors = {sum(result['errors'] for result in results if 'vssa_mv' in result)}")
        print(f"wake_cell_nodes_wrong = {sum(len(result['cells_wrong']) for result in results if 'cells_wrong' in result)}")
        print(f"wake_vssa_mv = {results[-1]['vssa_mv']:.1f}")
    print(f"cpu_minutes = {sum(result['cpu_s'] for result in results) / 60:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "")
    except (BenchError, KeyError) as error:
        print(f"macro bench failed: {error}", file=sys.stderr)
        sys.exit(1)
