#!/usr/bin/env python3
# ==============================================================================
# regulator.py : VSSA clamp loop gain and start-up benches
# ==============================================================================
"""Benches of the retention switch's VSSA clamp on the 16 x 16 array.

    python3 benches/regulator.py loop
    python3 benches/regulator.py startup
"""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import macro  # noqa: E402

SWITCH = "Xretention sleep_n vssa vdda 0 retention_switch"
SLEEP_NS = 100.0          # SLEEP_N falls here in the start-up run
EDGE_NS = 0.1
STOP_US = 150.0
BAND_V = 0.01             # VSSA band around its retention operating point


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


def loop_deck(folder):
    """Voltage injection between the array's VSSA and the switch's own VSSA pin.

    The clamp senses and drives the same net, so the return ratio at that
    port is the switch admittance over the array admittance, and the voltage
    injection gives it exactly.
    """
    path, text, _ = base_deck("loop", folder)
    text = text.replace(SWITCH, "Xretention sleep_n vssa_switch vdda 0 retention_switch\n"
                                "Vprobe vssa vssa_switch dc 0 ac 1")
    control = ["ac dec 20 10 1g",
               "let loop = -v(vssa)/v(vssa_switch)",
               "let gain = mag(loop)",
               "let phase = 180/pi*cph(loop)",
               "meas ac unity_hz when gain=1 fall=1",
               "meas ac phase_deg find phase at=unity_hz",
               "print gain[0] > loop.txt"]
    text = re.sub(r"\.control\n.*?\.endc", "\n".join([".control", *control, ".endc"]), text, flags=re.S)
    path.write_text(text)
    return path


def startup_deck(folder):
    """From the awake operating point, SLEEP_N falls with a real edge and VSSA rises on the array's leakage."""
    path, text, _ = base_deck("startup", folder)
    fall = f"PWL(0 {{vdda}} {SLEEP_NS}n {{vdda}} {SLEEP_NS + EDGE_NS}n 0)"
    text = text.replace("Vsleep_n sleep_n 0 0", f"Vsleep_n sleep_n 0 {fall}")
    control = ["save v(vssa) v(sleep_n)", f"tran 200n {STOP_US}u",
               "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               "wrdata startup.txt v(vssa) v(sleep_n)", "rusage time tranpoints"]
    text = re.sub(r"\.control\n.*?\.endc", "\n".join([".control", *control, ".endc"]), text, flags=re.S)
    path.write_text(text)
    return path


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
    """180 degrees less the loop's phase lag at its unity crossing; no crossing gives 0, a failing value."""
    if unity_hz is None or phase_deg is None or not math.isfinite(phase_deg):
        return 0.0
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


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def loop(folder):
    path = loop_deck(folder)
    text, _ = macro.simulate(path, 10)
    unity, phase = measured(text, "unity_hz"), measured(text, "phase_deg")
    dc = macro.read_points(folder / "loop.txt").get("gain[0]")
    if dc is None:
        raise BenchError("no loop gain at the lowest frequency")
    print(f"dc_loop_gain = {dc:.3f}")
    print(f"unity_khz = {unity / 1e3:.2f}" if unity is not None else "unity_khz = none")
    print(f"phase_margin_deg = {phase_margin(unity, phase):.2f}")


def startup(folder):
    _, vdda = macro.supplies()
    path, text, initial = base_deck("startup_op", folder)
    _, cpu_op = macro.simulate(path, 10)
    final, _ = macro.retention_levels(macro.read_points(folder / "startup_op.txt"), initial, vdda)
    text, cpu = macro.simulate(startup_deck(folder), 20)
    table = macro.read_table(folder / "startup.txt")
    if table["time"][-1] < STOP_US * 1e-6 * 0.999:
        raise BenchError(f"start-up stopped at {table['time'][-1] * 1e6:.2f} us")
    settle = settle_time(table["time"], table["v(vssa)"], (SLEEP_NS + EDGE_NS) * 1e-9, final, BAND_V)
    points = re.search(r"Transient timepoints = (\d+)", text)
    print(f"vssa_final_mv = {1e3 * final:.2f}")
    print(f"vssa_end_mv = {1e3 * table['v(vssa)'][-1]:.2f}")
    print(f"vssa_peak_mv = {1e3 * max(table['v(vssa)']):.2f}")
    print(f"settle_us = {STOP_US if settle is None else 1e6 * settle:.3f}")
    print(f"points = {int(points[1]) if points else 0}")
    print(f"cpu_s = {cpu + cpu_op:.1f}")


if __name__ == "__main__":
    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        {"loop": loop, "startup": startup}[sys.argv[1]](folder)
    except (BenchError, macro.BenchError, KeyError, IndexError) as error:
        print(f"regulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
