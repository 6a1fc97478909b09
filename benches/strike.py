#!/usr/bin/env python3
# ==============================================================================
# strike.py : array strike bench, awake and in retention
# ==============================================================================
"""25 fC strikes on cells of the whole 16 x 16 array, awake and in retention.

The array sits with its precharge on the bitlines, its wordline drivers
holding every wordline low and the retention switch on VSSA. Each transient
starts from its operating point, found with .nodeset on every cell node
holding the checkerboard; in retention that operating point is the settled
retention state, which no transient of reasonable length reaches. Every case
hits a cell of its own. Awake, the strikes share one transient, spaced by
more than the recovery window; in retention each case has its own transient.

Usage, from the project root as a sign-off command bench:
    python3 benches/strike.py
"""

import bisect
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cell_figures  # noqa: E402
import macro  # noqa: E402

ROWS = 16
COLUMNS = 16
NODES = ("q", "qb", "s0", "s1")
CASES = {"q": ("q",), "qb": ("qb",), "s0": ("s0",), "s1": ("s1",), "pair": ("q", "qb")}
MODES = ("awake", "retention")

# 25 fC and 10 fC are the peak current times the 45 ps between the time constants
AMPLITUDE = {25: "0.5556m", 10: "0.2222m"}
RISE_PS = 5
FALL_PS = 50

FIRST_NS = 1.0            # first strike, after the time-zero check
SPACING_NS = 4.5          # strike to strike, more than the window
WINDOW_NS = 4.0           # recovery window of each strike
TSTEP_NS = 0.05           # largest internal step; the truncation error sets the rest
VSSA_AWAKE_FRACTION = 0.1  # awake, the footer holds VSSA within 10% of VDDA
VSSA_AGREEMENT = 1e-3      # volts between the operating points of one mode


BenchError = macro.BenchError


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def stored(row, column):
    """The checkerboard: cell (row, column) holds Q = (row + column) mod 2."""
    return (row + column) % 2


def levels(q):
    """Q, QB, S0, S1 of a cell storing q. State Q = 0 holds QB = S0 = 1, S1 = 0."""
    return {"q": q, "qb": 1 - q, "s0": 1 - q, "s1": q}


def cases(mode):
    """The strikes of one mode: name, cell, stored state, struck nodes, charge, start in a shared transient.

    Case k hits cell (k, k + state), whose row and column sum has the parity
    of the state it must hold, so every case has a cell of its own. Awake
    adds the 10 fC Q-S0 pair in the state Q = 0.
    """
    found = [(state, case, CASES[case], 25) for state in (0, 1) for case in CASES]
    if mode == "awake":
        found.append((0, "qs0", ("q", "s0"), 10))
    result = []
    for k, (state, case, nodes, charge) in enumerate(found):
        cell = (k, (k + state) % COLUMNS)
        assert stored(*cell) == state
        result.append({"name": f"{mode}_q{state}_{case}", "cell": cell, "state": state, "nodes": nodes,
                       "charge": charge, "start_ns": FIRST_NS + k * SPACING_NS})
    return result


def runs():
    """The transients: name, mode and strikes of each.

    Awake, the footer holds VSSA, so every case shares one transient. In
    retention only leakage holds VSSA, and each strike leaves a few mV on it
    for microseconds; a later case of a shared transient would start from a
    deeper bias than the settled one, so each case runs alone.
    """
    found = [("awake", "awake", cases("awake"))]
    for case in cases("retention"):
        found.append((case["name"], "retention", [case | {"start_ns": FIRST_NS}]))
    return found


def stop_ns(strikes):
    return strikes[-1]["start_ns"] + WINDOW_NS


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def cell_node(cell, node):
    row, column = cell
    return f"xarray.xcell_{row}_{column}.{node}"


def strike_sources(strike):
    """A node at 1 is pulled toward VSS (off NMOS drain), a node at 0 pushed toward VDDA (off PMOS drain)."""
    state = levels(strike["state"])
    start = f"{strike['start_ns']:.3f}n"
    wave = f"EXP(0 {AMPLITUDE[strike['charge']]} {start} {RISE_PS}p {start} {FALL_PS}p)"
    lines = []
    for node in strike["nodes"]:
        net = cell_node(strike["cell"], node)
        ends = f"{net} 0" if state[node] else f"vdda {net}"
        lines.append(f"I{strike['name']}_{node} {ends} {wave}")
    return lines


def breakpoints(strikes):
    """A PWL whose corners are the strike starts, on a node of its own."""
    points = ["0 0"] + [f"{strike['start_ns']:.3f}n {k % 2}" for k, strike in enumerate(strikes)]
    return "PWL(" + " ".join(points) + ")"


def probes(strikes):
    return ["v(vdda)", "v(vssa)"] + [f"v({cell_node(strike['cell'], node)})" for strike in strikes for node in NODES]


def strike_deck(name, mode, strikes, header, netlist, folder):
    """One transient: array, precharge, wordline drivers and retention switch, with its strikes."""
    sleep_n = "{vdd}" if mode == "awake" else "0"
    wordlines = " ".join(f"wl{line}" for line in range(2 * ROWS))
    bitlines = " ".join(f"bl{column}" for column in range(COLUMNS))
    complements = " ".join(f"blb{column}" for column in range(COLUMNS))
    lines = [f"* simgard strike {name}", f".include {header}", f".include {netlist}", f".include {ROOT}/blocks/array.sp"]
    lines += ["", "* the charge of a 5 ps edge needs a tighter tolerance than the header's",
              ".options reltol=1e-4"]
    lines += ["", "* supplies", "Vvdd     vdd     0 {vdd}", "Vvdda    vdda    0 {vdda}"]
    lines += ["", "* precharge on, wordline driver inputs low, retention switch",
              "Vpch_n   pch_n   0 0", "Vrow_off row_off 0 0", f"Vsleep_n sleep_n 0 {sleep_n}"]
    lines += ["", "* array", f"Xarray {wordlines}", f"+ {bitlines}", f"+ {complements} vdda vssa 0 array"]
    lines += ["", "* bitline precharge, one leaf a column"]
    lines += [f"Xprecharge{column} pch_n bl{column} blb{column} vdda precharge" for column in range(COLUMNS)]
    lines += ["", "* wordline drivers, one leaf a wordline"]
    lines += [f"Xdriver{line} row_off vdd wl{line} vdd 0 dec_wldriver" for line in range(2 * ROWS)]
    lines += ["", "* retention switch", "Xretention sleep_n vssa vdda 0 retention_switch"]
    lines += ["", "* ngspice sets no breakpoint at an EXP source's start, and without one the",
              "* first steps straddle the 5 ps rise and misjudge the charge; this source's",
              "* corners are the only breakpoints", f"Vbreak break 0 {breakpoints(strikes)}"]
    lines += ["", f"* strikes, {RISE_PS} ps rise and {FALL_PS} ps fall, one cell each"]
    for strike in strikes:
        lines += strike_sources(strike)
    lines += ["", "* stored checkerboard, as a starting guess for the operating point"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            state = levels(stored(row, column))
            lines.append(".nodeset " + " ".join(f"v({cell_node((row, column), node)})={{{value}*vdda}}"
                                                for node, value in state.items()))
    saved = " ".join(probes(strikes))
    lines += ["", ".control", "set num_threads=1", f"save {saved}",
              f"tran {TSTEP_NS * 1e3:.0f}p {stop_ns(strikes):.3f}n",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {name}.txt {saved}",
              "rusage time tranpoints traniter", "quit", ".endc", ".end"]
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|"
                    r"too (few|many) parameters|no such (vector|command)|could not find|transient op started",
                    re.I | re.M)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_table(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        return cell_figures.read_table(path)
    except ValueError as error:
        raise BenchError(str(error)) from None


def column(table, name):
    if name not in table:
        raise BenchError(f"no waveform of {name}")
    return table[name]


def window(table, names, start, stop):
    """The points from the last one before start up to stop, with a point interpolated at stop."""
    times = table["time"]
    if start <= times[0] or stop > times[-1] + 1e-15:
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run")
    # the last point may round below the stop time in the written data
    stop = min(stop, times[-1])
    first = bisect.bisect_left(times, start) - 1
    last = bisect.bisect_left(times, stop)
    cut = {"time": times[first:last] + [stop]}
    for name in names:
        values = column(table, name)
        cut[name] = values[first:last] + [macro.value_at(times, values, stop)]
    return cut


def strike_recovery(table, strike):
    """Seconds from the strike start to the last moment a node of its cell is outside its band.

    A cell that flips, or is still outside its band at the window's end,
    reports the whole window. A cell outside its band just before the strike
    fails the run.
    """
    start = strike["start_ns"] * 1e-9
    names = {node: f"v({cell_node(strike['cell'], node)})" for node in NODES}
    cut = window(table, ["v(vdda)", "v(vssa)", *names.values()], start, start + WINDOW_NS * 1e-9)
    high = [node for node, value in levels(strike["state"]).items() if value]
    waves = {node: cut[name] for node, name in names.items()}
    try:
        return cell_figures.recovery(cut["time"], waves, high, cut["v(vdda)"], cut["v(vssa)"], start)
    except ValueError as error:
        raise BenchError(f"{strike['name']}: {error}") from None


def check_start(table, strikes, mode):
    """VSSA and every struck cell's state at time zero."""
    vdda, vssa = column(table, "v(vdda)")[0], column(table, "v(vssa)")[0]
    if vdda <= 0:
        raise BenchError(f"{mode}: VDDA at {vdda:.3f} V at time zero")
    if mode == "awake" and abs(vssa) > VSSA_AWAKE_FRACTION * vdda:
        raise BenchError(f"awake: VSSA at {vssa:.3f} V at time zero, the footer does not hold it")
    if not -VSSA_AWAKE_FRACTION * vdda < vssa < vdda / 2:
        raise BenchError(f"{mode}: VSSA at {vssa:.3f} V at time zero")
    band = cell_figures.RAIL_FRACTION * (vdda - vssa)
    for strike in strikes:
        for node, value in levels(strike["state"]).items():
            level = column(table, f"v({cell_node(strike['cell'], node)})")[0]
            if abs(level - (vdda if value else vssa)) > band:
                raise BenchError(f"{strike['name']}: node {node} at {level:.3f} V at time zero")
    return vssa


def figures(table, strikes, mode):
    """Recovery of each case in seconds, VSSA at time zero and its largest move during the run."""
    if table["time"][-1] < stop_ns(strikes) * 1e-9 * (1 - 1e-6):
        raise BenchError(f"{mode} stopped at {table['time'][-1] * 1e9:.3f} ns")
    vssa = check_start(table, strikes, mode)
    results = {strike["name"]: strike_recovery(table, strike) for strike in strikes}
    # every strike moves its cell out of its band, so a zero means a source that missed
    if missed := [name for name, value in results.items() if value <= 0]:
        raise BenchError(f"{missed[0]}: the strike never moved its cell out of its band")
    bounce = max(abs(value - vssa) for value in table["v(vssa)"])
    return results, vssa, bounce


def same_start(levels, mode):
    """The operating points of one mode's transients must agree on VSSA."""
    if max(levels) - min(levels) > VSSA_AGREEMENT:
        raise BenchError(f"{mode}: VSSA at time zero differs between runs, {min(levels):.4f} to {max(levels):.4f} V")
    return levels[0]


def report(results, vssa, bounce, cpu, points):
    """The figures: worst 25 fC case, the 10 fC stretch case, each case, VSSA of each mode."""
    main_cases = {name: value for name, value in results.items() if not name.endswith("_qs0")}
    stretch = [value for name, value in results.items() if name.endswith("_qs0")]
    if len(main_cases) != 20 or len(stretch) != 1:
        raise BenchError(f"{len(main_cases)} cases and {len(stretch)} stretch cases, not 20 and 1")
    lines = [f"recovery_ns = {max(main_cases.values()) * 1e9:.4f}", f"qs0_recovery_ns = {stretch[0] * 1e9:.4f}"]
    lines += [f"case {name} = {value * 1e9:.4f}" for name, value in results.items()]
    for mode in MODES:
        lines.append(f"vssa_{mode}_mv = {vssa[mode] * 1e3:.2f}")
        lines.append(f"vssa_{mode}_bounce_mv = {bounce[mode] * 1e3:.2f}")
    lines.append(f"cpu_minutes = {cpu / 60:.2f}")
    lines.append(f"points = {points}")
    return lines


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    minutes = float(os.environ.get("STRIKE_MINUTES", "10"))
    results, starts, bounces, cpu, points = {}, {mode: [] for mode in MODES}, {mode: [] for mode in MODES}, 0.0, 0
    for name, mode, strikes in runs():
        text, seconds = macro.simulate(strike_deck(name, mode, strikes, header, netlist, folder), minutes, FAILED)
        cpu += seconds
        found = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
        points += int(found[1]) if found else 0
        found, start, bounce = figures(read_table(folder / f"{name}.txt"), strikes, mode)
        results |= found
        starts[mode].append(start)
        bounces[mode].append(bounce)
    vssa = {mode: same_start(starts[mode], mode) for mode in MODES}
    bounce = {mode: max(bounces[mode]) for mode in MODES}
    print("\n".join(report(results, vssa, bounce, cpu, points)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError) as error:
        print(f"strike bench failed: {error}", file=sys.stderr)
        sys.exit(1)
