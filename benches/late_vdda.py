#!/usr/bin/env python3
# ==============================================================================
# late_vdda.py : bit-slice bench with VDDA rising after VDD
# ==============================================================================
"""Usage, from the project root as a sign-off command bench:
    python3 benches/late_vdda.py
"""

import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import macro  # noqa: E402
import slice  # noqa: E402
from macro import BITS, PERIOD_NS, READ_LEVEL, SAMPLE_NS, BenchError  # noqa: E402

NAME = "late_vdda"
VDDA_RISE_NS = 1000.0      # VDDA held at 0 V until here
VDDA_EDGE_NS = 100.0       # then a linear edge to the corner's VDDA
SETTLE_NS = 20.0           # the checked accesses start this long after the edge
IDLE_MARGIN_NS = 0.5       # idle is judged this long before the deadline
SPARSE_EVERY = 4           # one access in this many cycles while VDDA is at 0 V, then every cycle

# access patterns
# The checked reads start with word 30 at 0x00, so that each later read moves
# every bit of DOUT whatever the reads during the VDDA edge left there.
RUNNING = [macro.access(True, 31, 0xFF), macro.access(False, 31, 0xFF),
           macro.access(True, 30, 0x00), macro.access(False, 30, 0x00)]
CHECKED = [macro.access(True, 30, 0x00), macro.access(False, 30, 0x00),
           macro.access(True, 31, 0xFF), macro.access(False, 31, 0xFF),
           macro.access(True, 31, 0x00), macro.access(False, 31, 0x00)]

IDLE = {"v(xdut.pch_n)": "PCH_N", "v(xdut.read)": "READ", "v(xdut.wlen)": "WLEN",
        "v(xdut.wden)": "WDEN", "v(xdut.sae)": "SAE"}
EXTRA_PROBES = [*IDLE, "v(xdut.rblr)", "v(xdut.wlr)", "v(vdda)"]


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def first_checked_cycle(rise_ns=VDDA_RISE_NS, edge_ns=VDDA_EDGE_NS, settle_ns=SETTLE_NS):
    """The first cycle whose edge, at (cycle + 1) periods, comes once VDDA has settled."""
    return math.ceil((rise_ns + edge_ns + settle_ns) / PERIOD_NS - 1e-9) - 1


def schedule(checked_from=None):
    """(cycle, access) from cycle 1: the running pattern, one cycle in four while VDDA is at 0 V and every
    cycle from its edge on, then the checked accesses."""
    checked_from = first_checked_cycle() if checked_from is None else checked_from
    edge = macro.Timing([]).edge
    cycles = [cycle for cycle in range(1, checked_from) if edge(cycle) >= VDDA_RISE_NS or (cycle - 1) % SPARSE_EVERY == 0]
    found = [(cycle, RUNNING[n % len(RUNNING)]) for n, cycle in enumerate(cycles)]
    return found + [(checked_from + n, step) for n, step in enumerate(CHECKED)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class LateTiming(macro.Timing):
    """Accesses at the cycles of a schedule, and a stop one period after the last edge."""

    def __init__(self, found):
        cycles = [cycle for cycle, _ in found]
        if not found or cycles != sorted(set(cycles)) or cycles[0] < 1:
            raise BenchError("the schedule needs rising cycles after the reset cycle")
        self.schedule = found
        self.steps = [step for _, step in found]
        self.first = cycles[0]
        self.cycles = cycles[-1] + 2

    def access_edges(self):
        return [self.edge(cycle) for cycle, _ in self.schedule]


def stimulus(timing):
    """Per-cycle input levels as macro.stimulus gives them; WE, ADDR and DIN hold through cycles that set none."""
    cycles = timing.cycles
    levels = {"RST_N": [0] + [1] * (cycles - 1), "EN": [0] * cycles, "SLEEP": [0] * cycles, "WE": [None] * cycles}
    levels |= {f"ADDR{n}": [None] * cycles for n in range(5)} | {f"DIN{n}": [None] * cycles for n in range(BITS)}
    for cycle, step in timing.schedule:
        macro.enable_access(levels, cycle, step)
    for name in levels:
        held = 0
        for cycle, value in enumerate(levels[name]):
            held = held if value is None else value
            levels[name][cycle] = held
    return levels


def one(text, pattern, replacement, flags=re.M):
    """The text with the single match of pattern replaced; none or several means the slice deck changed."""
    found = len(re.findall(pattern, text, flags))
    if found != 1:
        raise BenchError(f"the slice deck holds {found} matches of '{pattern}', not one")
    return re.sub(pattern, replacement, text, flags=flags)


def late_deck(text, timing):
    """The slice deck with VDDA rising late, the schedule's inputs, every VDDA start level near 0 V and the extra probes."""
    ramp = f"PWL(0 0 {VDDA_RISE_NS:.3f}n 0 {VDDA_RISE_NS + VDDA_EDGE_NS:.3f}n {{vdda}})"
    text = one(text, r"^Vvdda vdda 0 \{vdda\}$", f"Vvdda vdda 0 {ramp}")

    # inputs
    inputs = stimulus(timing)
    sources = [f"Vclk_src clk_src 0 {macro.clock(timing)}"]
    sources += [f"V{pin.lower()}_src {pin.lower()}_src 0 {macro.pwl(value, timing, 'vdd')}" for pin, value in inputs.items()]
    old = re.findall(r"^V(\w+)_src \1_src 0 .*$", text, re.M)
    if sorted(old) != sorted(["clk", *(pin.lower() for pin in inputs)]):
        raise BenchError(f"the slice deck drives the inputs {', '.join(sorted(old))}, not those of this bench")
    lines, placed = [], False
    for line in text.split("\n"):
        if re.match(r"^V(\w+)_src \1_src 0 ", line):
            if not placed:
                lines += sources
                placed = True
            continue
        lines.append(line)
    text = "\n".join(lines)

    # Start every node at VDDA 10 mV up instead, so that each cell powers up
    # into the slice deck's state; a cell started at exactly 0 V stays balanced.
    if not re.search(r"^\.ic .*\{vdda\}", text, re.M):
        raise BenchError("the slice deck starts no node at VDDA")
    text = re.sub(r"^\.ic .*$", lambda found: found[0].replace("{vdda}", "0.01"), text, flags=re.M)

    text = one(text, r"^tran 1n \S+n uic$", f"tran 1n {timing.stop():.3f}n uic")
    text = one(text, r"^save ", "save " + " ".join(EXTRA_PROBES) + " ")
    return one(text, rf"^wrdata {NAME}\.txt ", f"wrdata {NAME}.txt " + " ".join(EXTRA_PROBES) + " ")


def deck(header, netlist, folder, found=None):
    path, _ = slice.deck(NAME, header, netlist, folder)
    timing = LateTiming(schedule() if found is None else found)
    path.write_text(late_deck(path.read_text(), timing))
    return path, timing


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def deadlines(edges, stop_ns, rise_ns):
    """Per enabled edge, the time by which the sequencer must be idle: the next enabled edge or the run's end.

    An access that starts while VDDA is still low must also end before VDDA
    starts to rise, so that it cannot pass by waiting for the array supply.
    """
    found = []
    for n, edge in enumerate(edges):
        deadline = edges[n + 1] if n + 1 < len(edges) else stop_ns
        found.append(min(deadline, rise_ns) if edge < rise_ns else deadline)
    return found


def hung(table, edges, limits, vdd):
    """The enabled edges after which a phase output is not low IDLE_MARGIN_NS before the deadline.

    An instant past the run's end counts as hung, so a run that stopped early
    fails. Returns (edge in ns, names of the lines still high).
    """
    if missing := [name for name in ["time", *IDLE] if name not in table]:
        raise BenchError(f"no waveform {missing[0]}")
    times, found = table["time"], []
    for edge, limit in zip(edges, limits, strict=True):
        instant = (limit - IDLE_MARGIN_NS) * 1e-9
        if instant <= edge * 1e-9:
            raise BenchError(f"no time to go idle after the edge at {edge:.1f} ns")
        if instant > times[-1] * (1 + 1e-9):
            found.append((edge, ["end of run"]))
            continue
        high = [label for name, label in IDLE.items() if macro.value_at(times, table[name], instant) > READ_LEVEL * vdd]
        if high:
            found.append((edge, high))
    return found


def missed(table, edges, limits, vdd):
    """The enabled edges after which PCH_N never rises to within READ_LEVEL of VDD before the deadline: no access ran."""
    if missing := [name for name in ("time", "v(xdut.pch_n)") if name not in table]:
        raise BenchError(f"no waveform {missing[0]}")
    times, found = table["time"], []
    for edge, limit in zip(edges, limits, strict=True):
        stop = min(limit * 1e-9, times[-1])
        if stop <= edge * 1e-9 or slice.crossing(times, table["v(xdut.pch_n)"], (1 - READ_LEVEL) * vdd, edge * 1e-9, stop, rising=True) is None:
            found.append(edge)
    return found


def late_read_errors(table, steps, edges, vdd):
    """Wrong DOUT bits of the reads, every bit of a read past the run's end among them, and bit 7's undecided reads.

    A read whose data equals what DOUT already holds shows up only through
    bit 7's amplifier, which must pull down the side of the expected data
    after its enable (slice.undecided).
    """
    if missing := [name for name in ["time", *(f"v(dout{bit})" for bit in range(BITS))] if name not in table]:
        raise BenchError(f"no waveform {missing[0]}")
    times, wrong = table["time"], []
    for step, edge in zip(steps, edges, strict=True):
        if step["write"]:
            continue
        instant = (edge + SAMPLE_NS) * 1e-9
        if instant > times[-1] * (1 + 1e-9):
            wrong += [(step["word"], bit) for bit in range(BITS)]
        else:
            wrong += [(step["word"], bit) for bit in macro.wrong_bits(table, edge + SAMPLE_NS, step["data"], vdd)]
    for name in ("v(xdut.xcolumn.sae_drive)", f"v(xdut.xcolumn.set_n{slice.BIT})", f"v(xdut.xcolumn.reset_n{slice.BIT})"):
        if name not in table:
            raise BenchError(f"no waveform {name}")
    undecided = slice.undecided(table, steps, edges, vdd)
    return len(wrong) + len(undecided), wrong, undecided


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures(table, timing, vdd):
    edges = timing.access_edges()
    limits = deadlines(edges, timing.stop(), VDDA_RISE_NS)
    stuck = hung(table, edges, limits, vdd)
    lost = missed(table, edges, limits, vdd)
    late = [(step, edge) for step, edge in zip(timing.steps, edges) if edge >= VDDA_RISE_NS + VDDA_EDGE_NS + SETTLE_NS]
    if not any(not step["write"] for step, _ in late):
        raise BenchError("no read after VDDA settles")
    errors, wrong, undecided = late_read_errors(table, [step for step, _ in late], [edge for _, edge in late], vdd)
    return stuck, lost, errors, wrong, undecided


def run(folder, minutes):
    vdd, _ = macro.supplies()
    path, timing = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    table_path = pathlib.Path(folder) / f"{NAME}.txt"
    table_path.unlink(missing_ok=True)
    failure, text, cpu = None, "", 0.0
    try:
        text, cpu = macro.simulate(path, minutes)
    except BenchError as error:
        failure = error
    if failure and not table_path.exists():
        raise failure
    table = macro.read_table(table_path)
    stuck, lost, errors, wrong, undecided = figures(table, timing, vdd)
    for edge, lines in stuck:
        print(f"access at {edge:.1f} ns: {', '.join(lines)} not idle before its deadline")
    for edge in lost:
        print(f"access at {edge:.1f} ns: PCH_N never rose")
    if wrong or undecided:
        print("late reads: " + ", ".join(f"{word}.{bit}" for word, bit in wrong)
              + "".join(f", word {word} undecided at bit {slice.BIT}" for word in undecided))
    points = re.search(r"Transient timepoints = (\d+)", text)
    print(f"accesses = {len(timing.access_edges())}")
    print(f"hung_accesses = {len(stuck)}")
    print(f"missed_accesses = {len(lost)}")
    print(f"late_read_errors = {errors}")
    print(f"run_end_ns = {1e9 * table['time'][-1]:.1f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"points = {int(points[1]) if points else 0}")
    # a run that stopped early has printed failing figures and still fails
    if failure:
        raise failure


if __name__ == "__main__":
    try:
        run(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ.get("LATE_VDDA_MINUTES", "85")))
    except (BenchError, KeyError) as error:
        print(f"late VDDA bench failed: {error}", file=sys.stderr)
        sys.exit(1)
