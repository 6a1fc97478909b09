#!/usr/bin/env python3
# ==============================================================================
# side_by_side.py : whole-macro runs side by side on this machine
# ==============================================================================
"""How much whole-macro simulation this machine does with N runs at once.

Each count N runs N copies of one deck at the same time, each in a folder of
its own, and prints the wall time of the batch, each run's analysis time and
iterations, and the batch's runs per wall minute. The deck is the function
bench's first checkerboard part at tt, cut at 40 ns (make side-by-side).

Usage:
    python3 scripts/side_by_side.py deck DECK.sp           write the deck
    python3 scripts/side_by_side.py run DECK.sp --counts 1,4,8
"""

import argparse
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
HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-3 klu
.temp 27
.param vdd=1.2
.param vdda=1.2
"""


class RunError(Exception):
    pass


def write_deck(path):
    import macro
    folder = path.parent
    folder.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    (folder / "header.spice").write_text(HEADER.format(models=models))
    netlists = [ROOT / "build" / "xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(netlist) for netlist in netlists if not netlist.exists()]
    if missing:
        raise RunError("missing netlists (run make all): " + ", ".join(missing))
    (folder / "cells.spice").write_text("".join(netlist.read_text() for netlist in netlists))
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


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["deck", "run"])
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--counts", default="1,2,4,5,6,7,8,10")
    args = parser.parse_args(argv)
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
