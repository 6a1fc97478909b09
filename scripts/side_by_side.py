#!/usr/bin/env python3
# ==============================================================================
# side_by_side.py : whole-macro runs side by side on this machine
# ==============================================================================
"""How much whole-macro simulation this machine does with N runs at once.

Each count N runs N copies of one deck at the same time, each in a folder of
its own, and prints the wall time of the batch, each run's analysis time and
iterations, and the batch's runs per wall minute. The deck is the function
bench's first checkerboard part at tt, cut at 40 ns (make side-by-side).

The settings mode runs one whole function part, every read in it, under each
solver setting at each corner, two runs at a time, and prints the time
points, iterations, rejected points, CPU seconds and every DOUT crossing
against the first setting, which is the reference.

Usage:
    python3 scripts/side_by_side.py deck DECK.sp           write the deck
    python3 scripts/side_by_side.py run DECK.sp --counts 1,4,8
    python3 scripts/side_by_side.py settings FOLDER --corners tt,ss_cold \
        --setting "reference=method=gear reltol=1e-3 klu" --setting "trtol10=method=gear reltol=1e-3 klu trtol=10"
    python3 scripts/side_by_side.py report FOLDER ...      the same figures from runs already in FOLDER
    python3 scripts/side_by_side.py settings FOLDER ... --only NAME   run one more setting beside those in FOLDER
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

STOP_NS = 40.0
# the function bench's cells, in the order of its [[bench]] entry
CELLS = ["bitcell", "bitcell_lean", "retention_switch", "dec_inv", "dec_nand3", "dec_nor2", "dec_selgate", "dec_wldriver",
         "precharge", "write_driver", "read_mux", "strongarm", "sr_latch", "col_control"]
HEADER = """* {corner}
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.lib {models}/cornerHBT.lib hbt_{passive}
.lib {models}/cornerDIO.lib dio_{process}
.include {models}/sg13g2_bondpad.lib
.option seed=1 {options}
.temp {temp:g}
.param vdd={vdd:g}
.param vdda={vdda:g}
"""
OPTIONS = "method=gear reltol=1e-3 klu"

# the corners of the specification's lock file, written as sign-off writes their headers
CORNERS = {
    "tt":      {"process": "tt", "passive": "typ", "temp": 27,  "vdd": 1.2,  "vdda": 1.2},
    "ss_cold": {"process": "ss", "passive": "wcs", "temp": -40, "vdd": 1.08, "vdda": 1.08},
}

# what sign-off puts in each run folder's .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
"""

# the function bench's largest step: tran 1n with no TMAX caps the step at 1 ns
TSTEP_NS = 1.0
STATISTICS = "rusage time tranpoints traniter accept rejected"


class RunError(Exception):
    pass


def kit():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"


def header(corner, options):
    if corner not in CORNERS:
        raise RunError(f"no corner named {corner}")
    return HEADER.format(corner=corner, models=kit() / "models", options=options, **CORNERS[corner])


def write_cells(path):
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(netlist) for netlist in netlists if not netlist.exists()]
    if missing:
        raise RunError("missing netlists (run make all): " + ", ".join(missing))
    path.write_text("".join(netlist.read_text() for netlist in netlists))


def write_deck(path):
    import macro
    folder = path.parent
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header("tt", OPTIONS))
    write_cells(folder / "cells.spice")
    name, steps, initial, _ = macro.parts("function")[0]
    deck, _ = macro.deck(path.stem, steps, initial, macro.awake_levels(initial), None, folder / "header.spice",
                         folder / "cells.spice", folder, dout=macro.dout_start(steps))
    text = deck.read_text()
    text = re.sub(r"^tran 1n [\d.]+n uic$", f"tran 1n {STOP_NS:g}n uic", text, flags=re.M)
    text = re.sub(r"^wrdata .*\n", "", text, flags=re.M)
    deck.write_text(text)
    if deck != path:
        shutil.move(deck, path)


def figures(log):
    """Analysis seconds and transient iterations from one ngspice log; a log without them is an error."""
    analysis = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    iterations = re.search(r"Transient iterations = (\d+)", log)
    if not analysis or not iterations:
        raise RunError("the log holds no analysis time or iteration count")
    return float(analysis[1]), int(iterations[1])


def batch(deck, count, folder):
    """Run count copies of the deck at once; returns the wall seconds and each run's figures."""
    runs = []
    for n in range(count):
        where = folder / f"n{count}" / str(n)
        shutil.rmtree(where, ignore_errors=True)
        where.mkdir(parents=True)
        shutil.copy(deck, where / deck.name)
        spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        shutil.copy(spiceinit, where / ".spiceinit")
        runs.append(where)
    start = time.monotonic()
    processes = [subprocess.Popen(["ngspice", "-b", deck.name], cwd=where, stdout=open(where / "run.log", "w"),
                                  stderr=subprocess.STDOUT, env=os.environ | {"PDK": "ihp-sg13g2"}) for where in runs]
    codes = [process.wait() for process in processes]
    wall = time.monotonic() - start
    if any(codes):
        raise RunError(f"{sum(bool(code) for code in codes)} of {count} runs failed (see {folder})")
    return wall, [figures((where / "run.log").read_text(errors="replace")) for where in runs]


def table(rows):
    """Lines of the result table from (count, wall, [(analysis, iterations)])."""
    lines = ["| Runs at once | Wall s | Analysis s a run, mean | ms an iteration | Runs a wall minute |", "|---|---|---|---|---|"]
    for count, wall, found in rows:
        mean = sum(analysis for analysis, _ in found) / len(found)
        per_iteration = 1e3 * sum(analysis / iterations for analysis, iterations in found) / len(found)
        lines.append(f"| {count} | {wall:.1f} | {mean:.1f} | {per_iteration:.1f} | {60 * count / wall:.2f} |")
    return lines


# ------------------------------------------------------------------------------
# Solver settings, one whole part
# ------------------------------------------------------------------------------

def parse_setting(text):
    """NAME=OPTIONS, where OPTIONS may hold tmax=Xn, the largest step on the tran line.

    Returns (name, options, tmax in ns or None).
    """
    name, _, options = text.partition("=")
    if not re.fullmatch(r"\w+", name) or not options.strip():
        raise RunError(f"a setting is NAME=OPTIONS, not {text!r}")
    words, tmax = [], None
    for word in options.split():
        match = re.fullmatch(r"tmax=([\d.]+)n", word)
        if match:
            tmax = float(match[1])
        elif word.startswith("tmax"):
            raise RunError(f"tmax is given in ns, as tmax=2n, not {word!r}")
        else:
            words.append(word)
    return name, " ".join(words), tmax


def part_deck(folder, corner, options, tmax_ns, part):
    """One whole function part at one corner under the given options, in a folder of its own."""
    import macro
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, options))
    write_cells(folder / "cells.spice")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=kit() / "osdi"))
    found = {name: (steps, initial) for name, steps, initial, retention in macro.parts("function") if not retention}
    if part not in found:
        raise RunError(f"no awake function part named {part}")
    steps, initial = found[part]
    path, timing = macro.deck(part, steps, initial, macro.awake_levels(initial), None, folder / "header.spice", folder / "cells.spice",
                              folder, dout=macro.dout_start(steps))
    text = path.read_text()
    tran = re.compile(r"^tran 1n ([\d.]+)n uic$", re.M)
    if not tran.search(text) or "rusage time tranpoints traniter" not in text:
        raise RunError("the function deck has no tran or rusage line of the expected form")
    if tmax_ns is not None:
        text = tran.sub(lambda match: f"tran {TSTEP_NS:g}n {match[1]}n 0 {tmax_ns:g}n uic", text)
    text = re.sub(r"^rusage time tranpoints traniter$", STATISTICS, text, flags=re.M)
    path.write_text(text)
    return path, steps, timing


def solver_figures(log):
    """Time points, iterations, accepted and rejected points and analysis seconds of one ngspice log."""
    if re.search(r"timestep too small", log, re.I):
        raise RunError("the run stalled: timestep too small")
    keys = {"points": r"Transient timepoints", "iterations": r"Transient iterations", "accepted": r"Accepted timepoints",
            "rejected": r"Rejected timepoints", "analysis_s": r"Total analysis time \(seconds\)"}
    found = {}
    for key, label in keys.items():
        match = re.findall(rf"^{label} = (\S+)\s*$", log, re.M)
        if len(match) != 1:
            raise RunError(f"the log holds {len(match)} lines of {label}")
        try:
            found[key] = float(match[0]) if key == "analysis_s" else int(match[0])
        except ValueError:
            raise RunError(f"{label} is not a number: {match[0][:30]}") from None
    if found["accepted"] <= 0 or found["points"] != found["accepted"] + found["rejected"]:
        raise RunError(f"the log's time points ({found['points']}) are not its accepted and rejected ones added")
    return found


def dout_crossings(table, steps, edges, vdd):
    """Every read's DOUT bits at 50% of vdd in the direction of the read data: {(read, bit): seconds or None}.

    Every read moves every bit (the parts are built so), so a bit that does not
    cross within its cycle is None.
    """
    import macro
    found = {}
    reads = [(step, edge) for step, edge in zip(steps, edges) if not step["write"]]
    if not reads:
        raise RunError("the part holds no read")
    for number, (step, edge) in enumerate(reads):
        for bit in range(macro.BITS):
            rising = bool(step["data"] >> bit & 1)
            found[(number, bit)] = macro.crossing(table["time"], table[f"v(dout{bit})"], vdd / 2, edge * 1e-9,
                                                  (edge + macro.PERIOD_NS) * 1e-9, rising)
    return found


def read_bits(table, steps, edges, vdd):
    """The (read, bit) pairs that the function bench counts wrong."""
    import macro
    wrong, number = [], 0
    for step, edge in zip(steps, edges):
        if step["write"]:
            continue
        wrong += [(number, bit) for bit in macro.wrong_bits(table, edge + macro.SAMPLE_NS, step["data"], vdd)]
        number += 1
    return wrong


def compare(reference, other):
    """Largest crossing difference in seconds, and the crossings that one run has and the other does not.

    Differences are taken over the crossings that both runs have; a crossing
    present in one run only counts as a changed bit.
    """
    if set(reference) != set(other):
        raise RunError("the runs hold different reads")
    both = [key for key in reference if reference[key] is not None and other[key] is not None]
    largest = max((abs(other[key] - reference[key]) for key in both), default=0.0)
    lost = sorted(key for key in reference if (reference[key] is None) != (other[key] is None))
    return largest, lost


def run_one(path, minutes):
    """One ngspice run in the deck's folder; returns its log and CPU seconds. A failure, a stall or a time-out raises."""
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=output, stderr=subprocess.STDOUT,
                                   env=os.environ | {"PDK": "ihp-sg13g2"})
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                process.wait()
                raise RunError(f"{path} ran past {minutes} minutes")
            time.sleep(1.0)
    cpu = usage.ru_utime + usage.ru_stime
    (path.parent / "cpu_s.txt").write_text(f"{cpu:.2f}\n")
    if os.waitstatus_to_exitcode(status):
        raise RunError(f"{path} failed (see {log})")
    return log.read_text(errors="replace"), cpu


def run_figures(folder, part, steps, timing, vdd, vdda):
    """Solver figures, CPU seconds, crossings and wrong read bits of one finished run folder."""
    import macro
    log = folder / f"{part}.log"
    cpu = folder / "cpu_s.txt"
    if not log.exists() or not cpu.exists():
        raise RunError(f"{folder} holds no finished run")
    result = solver_figures(log.read_text(errors="replace"))
    result["cpu_s"] = float(cpu.read_text())
    try:
        table = macro.read_table(folder / f"{part}.txt")
    except macro.BenchError as error:
        raise RunError(str(error)) from None
    if table["time"][-1] < timing.stop() * 1e-9 * 0.999:
        raise RunError(f"{folder} stopped at {table['time'][-1] * 1e9:.1f} ns")
    edges = timing.access_edges()
    result["crossings"] = dout_crossings(table, steps, edges, vdd)
    result["wrong"] = read_bits(table, steps, edges, vdd)
    # the part's own share of the function bench's energy_pj and vssa_peak_mv
    try:
        supply = macro.energy(table, edges[0], edges[-1] + macro.PERIOD_NS, vdd, vdda)
        result["energy_pj"] = 1e12 * sum(supply) / len(steps)
        result["vssa_peak_mv"] = 1e3 * macro.peak(table, "v(xdut.vssa)", edges[0], edges[-1] + macro.PERIOD_NS)
    except (macro.BenchError, KeyError) as error:
        raise RunError(f"{folder}: no energy or VSSA figure: {error}") from None
    return result


def settings_table(results, names, corners):
    """Lines of the settings table; results[(name, corner)] as run_figures returns, names[0] the reference."""
    # ngspice's transient time points count the rejected ones too
    lines = ["| Setting | Corner | Time points | Accepted | Rejected | Iterations | Iterations vs reference | CPU s | CPU vs reference | "
             "Analysis ms an iteration | Largest DOUT difference ps | "
             "Crossings lost or gained | Read bits changed | Energy pJ | Energy difference pJ | VSSA peak difference mV |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        reference = results[(names[0], corner)]
        for name in names:
            found = results[(name, corner)]
            largest, lost = compare(reference["crossings"], found["crossings"])
            changed = sorted(set(reference["wrong"]) ^ set(found["wrong"]))
            share = 100 * (found["cpu_s"] / reference["cpu_s"] - 1)
            fewer = 100 * (found["iterations"] / reference["iterations"] - 1)
            each = 1e3 * found["analysis_s"] / found["iterations"]
            lines.append(f"| {name} | {corner} | {found['points']} | {found['accepted']} | {found['rejected']} | {found['iterations']} | {fewer:+.1f}% | "
                         f"{found['cpu_s']:.0f} | {share:+.1f}% | {each:.1f} | {1e12 * largest:.1f} | {len(lost)} | {len(changed)} | {found['energy_pj']:.4f} | "
                         f"{found['energy_pj'] - reference['energy_pj']:+.4f} | {found['vssa_peak_mv'] - reference['vssa_peak_mv']:+.2f} |")
    return lines


def crossing_lines(results, names, corner):
    """Every DOUT crossing of one corner in ns, each other setting's as a difference in ps."""
    reference = results[(names[0], corner)]["crossings"]
    lines = [f"| Read | Bit | {names[0]} ns | " + " | ".join(f"{name} ps" for name in names[1:]) + " |",
             "|---|---|---|" + "---|" * (len(names) - 1)]
    for (read, bit), base in sorted(reference.items()):
        cells = []
        for name in names[1:]:
            other = results[(name, corner)]["crossings"][(read, bit)]
            cells.append("none" if other is None or base is None else f"{1e12 * (other - base):+.1f}")
        lines.append(f"| {read} | {bit} | {'none' if base is None else f'{1e9 * base:.4f}'} | " + " | ".join(cells) + " |")
    return lines


def settings(folder, corners, chosen, part, minutes, run=True, parallel=2, only=None):
    """Run (or only read) every setting at every corner, or only the named ones; returns the report lines."""
    names = [name for name, _, _ in chosen]
    if len(set(names)) != len(names):
        raise RunError("two settings share a name")
    # setting by setting, so that each finishes at both corners before the next starts
    jobs = {}
    for name, options, tmax in chosen:
        for corner in corners:
            where = folder / corner / name
            runs = run and (only is None or name in only)
            path, steps, timing = part_deck(where, corner, options, tmax, part) if runs else (where / f"{part}.sp", *part_steps(part))
            jobs[(name, corner)] = (where, path, steps, timing, runs)
    if only is not None and not set(only) <= set(names):
        raise RunError(f"no setting named {', '.join(sorted(set(only) - set(names)))}")
    if run:
        with concurrent.futures.ThreadPoolExecutor(parallel) as pool:
            done = [pool.submit(run_one, path, minutes) for _, path, _, _, runs in jobs.values() if runs]
            failures = [str(future.exception()) for future in done if future.exception()]
        if failures:
            raise RunError("; ".join(failures))
    results = {key: run_figures(where, part, steps, timing, CORNERS[key[1]]["vdd"], CORNERS[key[1]]["vdda"])
               for key, (where, _, steps, timing, _) in jobs.items()}
    lines = [f"Part {part}, reference {chosen[0][1]}" + (f" tmax={chosen[0][2]:g}n" if chosen[0][2] else ""), ""]
    lines += settings_table(results, names, corners)
    for corner in corners:
        lines += ["", f"DOUT crossings at 50% of VDD, {corner}", ""] + crossing_lines(results, names, corner)
    return lines


def part_steps(part):
    import macro
    for name, steps, initial, retention in macro.parts("function"):
        if name == part and not retention:
            return steps, macro.Timing(steps)
    raise RunError(f"no awake function part named {part}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["deck", "run", "settings", "report"])
    parser.add_argument("deck", type=pathlib.Path, help="the deck, or the settings' folder")
    parser.add_argument("--counts", default="1,2,4,5,6,7,8,10")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--setting", action="append", default=[], help="NAME=OPTIONS; the first is the reference")
    parser.add_argument("--part", default="pattern0")
    parser.add_argument("--minutes", type=float, default=60.0)
    parser.add_argument("--parallel", type=int, default=2)
    parser.add_argument("--only", help="run only these settings (comma-separated); the others' runs must be in the folder already")
    args = parser.parse_args(argv)
    if args.mode in ("settings", "report"):
        chosen = [parse_setting(text) for text in args.setting]
        if len(chosen) < 2:
            raise RunError("give the reference and at least one other setting")
        lines = settings(args.deck.resolve(), args.corners.split(","), chosen, args.part, args.minutes, args.mode == "settings", args.parallel,
                         args.only.split(",") if args.only else None)
        print("\n".join(lines))
        return 0
    if args.mode == "deck":
        write_deck(args.deck.resolve())
        return 0
    if not args.deck.exists():
        raise RunError(f"no deck {args.deck}")
    counts = [int(count) for count in args.counts.split(",")]
    rows = [(count, *batch(args.deck.resolve(), count, args.deck.resolve().parent)) for count in counts]
    print("\n".join(table(rows)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, KeyError, ValueError) as error:
        print(f"side_by_side failed: {error}", file=sys.stderr)
        sys.exit(1)
