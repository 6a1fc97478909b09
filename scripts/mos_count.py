#!/usr/bin/env python3
# ==============================================================================
# mos_count.py : MOS devices of a whole-macro deck by block
# ==============================================================================
"""Counts the kit MOS instances that one deck simulates, by block.

The deck's .include files are read for subcircuits; .lib sections (the kit
models) are not, because the kit MOS are the leaves. Any other device that a
kit model file defines (cap_cmim, rppd) counts as no MOS. The macro instance
(Xdut) is split into its blocks, the bench's own instances are grouped by
subcircuit, and each block is split by the subcircuits it instantiates.

Usage:
    python3 scripts/mos_count.py DECK.sp
    python3 scripts/mos_count.py --write build/mos_count     write pattern0 of the function bench and count it
"""

import argparse
import collections
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MACRO = "xdut"


class CountError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def logical_lines(path, title=False):
    """Lines of one file with continuations joined and comments dropped, each with its file and line number.

    The first line of a deck is its title, as ngspice reads it; an included file has none.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise CountError(f"no file {path}")
    joined = []
    for number, raw in enumerate(path.read_text(errors="replace").split("\n"), 1):
        if title and number == 1:
            continue
        # ngspice ends a line at ';' or at a '$' after white space
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CountError(f"{path.name} line {number}: a continuation with no line before it")
            joined[-1][2] += " " + line[1:].strip()
            continue
        joined.append([path, number, line.strip()])
    return joined


def kit_devices(folder):
    """Names of the subcircuits that the kit's model files in one folder define."""
    names = set()
    for file in pathlib.Path(folder).glob("*.lib"):
        names |= {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", file.read_text(errors="replace"), re.M | re.I)}
    return names


def read_deck(path):
    """Subcircuits {name: [(instance, subcircuit)]}, the top level's instances and the kit's device names, .include files followed."""
    subcircuits, top, seen, kit = {}, [], set(), set()

    def read(file, title=False):
        file = pathlib.Path(file).resolve()
        if file in seen:
            return
        seen.add(file)
        current = None
        for source, number, line in logical_lines(file, title):
            words = line.split()
            keyword = words[0].lower()
            where = f"{source.name} line {number}"
            if keyword == ".include":
                if current is not None:
                    raise CountError(f"{where}: .include inside a subcircuit")
                read(file.parent / words[1].strip("'\""))
            elif keyword == ".lib":
                if len(words) != 3:
                    raise CountError(f"{where}: .lib needs a file and a section")
                library = file.parent / words[1].strip("'\"")
                if not library.exists():
                    raise CountError(f"{where}: no model file {library}")
                kit.update(kit_devices(library.parent))
            elif keyword == ".subckt":
                if current is not None:
                    raise CountError(f"{where}: .subckt inside {current}")
                if len(words) < 2:
                    raise CountError(f"{where}: .subckt with no name")
                current = words[1].lower()
                if current in subcircuits:
                    raise CountError(f"{where}: subcircuit {current} defined twice")
                subcircuits[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise CountError(f"{where}: .ends outside a subcircuit")
                current = None
            elif keyword[0] == "x":
                # the subcircuit is the last word that is not a parameter
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise CountError(f"{where}: instance {words[0]} names no subcircuit")
                (subcircuits[current] if current is not None else top).append((words[0].lower(), names[-1].lower()))
            elif keyword[0] == "m":
                raise CountError(f"{where}: a bare MOS card {words[0]}; the kit's MOS are subcircuits")
        if current is not None:
            raise CountError(f"{file.name}: subcircuit {current} has no .ends")

    read(path, title=True)
    return subcircuits, top, kit - set(subcircuits)


def mos_of(subcircuit, subcircuits, memo):
    """Kit MOS instances inside one subcircuit, all levels down; memo starts with the kit's other devices at 0."""
    if subcircuit in MOS:
        return 1
    if subcircuit not in memo:
        if subcircuit not in subcircuits:
            raise CountError(f"no subcircuit {subcircuit}")
        memo[subcircuit] = sum(mos_of(child, subcircuits, memo) for _, child in subcircuits[subcircuit])
    return memo[subcircuit]


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def count(path):
    """Rows of (group, subcircuit, instances, MOS) for the macro's blocks and the bench's own instances, and the split of each block."""
    subcircuits, top, kit = read_deck(path)
    memo = {name: 0 for name in kit - MOS}
    macro = [(name, child) for name, child in top if name == MACRO]
    if len(macro) != 1:
        raise CountError(f"the deck holds {len(macro)} macro instances named {MACRO}")
    blocks = [(f"macro {name}", child, 1, mos_of(child, subcircuits, memo)) for name, child in subcircuits[macro[0][1]]
              if mos_of(child, subcircuits, memo)]
    bench = collections.Counter(child for name, child in top if name != MACRO)
    rows = blocks + [("bench", child, number, number * mos_of(child, subcircuits, memo)) for child, number in sorted(bench.items())
                     if mos_of(child, subcircuits, memo)]
    split = {}
    for _, block, _, _ in blocks:
        parts = collections.Counter(child for _, child in subcircuits[block])
        split[block] = sorted(((child, number, number * mos_of(child, subcircuits, memo)) for child, number in parts.items()
                               if mos_of(child, subcircuits, memo)), key=lambda row: -row[2])
    return rows, split


def report(rows, split):
    total = sum(row[3] for row in rows)
    macro = sum(row[3] for row in rows if row[0].startswith("macro"))
    lines = ["| Group | Subcircuit | Instances | MOS |", "|---|---|---|---|"]
    lines += [f"| {group} | {subcircuit} | {instances} | {mos} |" for group, subcircuit, instances, mos in rows]
    lines += [f"| macro | all | | {macro} |", f"| bench | all | | {total - macro} |", f"| total | | | {total} |"]
    for block, parts in split.items():
        lines += ["", f"{block}:", "| Subcircuit | Instances | MOS |", "|---|---|---|"]
        lines += [f"| {child} | {number} | {mos} |" for child, number, mos in parts]
    return lines


def write_function_deck(folder):
    sys.path.insert(0, str(ROOT / "scripts"))
    import side_by_side
    path, _, _ = side_by_side.part_deck(pathlib.Path(folder).resolve(), "tt", side_by_side.OPTIONS, None, "pattern0")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("deck", nargs="?", type=pathlib.Path)
    parser.add_argument("--write", type=pathlib.Path, help="write the function bench's first part into this folder and count it")
    args = parser.parse_args(argv)
    if (args.deck is None) == (args.write is None):
        raise CountError("give a deck or --write FOLDER")
    path = write_function_deck(args.write) if args.write else args.deck
    print("\n".join(report(*count(path))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CountError, KeyError) as error:
        print(f"mos_count failed: {error}", file=sys.stderr)
        sys.exit(1)
