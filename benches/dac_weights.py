"""DAC unit weights from the int1 readings that benches/dac_weights.sp writes to run.log."""
import math
import os
import sys
from pathlib import Path

import numpy as np

UNITS = 8
FIRST_CYCLE = 10
CS_OVER_CF1 = 0.5
UNITS_IN_CF1 = 16
# a cycle whose x1 moves by more than a quarter of one unit's step did not balance the input
LARGEST_DRIFT = 0.25 * 0.6 / UNITS_IN_CF1


def read_log(path):
    end_of_p1 = {}
    end_of_p2 = {}
    vref = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 7 and words[0] == "weights_p1":
            end_of_p1[int(words[1])] = [float(word) for word in words[2:]]
        elif len(words) == 4 and words[0] == "weights_p2":
            end_of_p2[int(words[1])] = [float(word) for word in words[2:]]
        elif len(words) >= 3 and words[0] in ("vref_p", "vref_n") and words[1] == "=":
            vref[words[0]] = float(words[2])
    return end_of_p1, end_of_p2, vref


def side_charges(end_of_p1, end_of_p2):
    """Each side's charge into Cf1 in every measured cycle, in volts on Cf1, and the x1 steps."""
    cycles = range(FIRST_CYCLE, FIRST_CYCLE + UNITS)
    a = np.array([end_of_p1[j] for j in range(FIRST_CYCLE, FIRST_CYCLE + UNITS + 1)])
    b = np.array([end_of_p2[j] for j in cycles])
    x1p, x1n, vgp, vgn, vcmi = a.T
    on_cf1_p = x1p - vgp
    on_cf1_n = x1n - vgn

    # The top plates leave p2 at vg, not at the vcmi that they sampled, so Cs (vg - vcmi) is
    # added back to the charge that reached Cf1.
    charge_p = np.diff(on_cf1_p) - CS_OVER_CF1 * (b[:, 0] - vcmi[:-1])
    charge_n = np.diff(on_cf1_n) - CS_OVER_CF1 * (b[:, 1] - vcmi[:-1])

    x1_step = np.diff(x1p - x1n)
    return charge_p, charge_n, x1_step


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    end_of_p1, end_of_p2, vref = read_log(log)
    needed_p1 = range(FIRST_CYCLE, FIRST_CYCLE + UNITS + 1)
    needed_p2 = range(FIRST_CYCLE, FIRST_CYCLE + UNITS)
    if (any(j not in end_of_p1 for j in needed_p1) or any(j not in end_of_p2 for j in needed_p2)
            or len(vref) != 2):
        print("dac_weights: readings missing from run.log, no figure", file=sys.stderr)
        return 1

    charge_p, charge_n, x1_step = side_charges(end_of_p1, end_of_p2)
    if not all(np.all(np.isfinite(v)) for v in (charge_p, charge_n, x1_step)):
        print("dac_weights: a reading is not a number, no figure", file=sys.stderr)
        return 1
    worst_step = float(np.max(np.abs(x1_step)))
    print(f"x1_step_max_mv = {worst_step * 1e3:.4f}")
    if worst_step > LARGEST_DRIFT:
        print("dac_weights: x1 did not stay balanced, no figure", file=sys.stderr)
        return 1

    # A selected unit moves the p side down by Vref Cu / Cf1 and the n side up by as much.
    unit_step = (vref["vref_p"] - vref["vref_n"]) / UNITS_IN_CF1
    weight_p = -100 * (charge_p - np.mean(charge_p)) / unit_step
    weight_n = 100 * (charge_n - np.mean(charge_n)) / unit_step

    for unit in range(UNITS):
        print(f"w{unit}p_pct = {weight_p[unit]:.5f}")
    for unit in range(UNITS):
        print(f"w{unit}n_pct = {weight_n[unit]:.5f}")
    for unit in range(UNITS):
        print(f"w{unit}d_pct = {(weight_p[unit] + weight_n[unit]) / 2:.5f}")
    found = spreads(weight_p, weight_n)
    if not all(math.isfinite(value) for value in found.values()):
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5f}")
    return 0


def spreads(weight_p_pct, weight_n_pct):
    """The rows' figures from each unit's weight deviation in %, a side each.

    unit_spread_pct is the largest deviation on either side, differential_spread_pct the largest
    of (wp + wn) / 2, the weight that the differential loop sees."""
    weight_p_pct, weight_n_pct = np.asarray(weight_p_pct, dtype=float), np.asarray(weight_n_pct, dtype=float)
    differential = (weight_p_pct + weight_n_pct) / 2
    return {"differential_spread_pct": float(np.max(np.abs(differential))),
            "unit_spread_pct": float(max(np.max(np.abs(weight_p_pct)), np.max(np.abs(weight_n_pct))))}


if __name__ == "__main__":
    sys.exit(main())
