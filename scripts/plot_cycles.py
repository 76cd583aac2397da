#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modulator  # noqa: E402
from sigma import cycles  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Per-cycle x1, x2 and code of a modulator_dc record")
    parser.add_argument("record", help="record.txt of one modulator_dc run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--title", default="")
    parser.add_argument("--cycles", type=int, default=64)
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the run, for the logic threshold")
    args = parser.parse_args()

    first = modulator.SETTLE_CYCLES
    samples = modulator.per_cycle(cycles.read_wrdata(args.record), first, args.cycles, args.vdd)
    x1, x2, code = samples["x1"], samples["x2"], samples["code"]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    index = np.arange(first, first + args.cycles)
    top.plot(index, 1000 * x1, ".-", label="x1")
    top.plot(index, 1000 * x2, ".-", label="x2")
    top.set_ylabel("mV")
    top.legend(loc="upper right", fontsize=8)
    bottom.step(index, code, where="mid")
    bottom.set_ylabel("code")
    bottom.set_xlabel("cycle")
    top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
