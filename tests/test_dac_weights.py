import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "dac_weights.py"
FIRST_CYCLE = 10
VREF = 0.6
UNIT_STEP = VREF / 16


def write_log(folder, weights_p, weights_n, drop=None, x1_drift=0.0):
    """A run.log of a balanced int1 whose top plates leave p2 off vcmi, as the drawn int1's do."""
    vg = 0.2513 + 0.0002 * np.arange(9)
    vcmi = np.full(9, 0.2505)
    vg_end_of_p2 = vg[:-1] + 0.003
    on_cf1_p = [0.377]
    on_cf1_n = [0.377]
    for unit in range(8):
        # the charge that the top plates keep, plus an error that is the same in every cycle
        correction = 0.5 * (vg_end_of_p2[unit] - vcmi[unit]) + 2e-5
        on_cf1_p.append(on_cf1_p[-1] + correction - weights_p[unit] / 100 * UNIT_STEP)
        on_cf1_n.append(on_cf1_n[-1] + correction + weights_n[unit] / 100 * UNIT_STEP + x1_drift)
    lines = []
    for index, cycle in enumerate(range(FIRST_CYCLE, FIRST_CYCLE + 9)):
        x1p = vg[index] + on_cf1_p[index]
        x1n = vg[index] + on_cf1_n[index]
        if cycle != drop:
            lines.append(f"weights_p1 {cycle} {x1p} {x1n} {vg[index]} {vg[index]} {vcmi[index]}")
        if index < 8:
            lines.append(f"weights_p2 {cycle} {vg_end_of_p2[index]} {vg_end_of_p2[index]}")
    lines += ["vref_p               =  9.000000e-01", "vref_n               =  3.000000e-01"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": ""})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def measured(figures, side):
    return np.array([figures[f"w{unit}{side}_pct"] for unit in range(8)])


# KNOWN ANSWERS
def test_equal_units_read_no_weight(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8))
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["unit_spread_pct"] < 1e-4
    assert figures["differential_spread_pct"] < 1e-4


def test_each_side_reads_its_own_weights(tmp_path):
    weights_p = np.array([0.05, -0.02, 0.0, 0.08, -0.06, 0.01, -0.03, -0.03])
    weights_n = np.array([-0.04, 0.03, 0.02, -0.01, 0.0, 0.06, -0.05, -0.01])
    write_log(tmp_path, weights_p, weights_n)
    status, figures = run(tmp_path)
    assert status == 0
    assert np.max(np.abs(measured(figures, "p") - weights_p)) < 1e-4
    assert np.max(np.abs(measured(figures, "n") - weights_n)) < 1e-4
    assert abs(figures["unit_spread_pct"] - 0.08) < 1e-4
    differential = (weights_p + weights_n) / 2
    assert np.max(np.abs(measured(figures, "d") - differential)) < 1e-4
    assert abs(figures["differential_spread_pct"] - 0.04) < 1e-4


def test_weights_are_taken_against_the_side_mean(tmp_path):
    write_log(tmp_path, np.full(8, 0.3), np.full(8, -0.2))
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["unit_spread_pct"] < 1e-4


def test_the_worst_unit_is_found_on_either_side(tmp_path):
    small = np.array([0.04, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.04])
    large = np.array([0.0, 0.0, 0.0, 0.12, -0.12, 0.0, 0.0, 0.0])
    spreads = []
    for weights_p, weights_n in ((small, large), (large, small)):
        write_log(tmp_path, weights_p, weights_n)
        status, figures = run(tmp_path)
        assert status == 0
        spreads.append(figures["unit_spread_pct"])
    assert abs(spreads[0] - 0.12) < 1e-4
    assert abs(spreads[1] - 0.12) < 1e-4


# BROKEN RUNS
def test_a_missing_reading_prints_no_figure(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8), drop=FIRST_CYCLE + 4)
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures


def test_a_garbled_reading_prints_no_figure(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace(f"weights_p1 {FIRST_CYCLE + 3} ",
                                           f"weights_p1 {FIRST_CYCLE + 3} 0.4x", 1))
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures


def test_a_missing_log_prints_no_figure(tmp_path):
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures


def test_an_unbalanced_input_prints_no_figure(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8), x1_drift=0.05)
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures


def test_spreads_pick_the_worst_unit_in_either_order():
    import importlib.util
    spec = importlib.util.spec_from_file_location("dac_weights_module", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    p = np.array([0.10, -0.02, 0, 0, 0, 0, 0, -0.08])
    n = np.array([-0.04, 0.03, 0, 0, 0, 0, 0, 0.20])
    found = module.spreads(p, n)
    assert found["unit_spread_pct"] == pytest.approx(0.20)
    assert found["differential_spread_pct"] == pytest.approx(0.06)
    swapped = module.spreads(n[::-1], p[::-1])
    assert swapped["unit_spread_pct"] == pytest.approx(0.20)
    assert swapped["differential_spread_pct"] == pytest.approx(0.06)
