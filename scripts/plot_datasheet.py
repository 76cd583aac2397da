#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sigma import loop, model, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")
SWEEP = re.compile(r"^sndr_db_at_(m?)([0-9p]+)_dbfs$")


def figures(log):
    """The name = value lines of one bench run's log."""
    if not log.is_file():
        sys.exit(f"plot_datasheet: no log {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def model_run(spec, corner):
    folder = spec / "model" / corner
    return folder, figures(folder / "command.log")


# SPECTRUM
def plot_spectrum(spec, output):
    runs = {corner: model_run(spec, corner) for corner in CORNERS}
    worst = min(CORNERS, key=lambda corner: runs[corner][1]["sndr_db"])
    params = runs[worst][0] / "model_params.txt"
    count = model.RECORD
    frequency = np.arange(count // 2 + 1) * loop.FS / count
    # a full-scale sine swings four codes, and its peak bin under the Hann window is (4 N / 4)^2
    full_scale = float(count) ** 2

    figure, axis = plt.subplots(figsize=(7, 4))
    for dwa_en, label in ((False, "DWA off"), (True, "DWA on")):
        record = model.tone_run(params, model.LEVEL_DBFS, 1, dwa_en=dwa_en)
        power = spectrum.power_spectrum(record["code"].astype(float))
        sndr = spectrum.sndr_db(record["code"].astype(float), model.FREQUENCY, loop.FS)
        dbfs = 10 * np.log10(power / full_scale + 1e-30)
        axis.semilogx(frequency[1:], dbfs[1:], linewidth=0.6,
                      label=f"{label}, SNDR {sndr:.1f} dB")
    axis.axvline(spectrum.BAND[1], color="grey", linestyle=":")
    axis.set_xlim(10, loop.FS / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"Model output at -3 dBFS, {worst}, parameters from block simulations")
    axis.legend(loc="lower right")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)
    return worst


# SNDR AGAINST LEVEL
def plot_sweep(spec, output):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = []
        for name, value in model_run(spec, corner)[1].items():
            match = SWEEP.match(name)
            if match:
                level = float(match.group(2).replace("p", "."))
                points.append((-level if match.group(1) else level, value))
        if not points:
            sys.exit(f"plot_datasheet: the model run at {corner} printed no sweep")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=corner)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("Model SNDR against input level, 3046.875 Hz")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


# MEAN CODE AGAINST DC INPUT
def plot_dc(spec, output):
    figure, axis = plt.subplots(figsize=(6, 4))
    inputs = np.linspace(-0.6, 0.6, 2)
    axis.plot(inputs, 4 * (1 + inputs), color="grey", linewidth=0.8, label="ideal 4 (1 + u/Vref)")
    for corner in CORNERS:
        points = []
        for folder in sorted((spec / "modulator_dc").glob(f"{corner}_vin_fs_*")):
            vin_fs = float(folder.name.rsplit("_", 1)[1])
            points.append((vin_fs, figures(folder / "command.log")["mean_code"]))
        if not points:
            sys.exit(f"plot_datasheet: no modulator_dc runs at {corner}")
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", linestyle="",
                  label=corner)
    axis.set_xlabel("DC input (fraction of full scale)")
    axis.set_ylabel("mean code, 256 cycles after 32")
    axis.set_title("Whole modulator on transistors")
    axis.legend()
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="The datasheet's curves from a sign-off run")
    parser.add_argument("spec", nargs="?", default="build/signoff/tailorsigma/spec",
                        help="spec folder of a signoff run of signoff/tailorsigma.toml")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    spec, out = Path(args.spec), Path(args.out)
    worst = plot_spectrum(spec, out / "model_spectrum.png")
    plot_sweep(spec, out / "model_sndr_level.png")
    plot_dc(spec, out / "mean_code_dc.png")
    print(f"spectrum corner = {worst}")


if __name__ == "__main__":
    main()
