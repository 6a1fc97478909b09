# ==============================================================================
# cell_figures.py : strike recovery figures of the lone-cell bench
# ==============================================================================

import argparse
import math
import os
import pathlib
import sys

NODES = ("q", "qb", "s0", "s1")
CASES = ("q", "qb", "s0", "s1", "pair")
STRETCH = "a0qs0"
RAIL_FRACTION = 0.1

# nodes at 1 in each stored state
HIGH = {"0": ("qb", "s0"), "1": ("q", "s1")}


def read_table(path):
    """Columns of a wrdata file written with a single scale and vector names."""
    lines = pathlib.Path(path).read_text().split("\n")
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no vector names in the first line")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(header)} names")
        for name, word in zip(header, words):
            value = float(word)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {word}")
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    return columns


def margins(time, waves, high, vdd, vss):
    """Per time point, the least distance of a node inside 10% of its rail."""
    result = []
    for i in range(len(time)):
        band = RAIL_FRACTION * (vdd[i] - vss[i])
        worst = math.inf
        for node, wave in waves.items():
            if node in high:
                worst = min(worst, wave[i] - (vdd[i] - band))
            else:
                worst = min(worst, (vss[i] + band) - wave[i])
        result.append(worst)
    return result


def recovery(time, waves, high, vdd, vss, start):
    """Latest time after start at which a node is outside its band, less start.

    A cell outside its band at the last point (flipped or not yet back) reports
    the whole window. Raises if the cell is outside its band when struck.
    """
    if time[-1] <= start or time[0] >= start:
        raise ValueError("strike start outside the simulated window")
    margin = margins(time, waves, high, vdd, vss)
    before = max(i for i, t in enumerate(time) if t < start)
    if margin[before] < 0:
        raise ValueError("cell not in its stored state at the strike")
    if margin[-1] < 0:
        return time[-1] - start
    last = max((i for i in range(before, len(time)) if margin[i] < 0), default=None)
    if last is None:
        return 0.0
    # linear crossing back into the band
    t0, t1, m0, m1 = time[last], time[last + 1], margin[last], margin[last + 1]
    return t0 + (t1 - t0) * (-m0) / (m1 - m0) - start


def cell_nodes(columns, cell):
    waves = {}
    for node in NODES:
        name = f"v({cell}.{node})"
        if name not in columns:
            raise KeyError(f"missing vector {name}")
        waves[node] = columns[name]
    return waves


def flipped(waves, high, vdd, vss):
    """True if any node ends on the wrong side of mid-rail."""
    middle = (vdd[-1] + vss[-1]) / 2
    return any((wave[-1] < middle) == (node in high) for node, wave in waves.items())


def figures(columns, start, modes=("a", "r"), stretch=True):
    time = columns["time"]
    vdd = columns["v(vdda)"]
    ground = [0.0] * len(time)
    results = {}
    flips = []
    for mode in modes:
        vss = ground if mode == "a" else columns["v(vssr)"]
        for state in ("0", "1"):
            for case in CASES:
                cell = f"x{mode}{state}{case}"
                waves = cell_nodes(columns, cell)
                results[cell[1:]] = recovery(time, waves, HIGH[state], vdd, vss, start)
                if flipped(waves, HIGH[state], vdd, vss):
                    flips.append(cell[1:])
    if not stretch:
        return results, None, flips
    waves = cell_nodes(columns, "x" + STRETCH)
    stretch_recovery = recovery(time, waves, HIGH["0"], vdd, ground, start)
    return results, stretch_recovery, flips


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file of the strike bench")
    parser.add_argument("--strike-ns", type=float, default=1.0)
    parser.add_argument("--retention", action="store_true",
                        help="retention cells only, from the retention strike bench")
    args = parser.parse_args(argv)
    name = "cell_strike_retention.dat" if args.retention else "cell_strike.dat"
    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    columns = read_table(path)
    for needed in ("v(vdda)", "v(vssr)"):
        if needed not in columns:
            raise KeyError(f"missing vector {needed}")
    modes = ("r",) if args.retention else ("a", "r")
    results, stretch, flips = figures(columns, args.strike_ns * 1e-9, modes, not args.retention)
    mode_name = {"a": "awake", "r": "retention"}
    for case, value in results.items():
        print(f"recovery_{mode_name[case[0]]}_q{case[1]}_{case[2:]}_ns = {value * 1e9:.4f}")
    print(f"recovery_ns = {max(results.values()) * 1e9:.4f}")
    print(f"flipped_cells = {len(flips)}")
    if stretch is not None:
        print(f"qs0_recovery_ns = {stretch * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError) as error:
        print(f"cell_figures: {error}", file=sys.stderr)
        sys.exit(1)
