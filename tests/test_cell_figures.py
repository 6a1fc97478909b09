# ==============================================================================
# test_cell_figures.py : strike recovery script against known waveforms
# ==============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cell_figures.py"
spec = importlib.util.spec_from_file_location("cell_figures", SCRIPT)
cell_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cell_figures)

VDD = 1.2
VRET = 0.3
TIME = [i * 0.05e-9 for i in range(101)]  # 0 to 5 ns, strike at 1 ns
CELLS = [f"{mode}{state}{case}" for mode in "ar" for state in "01"
         for case in cell_figures.CASES] + [cell_figures.STRETCH]
RETENTION_CELLS = [cell for cell in CELLS if cell[0] == "r"]


def held(cell):
    """Undisturbed waves of a cell in its stored state."""
    mode, state = cell[0], cell[1]
    low = 0.0 if mode == "a" else VRET
    high = cell_figures.HIGH[state]
    return {node: [VDD if node in high else low] * len(TIME) for node in cell_figures.NODES}


def ramp(start_v, end_v, t_start, t_end):
    """Linear move from start_v at t_start to end_v at t_end, flat outside."""
    wave = []
    for t in TIME:
        if t <= t_start:
            wave.append(start_v)
        elif t >= t_end:
            wave.append(end_v)
        else:
            wave.append(start_v + (end_v - start_v) * (t - t_start) / (t_end - t_start))
    return wave


def write(path, changes=None, drop=None, garble=False, cells=CELLS):
    changes = changes or {}
    waves = {cell: held(cell) for cell in cells}
    for (cell, node), wave in changes.items():
        waves[cell][node] = wave
    names = ["time", "v(VDDA)", "v(VSSR)"]
    columns = [TIME, [VDD] * len(TIME), [VRET] * len(TIME)]
    for cell in cells:
        for node in cell_figures.NODES:
            name = f"v(x{cell}.{node})"
            if name == drop:
                continue
            names.append(name)
            columns.append(waves[cell][node])
    lines = [" ".join(names)]
    for i in range(len(TIME)):
        lines.append(" ".join(f"{column[i]:.9e}" for column in columns))
    if garble:
        lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), *options, str(path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}


def test_undisturbed_cells_recover_at_once(tmp_path):
    out = figures(write(tmp_path / "a.dat"))
    assert out["recovery_ns"] == 0.0
    assert out["qs0_recovery_ns"] == 0.0


def test_lifted_zero_node_known_crossing(tmp_path):
    # Q at 0 lifted to 0.6 V at 1 ns, back to 0 V at 2 ns: it enters the 0.12 V band at 1.8 ns
    wave = ramp(0.6, 0.0, 1.0e-9, 2.0e-9)
    wave = [0.0 if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    out = figures(write(tmp_path / "a.dat", {("a0q", "q"): wave}))
    assert out["recovery_awake_q0_q_ns"] == pytest.approx(0.8, abs=1e-3)
    assert out["recovery_ns"] == pytest.approx(0.8, abs=1e-3)


def test_pulled_one_node_known_crossing(tmp_path):
    # QB at 1 pulled to 0.2 V, back to 1.2 V at 3 ns: above 1.08 V at 2.76 ns
    wave = ramp(0.2, VDD, 1.0e-9, 3.0e-9)
    wave = [VDD if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    out = figures(write(tmp_path / "a.dat", {("a0qb", "qb"): wave}))
    assert out["recovery_awake_q0_qb_ns"] == pytest.approx(1.76, abs=1e-3)


def test_retention_band_follows_vssa(tmp_path):
    # S1 at 0 in retention sits on VSSA = 0.3 V; its band is 0.09 V wide above it
    wave = ramp(0.9, VRET, 1.0e-9, 2.0e-9)
    wave = [VRET if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    out = figures(write(tmp_path / "a.dat", {("r0s1", "s1"): wave}))
    expected = (0.9 - (VRET + 0.09)) / 0.6  # ns after the strike
    assert out["recovery_retention_q0_s1_ns"] == pytest.approx(expected, abs=1e-3)


def test_flipped_cell_reports_window(tmp_path):
    changes = {("r1s0", "q"): ramp(VDD, VRET, 1.0e-9, 1.5e-9),
               ("r1s0", "qb"): ramp(VRET, VDD, 1.0e-9, 1.5e-9)}
    out = figures(write(tmp_path / "a.dat", changes))
    assert out["recovery_retention_q1_s0_ns"] == pytest.approx(4.0)
    assert out["recovery_ns"] == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_of_two_cases_in_both_orders(tmp_path, first, second):
    def lifted(until, low, band):
        # 0.6 V above the rail, falling linearly into the band after `until` ns
        duration = until / ((0.6 - band) / 0.6) * 1e-9
        wave = ramp(low + 0.6, low, 1.0e-9, 1.0e-9 + duration)
        return [low if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    changes = {("a0q", "q"): lifted(first, 0.0, 0.12),
               ("r1qb", "qb"): lifted(second, VRET, 0.09)}
    out = figures(write(tmp_path / "a.dat", changes))
    assert out["recovery_awake_q0_q_ns"] == pytest.approx(first, abs=2e-3)
    assert out["recovery_retention_q1_qb_ns"] == pytest.approx(second, abs=2e-3)
    assert out["recovery_ns"] == pytest.approx(max(first, second), abs=2e-3)


def test_stretch_case_is_separate(tmp_path):
    wave = ramp(0.6, 0.0, 1.0e-9, 2.0e-9)
    wave = [0.0 if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    out = figures(write(tmp_path / "a.dat", {("a0qs0", "q"): wave}))
    assert out["qs0_recovery_ns"] == pytest.approx(0.8, abs=1e-3)
    assert out["recovery_ns"] == 0.0


def run(args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_wrong_start_state_fails(tmp_path):
    wave = [0.0] * len(TIME)  # QB of a cell in the state Q = 0 found low before the strike
    assert run([str(write(tmp_path / "a.dat", {("a0s1", "qb"): wave}))]).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run([str(tmp_path / "none.dat")]).returncode != 0


def test_missing_vector_fails(tmp_path):
    assert run([str(write(tmp_path / "a.dat", drop="v(xr0pair.s0)"))]).returncode != 0


def test_garbled_number_fails(tmp_path):
    assert run([str(write(tmp_path / "a.dat", garble=True))]).returncode != 0


def test_empty_file_fails(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text("")
    assert run([str(path)]).returncode != 0


# retention bench

def flip(cell):
    """Q and QB of a retention cell swap between 1.0 and 1.5 ns."""
    state = cell[1]
    start, end = (VRET, VDD) if state == "0" else (VDD, VRET)
    return {(cell, "q"): ramp(start, end, 1.0e-9, 1.5e-9),
            (cell, "qb"): ramp(end, start, 1.0e-9, 1.5e-9)}


def test_retention_cells_only(tmp_path):
    wave = ramp(0.9, VRET, 1.0e-9, 2.0e-9)
    wave = [VRET if t < 1.0e-9 else v for t, v in zip(TIME, wave)]
    path = write(tmp_path / "r.dat", {("r0s1", "s1"): wave}, cells=RETENTION_CELLS)
    out = figures(path, "--retention")
    expected = (0.9 - (VRET + 0.09)) / 0.6
    assert out["recovery_retention_q0_s1_ns"] == pytest.approx(expected, abs=1e-3)
    assert out["recovery_ns"] == pytest.approx(expected, abs=1e-3)
    assert out["flipped_cells"] == 0
    assert "qs0_recovery_ns" not in out
    assert not any(name.startswith("recovery_awake") for name in out)


def test_retention_default_file_from_run_folder(tmp_path):
    write(tmp_path / "cell_strike_retention.dat", flip("r1pair"), cells=RETENTION_CELLS)
    result = subprocess.run([sys.executable, str(SCRIPT), "--retention"], capture_output=True,
                            text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert "flipped_cells = 1" in result.stdout


@pytest.mark.parametrize("flipped, slow", [("r0qb", "r1q"), ("r1q", "r0qb")])
def test_flip_counted_apart_from_slow_recovery(tmp_path, flipped, slow):
    # the slow cell's node is still 0.2 V outside its band at the end, but on the right side
    state = slow[1]
    node = "q" if state == "1" else "qb"
    wave = [VDD if t < 1.0e-9 else VDD - 0.3 for t in TIME]
    changes = {**flip(flipped), (slow, node): wave}
    out = figures(write(tmp_path / "r.dat", changes, cells=RETENTION_CELLS), "--retention")
    assert out["flipped_cells"] == 1
    assert out["recovery_ns"] == pytest.approx(4.0)
    assert out[f"recovery_retention_q{flipped[1]}_{flipped[2:]}_ns"] == pytest.approx(4.0)
    assert out[f"recovery_retention_q{slow[1]}_{slow[2:]}_ns"] == pytest.approx(4.0)


def test_two_flips_counted(tmp_path):
    changes = {**flip("r0s0"), **flip("r1pair")}
    out = figures(write(tmp_path / "r.dat", changes, cells=RETENTION_CELLS), "--retention")
    assert out["flipped_cells"] == 2


def test_retention_wrong_start_state_fails(tmp_path):
    wave = [VRET] * len(TIME)  # S0 of a cell in the state Q = 0 found low before the strike
    path = write(tmp_path / "r.dat", {("r0pair", "s0"): wave}, cells=RETENTION_CELLS)
    assert run(["--retention", str(path)]).returncode != 0


def test_retention_missing_vector_fails(tmp_path):
    path = write(tmp_path / "r.dat", drop="v(xr1s1.q)", cells=RETENTION_CELLS)
    assert run(["--retention", str(path)]).returncode != 0


def test_retention_file_on_the_full_bench_fails(tmp_path):
    path = write(tmp_path / "r.dat", cells=RETENTION_CELLS)
    assert run([str(path)]).returncode != 0
