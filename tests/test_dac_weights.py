import subprocess
import sys
from pathlib import Path

import numpy as np

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "dac_weights.py"
VREF = 0.6
UNIT_STEP = VREF / 16


def write_log(folder, weights_p, weights_n, drop=None, x1_drift=0.0):
    """A run.log of a balanced int1 whose readings carry an error that follows the vg common mode."""
    vg_cm = 0.25 + 0.03 * 0.6 ** np.arange(9)
    vcmi = 0.25 + 0.01 * 0.6 ** np.arange(9)
    vg_end_of_p2 = vg_cm[:-1] + 0.004
    common_error = -0.03 * np.diff(vg_cm)
    on_cf1_p = [0.37]
    on_cf1_n = [0.37]
    for unit in range(8):
        correction = 0.5 * (vg_end_of_p2[unit] - vcmi[unit]) + common_error[unit]
        on_cf1_p.append(on_cf1_p[-1] + correction - weights_p[unit] / 100 * UNIT_STEP)
        on_cf1_n.append(on_cf1_n[-1] + correction + weights_n[unit] / 100 * UNIT_STEP + x1_drift)
    lines = []
    x1_read = []
    for index, cycle in enumerate(range(2, 11)):
        x1p = vg_cm[index] + on_cf1_p[index]
        x1n = vg_cm[index] + on_cf1_n[index]
        x1_read.append((x1p + x1n) / 2)
        if cycle != drop:
            lines.append(f"weights_p1 {cycle} {x1p} {x1n} {vg_cm[index]} {vg_cm[index]} {vcmi[index]}")
        if index < 8:
            lines.append(f"weights_p2 {cycle} {vg_end_of_p2[index]} {vg_end_of_p2[index]}")
    lines += ["vref_p               =  9.000000e-01", "vref_n               =  3.000000e-01"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return np.diff(x1_read), np.diff(vg_cm)


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": ""})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_a_common_mode_transient_leaves_no_weight(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8))
    status, figures = run(tmp_path)
    assert status == 0
    assert figures["unit_spread_pct"] < 1e-3


def test_weights_lose_only_their_part_along_the_common_mode_steps(tmp_path):
    weights_p = np.array([0.05, -0.02, 0.0, 0.08, -0.06, 0.01, -0.03, 0.0])
    weights_n = np.array([-0.04, 0.03, 0.02, -0.01, 0.0, 0.06, -0.05, 0.01])
    x1_cm_step, vg_cm_step = write_log(tmp_path, weights_p, weights_n)
    status, figures = run(tmp_path)
    assert status == 0
    basis = np.column_stack([np.ones(8), x1_cm_step, vg_cm_step])
    for side, weights in (("p", weights_p), ("n", weights_n)):
        expected = weights - basis @ np.linalg.lstsq(basis, weights, rcond=None)[0]
        measured = np.array([figures[f"w{unit}{side}_pct"] for unit in range(8)])
        assert np.max(np.abs(measured - expected)) < 1e-3


def test_a_missing_reading_prints_no_figure(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8), drop=6)
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures


def test_an_unbalanced_input_prints_no_figure(tmp_path):
    write_log(tmp_path, np.zeros(8), np.zeros(8), x1_drift=0.05)
    status, figures = run(tmp_path)
    assert status != 0
    assert "unit_spread_pct" not in figures
