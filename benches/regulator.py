#!/usr/bin/env python3
# ==============================================================================
# regulator.py : VSSA clamp loop gain and start-up benches
# ==============================================================================
"""Benches of the retention switch's VSSA clamp on the 16 x 16 array.

    python3 benches/regulator.py loop
    python3 benches/regulator.py startup
    python3 benches/regulator.py step
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro  # noqa: E402

SWITCH = "Xretention sleep_n vssa vdda_switch 0 retention_switch"
VDDA_RANGE = (1.08, 1.32) # the loop is judged at both ends
RAMP_US = 1.0             # VDDA, SLEEP_N and the bitlines rise from 0 V in this time
SLEEP_US = 5.0            # SLEEP_N falls here in the start-up run
EDGE_NS = 0.1
STOP_US = 150.0
BAND_V = 0.01             # VSSA band around its retention operating point
STEP_V = 0.1              # VDDA step in the supply-step run
STEP_NS = 1.0
STEP_AT_US = 1.0          # first step
STEP_HOLD_US = 200.0      # each level is held this long; cold, the bleed takes tens of us


class BenchError(Exception):
    """The bench could not run or its output can't be read: never a pass."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def base_deck(name, folder):
    initial = {word: macro.checkerboard(word) for word in range(macro.WORDS)}
    path = macro.retention_deck(name, initial, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)
    text = path.read_text()
    if SWITCH not in text:
        raise BenchError("the retention deck no longer holds the retention switch instance")
    return path, text, initial


def at_supply(text, vdda):
    """The deck with every expression's vdda set to a number, so one corner runs at another supply."""
    return re.sub(r"\{[^{}]*\}", lambda found: re.sub(r"\bvdda\b", f"{vdda:g}", found[0]), text)


def loop_deck(folder, vdda):
    """Voltage injection between the array's VSSA and the switch's own VSSA pin.

    The clamp senses and drives the same net, so the return ratio at that
    port is the switch admittance over the array admittance, and the voltage
    injection gives it exactly.
    """
    name = f"loop_{vdda:g}"
    path, text, _ = base_deck(name, folder)
    text = at_supply(text, vdda)
    text = text.replace(SWITCH, "Xretention sleep_n vssa_switch vdda_switch 0 retention_switch\n"
                                "Vprobe vssa vssa_switch dc 0 ac 1")
    control = ["ac dec 20 10 1g",
               "let loop = -v(vssa)/v(vssa_switch)",
               "let gain = mag(loop)",
               "let phase = 180/pi*cph(loop)",
               "meas ac unity_hz when gain=1 fall=1",
               "meas ac phase_deg find phase at=unity_hz",
               f"print gain[0] > {name}.txt"]
    text = re.sub(r"\.control\n.*?\.endc", "\n".join([".control", *control, ".endc"]), text, flags=re.S)
    path.write_text(text)
    return path


def ramp(stop_us, vdda):
    return f"PWL(0 0 {RAMP_US}u {vdda})" if stop_us is None else \
        f"PWL(0 0 {RAMP_US}u {vdda} {stop_us}u {vdda} {stop_us + EDGE_NS * 1e-3:.4f}u 0)"


def startup_deck(folder):
    """Power-up: VDDA, SLEEP_N and the bitlines ramp from 0 V, every node starts at 0 V, and SLEEP_N then falls.

    The cells start with their stored nodes 10 mV up, which only picks the
    state each one powers up into; a symmetric cell started exactly at 0 V
    would stay metastable.
    """
    path, text, initial = base_deck("startup", folder)
    text = text.replace("Vvdda vdda 0 {vdda}", f"Vvdda vdda 0 {ramp(None, '{vdda}')}")
    text = text.replace("Vsleep_n sleep_n 0 0", f"Vsleep_n sleep_n 0 {ramp(SLEEP_US, '{vdda}')}")
    text = re.sub(r"^(Vblb?\d+ \S+ 0) \{vdda\}$", lambda found: f"{found[1]} {ramp(None, '{vdda}')}", text, flags=re.M)
    text = re.sub(r"^\.nodeset .*\n", "", text, flags=re.M)
    levels = {cell: {node: "0.01" if value else "0" for node, value in state.items()} for cell, state in macro.cell_states(initial).items()}
    cards = [card.replace("xdut.", "") for card in macro.initial_conditions(levels)]
    cells = " ".join(f"v({macro.cell_node(row, column, node, '')})" for row, column in sorted(levels) for node in ("q", "qb"))
    control = [f"save v(vdda) v(vssa) v(sleep_n) v(xretention.ref) {cells}",
               f"tran 200n {STOP_US}u 0 {RAMP_US / 10}u uic",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "wrdata startup.txt v(vdda) v(vssa) v(sleep_n) v(xretention.ref)",
               f"wrdata startup_cells.txt {cells}", "rusage time tranpoints"]
    text = text.replace(".control", "\n".join(cards) + "\n.control")
    text = re.sub(r"\.control\n.*?\.endc", "\n".join([".control", *control, ".endc"]), text, flags=re.S)
    path.write_text(text)
    return path, initial


def step_levels(vdda):
    """The supplies of the step run: the corner's VDDA, then 100 mV towards the inside of the range, then back."""
    other = vdda - STEP_V if vdda - STEP_V >= VDDA_RANGE[0] - 1e-9 else vdda + STEP_V
    return vdda, other


def step_deck(folder, vdda):
    """The settled retention state, then VDDA (with the precharged bitlines) moves by 100 mV in 1 ns and back."""
    path, text, _ = base_deck("step", folder)
    first, second = step_levels(vdda)
    times = [0, STEP_AT_US, STEP_AT_US + STEP_NS * 1e-3, STEP_AT_US + STEP_HOLD_US, STEP_AT_US + STEP_HOLD_US + STEP_NS * 1e-3]
    values = [first, first, second, second, first]
    wave = "PWL(" + " ".join(f"{time:.4f}u {value:g}" for time, value in zip(times, values)) + ")"
    text = text.replace("Vvdda vdda 0 {vdda}", f"Vvdda vdda 0 {wave}")
    text = re.sub(r"^(Vblb?\d+ \S+ 0) \{vdda\}$", lambda found: f"{found[1]} {wave}", text, flags=re.M)
    text = at_supply(text, first)
    stop = STEP_AT_US + 2 * STEP_HOLD_US
    control = ["save v(vdda) v(vssa) v(xretention.ref)", f"tran 100n {stop}u 0 {STEP_HOLD_US / 100}u",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "wrdata step.txt v(vdda) v(vssa) v(xretention.ref)", "rusage time tranpoints"]
    text = re.sub(r"\.control\n.*?\.endc", "\n".join([".control", *control, ".endc"]), text, flags=re.S)
    path.write_text(text)
    return path, times[1], times[3], stop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measured(text, name):
    """A .meas result from the log; a failed measurement is None."""
    found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not found:
        return None
    try:
        return float(found[1])
    except ValueError:
        return None


def phase_margin(unity_hz, phase_deg):
    """180 degrees less the loop's phase lag at its unity crossing.

    A loop without a unity-gain crossing has no phase margin, so it stops
    the bench instead of printing a number.
    """
    if unity_hz is None or not math.isfinite(unity_hz):
        raise BenchError("the loop gain has no unity crossing")
    if phase_deg is None or not math.isfinite(phase_deg):
        raise BenchError(f"no loop phase at the unity crossing ({unity_hz / 1e3:.2f} kHz)")
    return 180.0 + phase_deg


def settle_time(times, values, start, final, band):
    """Time from start until the waveform last enters final +/- band; None if it ends outside."""
    if len(times) != len(values) or not times:
        raise BenchError("no start-up waveform")
    if abs(values[-1] - final) > band:
        return None
    entered = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            entered = time
    return max(0.0, entered - start)


def settle_band(start_value, final, band=BAND_V):
    """The settling band, narrowed to half the move where the start value already lies within band of the end."""
    move = abs(final - start_value)
    if move < 1e-4:
        raise BenchError(f"VSSA starts at its settled level ({1e3 * final:.2f} mV), so no settling can be seen")
    return min(band, move / 2)


def window(times, values, start, stop=None):
    """The samples at start <= time <= stop, with the value at start interpolated first."""
    if len(times) != len(values) or not times:
        raise BenchError("no waveform")
    stop = times[-1] if stop is None else stop
    if start < times[0] or stop > times[-1] * (1 + 1e-9) or stop < start:
        raise BenchError(f"window {start * 1e6:.3f}..{stop * 1e6:.3f} us lies outside the run")
    inside = [(time, value) for time, value in zip(times, values) if start < time <= stop]
    return [start] + [time for time, _ in inside], [macro.value_at(times, values, start)] + [value for _, value in inside]


def least_after(times, values, start, stop=None):
    """The smallest value from start to stop, the value at start included."""
    return min(window(times, values, start, stop)[1])


def ringing(times, values, start, stop, final):
    """How far the waveform passes its final level, after its largest excursion, to the other side.

    A step's capacitive kick that then decays onto the final level, and a
    monotonic approach, give zero; an approach that passes the level, or a
    kick that swings back through it, gives the size of that swing.
    """
    _, inside = window(times, values, start, stop)
    deviations = [value - final for value in inside]
    largest = max(range(len(deviations)), key=lambda index: abs(deviations[index]))
    side = (deviations[largest] > 0) - (deviations[largest] < 0)
    return max(0.0, max(-side * deviation for deviation in deviations[largest:]))


def unresolved_cells(table, initial, vdda, vssa):
    """Cells whose Q and QB are not on opposite rails at the end of a run, as (row, column)."""
    found = []
    for row, column in sorted(macro.cell_states(initial)):
        names = [f"v({macro.cell_node(row, column, node, '')})" for node in ("q", "qb")]
        if any(name not in table for name in names):
            raise BenchError(f"no waveform of cell {row},{column}")
        q, qb = (table[name][-1] for name in names)
        if abs(q - qb) < 0.8 * (vdda - vssa):
            found.append((row, column))
    return found


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def label(vdda):
    return f"{vdda:.2f}".replace(".", "v")


def loop_margin(text):
    """The unity-gain frequency and the phase margin from a loop run's log."""
    unity, phase = measured(text, "unity_hz"), measured(text, "phase_deg")
    return unity, phase_margin(unity, phase)


def loop_at(folder, vdda):
    text, _ = macro.simulate(loop_deck(folder, vdda), 10)
    dc = macro.read_points(folder / f"loop_{vdda:g}.txt").get("gain[0]")
    if dc is None:
        raise BenchError(f"no loop gain at the lowest frequency at VDDA {vdda:g} V")
    try:
        unity, margin = loop_margin(text)
    except BenchError as error:
        raise BenchError(f"VDDA {vdda:g} V: {error}") from None
    return dc, unity, margin


def worst_margin(margins):
    """The least phase margin over the supplies run."""
    if not margins:
        raise BenchError("no loop was run")
    return min(margins.values())


def latest_settle(settles, limit):
    """The longer of the settling times; a waveform that never settles counts as the whole hold time."""
    if not settles:
        raise BenchError("no settling time")
    return max(limit if settle is None else settle for settle in settles)


def loop(folder):
    """The loop at both ends of the VDDA range and at the corner's own VDDA; the figure is the worst."""
    _, vdda = macro.supplies()
    margins = {}
    for supply in sorted({*VDDA_RANGE, vdda}):
        dc, unity, margin = loop_at(folder, supply)
        margins[supply] = margin
        print(f"dc_loop_gain_{label(supply)} = {dc:.3f}")
        print(f"unity_khz_{label(supply)} = {unity / 1e3:.2f}")
        print(f"phase_margin_deg_{label(supply)} = {margin:.2f}")
    print(f"phase_margin_deg = {worst_margin(margins):.2f}")


def settled_vssa(folder, name, vdda):
    """VSSA of the settled retention state at the given supply, from the operating point."""
    path, text, initial = base_deck(name, folder)
    path.write_text(at_supply(text, vdda))
    _, cpu = macro.simulate(path, 10)
    final, _ = macro.retention_levels(macro.read_points(folder / f"{name}.txt"), initial, vdda)
    return final, cpu


def startup(folder):
    _, vdda = macro.supplies()
    final, cpu_op = settled_vssa(folder, "startup_op", vdda)
    path, initial = startup_deck(folder)
    text, cpu = macro.simulate(path, 20)
    table = macro.read_table(folder / "startup.txt")
    if table["time"][-1] < STOP_US * 1e-6 * 0.999:
        raise BenchError(f"start-up stopped at {table['time'][-1] * 1e6:.2f} us")
    sleep = SLEEP_US * 1e-6 + EDGE_NS * 1e-9
    start_value = macro.value_at(table["time"], table["v(vssa)"], sleep)
    band = settle_band(start_value, final)
    settle = settle_time(table["time"], table["v(vssa)"], sleep, final, band)
    cell_voltage = [high - low for high, low in zip(table["v(vdda)"], table["v(vssa)"])]
    if unresolved := unresolved_cells(macro.read_table(folder / "startup_cells.txt"), initial, vdda, table["v(vssa)"][-1]):
        raise BenchError(f"cell {unresolved[0][0]},{unresolved[0][1]} and {len(unresolved) - 1} more are unresolved at the end of the run")
    points = re.search(r"Transient timepoints = (\d+)", text)
    print(f"vssa_final_mv = {1e3 * final:.2f}")
    print(f"vssa_at_sleep_mv = {1e3 * start_value:.2f}")
    print(f"ref_at_sleep_mv = {1e3 * macro.value_at(table['time'], table['v(xretention.ref)'], sleep):.2f}")
    print(f"vssa_end_mv = {1e3 * table['v(vssa)'][-1]:.2f}")
    print(f"vssa_peak_mv = {1e3 * max(table['v(vssa)']):.2f}")
    print(f"band_mv = {1e3 * band:.2f}")
    print(f"settle_us = {STOP_US if settle is None else 1e6 * settle:.3f}")
    print(f"vret_least_mv = {1e3 * least_after(table['time'], cell_voltage, sleep):.2f}")
    print(f"points = {int(points[1]) if points else 0}")
    print(f"cpu_s = {cpu + cpu_op:.1f}")


def step(folder):
    """Retention at the corner's VDDA, then VDDA 100 mV away in 1 ns and back: the cell voltage and VSSA's recovery."""
    _, vdda = macro.supplies()
    first, second = step_levels(vdda)
    finals, cpu_op = [], 0.0
    for name, supply in (("step_op_first", first), ("step_op_second", second)):
        final, cpu = settled_vssa(folder, name, supply)
        finals.append(final)
        cpu_op += cpu
    path, away, back, stop = step_deck(folder, vdda)
    text, cpu = macro.simulate(path, 20)
    table = macro.read_table(folder / "step.txt")
    times, vssa = table["time"], table["v(vssa)"]
    if times[-1] < stop * 1e-6 * 0.999:
        raise BenchError(f"the step run stopped at {times[-1] * 1e6:.2f} us")
    if abs(vssa[0] - finals[0]) > 1e-3:
        raise BenchError(f"VSSA starts at {1e3 * vssa[0]:.2f} mV, not at the settled {1e3 * finals[0]:.2f} mV")
    cell_voltage = [high - low for high, low in zip(table["v(vdda)"], vssa)]
    edges = [(away * 1e-6, back * 1e-6, finals[1]), (back * 1e-6, stop * 1e-6, finals[0])]
    settles, passes = [], []
    for start, end, final in edges:
        start_times, start_values = window(times, vssa, start, end)
        settle = settle_time(start_times, start_values, start, final, BAND_V)
        settles.append(None if settle is None else 1e6 * settle)
        passes.append(ringing(times, vssa, start, end, final))
    points = re.search(r"Transient timepoints = (\d+)", text)
    print(f"vdda_first_mv = {1e3 * first:.0f}")
    print(f"vdda_second_mv = {1e3 * second:.0f}")
    print(f"vssa_first_mv = {1e3 * finals[0]:.2f}")
    print(f"vssa_second_mv = {1e3 * finals[1]:.2f}")
    print(f"vret_least_mv = {1e3 * min(cell_voltage):.2f}")
    for name, settle in zip(("away", "back"), settles):
        print(f"settle_{name}_us = {STEP_HOLD_US if settle is None else settle:.3f}")
    print(f"settle_us = {latest_settle(settles, STEP_HOLD_US):.3f}")
    print(f"ringing_mv = {1e3 * max(passes):.2f}")
    print(f"points = {int(points[1]) if points else 0}")
    print(f"cpu_s = {cpu + cpu_op:.1f}")


if __name__ == "__main__":
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        {"loop": loop, "startup": startup, "step": step}[sys.argv[1]](folder)
    except (BenchError, macro.BenchError, KeyError, IndexError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
