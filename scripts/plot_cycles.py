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

    data = cycles.read_wrdata(args.record)
    time = data["time"]
    first = modulator.SETTLE_CYCLES
    starts = modulator.START + modulator.PERIOD * np.arange(first, first + args.cycles)

    def at(node, offset_ns):
        return cycles.sample(time, data[node], starts + offset_ns * 1e-9)

    x1 = at("v(xdut.x1p)", modulator.X_SAMPLE_NS) - at("v(xdut.x1n)", modulator.X_SAMPLE_NS)
    x2 = at("v(xdut.x2p)", modulator.X_SAMPLE_NS) - at("v(xdut.x2n)", modulator.X_SAMPLE_NS)
    code = sum(cycles.bits(at(f"v(code{bit})", modulator.CODE_SAMPLE_NS), args.vdd) << bit
               for bit in range(4))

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
