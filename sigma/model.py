import argparse
import fcntl
import hashlib
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from sigma import loop, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "dwa.sv", ROOT / "model" / "tailorsigma.sv")
BUILD = ROOT / "build" / "model"
BINARY = BUILD / "obj" / "Vtailorsigma"
VERILATOR = os.environ.get("VERILATOR", "verilator")

RECORD = 2 ** 16
TONE_BIN = 65
FREQUENCY = TONE_BIN * loop.FS / RECORD     # 3046.875 Hz
SETTLE = 1024
LEVEL_DBFS = -3.0
DR_LEVEL_DBFS = -60.0
DC_CYCLES = 256
SWEEP_DBFS = (-120, -110, -100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1)

KEYS = (
    ("vref", "b1", "c", "a0", "a1", "a2")
    + tuple(f"int1_g{i}" for i in range(4))
    + tuple(f"int2_g{i}" for i in range(4))
    + tuple(f"step_error_{k}" for k in range(9))
    + tuple(f"input_error_{k}" for k in range(1, 8))
    + tuple(f"trip_{j}" for j in range(1, 9))
    + tuple(f"unit_p_{j}" for j in range(1, 9))
    + tuple(f"unit_n_{j}" for j in range(1, 9))
    + ("noise_rms_v",)
)


class ModelError(RuntimeError):
    """The model could not be built or run, or its output is missing or short."""


# PARAMETERS
def ideal_parameters(vref=loop.VREF):
    """Parameters of the ideal loop, which must give exactly the codes of loop.simulate."""
    values = {"vref": vref, "b1": 0.5, "c": 1.0, "a0": 1.0, "a1": 4.0, "a2": 2.0,
              "noise_rms_v": 0.0}
    for i in range(4):
        values[f"int1_g{i}"] = 1.0 if i == 1 else 0.0
        values[f"int2_g{i}"] = 1.0 if i == 1 else 0.0
    for k in range(9):
        values[f"step_error_{k}"] = 0.0
    for k in range(1, 8):
        values[f"input_error_{k}"] = 0.0
    for j, trip in enumerate(loop.thresholds(vref), start=1):
        values[f"trip_{j}"] = float(trip)
        values[f"unit_p_{j}"] = 1.0
        values[f"unit_n_{j}"] = 1.0
    return values


def write_parameters(values, path):
    """Write a parameter file. Every key must be present and finite, and no other key given."""
    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS))
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    lines = []
    for key in KEYS:
        value = float(values[key])
        if not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value} is not finite")
        lines.append(f"{key} = {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# BUILD
def build():
    """Build the Verilator binary once, and again whenever a source has changed."""
    BUILD.mkdir(parents=True, exist_ok=True)
    command = [VERILATOR, "--binary", "-Wall", "--timescale", "1ns/1ps", "-j", "2",
               "--top-module", "tailorsigma", "-Mdir", str(BINARY.parent)]
    command += [str(source) for source in SOURCES]
    # the sources' contents rather than their times, which a checkout can set back
    digest = hashlib.sha256(" ".join(command).encode())
    for source in SOURCES:
        digest.update(source.read_bytes())
    stamp = BUILD / "build.stamp"

    # runs of several corners at once share the build folder, so the build is locked
    with open(BUILD / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if BINARY.exists() and stamp.exists() and stamp.read_text() == digest.hexdigest():
            return BINARY
        stamp.unlink(missing_ok=True)
        log = BUILD / "build.log"
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=BUILD, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0 or not BINARY.exists():
            raise ModelError(f"Verilator build failed (exit {result.returncode}), see {log}:\n"
                             + log.read_text()[-3000:])
        stamp.write_text(digest.hexdigest())
    return BINARY


# RUN
def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                figures[words[0]] = float(words[2])
            except ValueError:
                continue
    return figures


def read_record(path, samples):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model output {path}: {error}") from error
    if data.shape != (samples, 5):
        raise ModelError(f"model output holds {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {samples} of 5")
    if not np.all(np.isfinite(data)):
        raise ModelError("model output holds values that are not finite")
    if np.any(data[:, 0] != np.arange(samples)):
        raise ModelError("model output samples are not numbered 0 .. samples - 1")
    code = data[:, 1].astype(int)
    if np.any(code != data[:, 1]) or code.min() < 0 or code.max() > 8:
        raise ModelError("model output holds a code outside 0..8")
    return {"code": code, "x1": data[:, 2], "x2": data[:, 3], "u": data[:, 4]}


def plusargs(params_path, out_path, *, kind, level_dbfs, tone_bin, dc_fs, samples, settle, seed,
             dwa_en, x1, x2):
    """The model's run settings, every one of which it requires."""
    arguments = [f"+params={params_path}", f"+out={out_path}", f"+input={kind}",
                 f"+samples={samples}", f"+settle={settle}", f"+seed={seed}",
                 f"+dwa_en={int(bool(dwa_en))}", f"+x1_v={float(x1)!r}", f"+x2_v={float(x2)!r}"]
    if kind == "sine":
        arguments += [f"+level_dbfs={float(level_dbfs)!r}", f"+tone_bin={tone_bin}"]
    else:
        arguments += [f"+dc_fs={float(dc_fs)!r}"]
    return arguments


def run(parameters, *, kind="sine", level_dbfs=LEVEL_DBFS, tone_bin=TONE_BIN, dc_fs=0.0,
        samples=RECORD, settle=SETTLE, seed=1, dwa_en=True, x1=0.0, x2=0.0):
    """Run the model once. parameters is a dict of every key or the path of a parameter file.

    Returns the recorded arrays (code, x1, x2, u) and the printed figures under "figures".
    """
    binary = build()
    with tempfile.TemporaryDirectory(prefix="tailorsigma_model_") as folder:
        folder = Path(folder)
        if isinstance(parameters, dict):
            params_path = folder / "parameters.txt"
            write_parameters(parameters, params_path)
        else:
            params_path = Path(parameters).resolve()
        out_path = folder / "record.txt"
        arguments = [str(binary), "+verilator+quiet"] + plusargs(
            params_path, out_path, kind=kind, level_dbfs=level_dbfs, tone_bin=tone_bin,
            dc_fs=dc_fs, samples=samples, settle=settle, seed=seed, dwa_en=dwa_en, x1=x1, x2=x2)
        result = subprocess.run(arguments, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model exited with {result.returncode}:\n"
                             + (result.stdout + result.stderr)[-3000:])
        if not out_path.exists():
            raise ModelError("model wrote no output file")
        record = read_record(out_path, samples)

    figures = parse_figures(result.stdout)
    for name in ("samples", "mean_code", "x1_rms_mv", "code_changes"):
        if name not in figures:
            raise ModelError(f"model printed no {name}")
    if figures["samples"] != samples:
        raise ModelError(f"model ran {figures['samples']:g} samples, asked for {samples}")
    record["figures"] = figures
    return record


# FIGURES
def tone_run(parameters, level_dbfs=LEVEL_DBFS, seed=1, dwa_en=True):
    return run(parameters, kind="sine", level_dbfs=level_dbfs, tone_bin=TONE_BIN,
               samples=RECORD, settle=SETTLE, seed=seed, dwa_en=dwa_en)


def sndr_db(parameters, level_dbfs=LEVEL_DBFS, seed=1, dwa_en=True, record=None):
    if record is None:
        record = tone_run(parameters, level_dbfs, seed, dwa_en)
    return spectrum.sndr_db(record["code"], FREQUENCY, loop.FS, RECORD)


def worst_harmonic_dbc(parameters, seed=1, dwa_en=True, record=None):
    if record is None:
        record = tone_run(parameters, LEVEL_DBFS, seed, dwa_en)
    return spectrum.worst_harmonic_dbc(record["code"], FREQUENCY, loop.FS, RECORD)


def dr_db(parameters, seed=1, dwa_en=True):
    """AES17 dynamic range: the SNR of a -60 dBFS tone plus 60 dB."""
    return sndr_db(parameters, DR_LEVEL_DBFS, seed, dwa_en) - DR_LEVEL_DBFS


def sweep(parameters, levels=SWEEP_DBFS, seed=1, dwa_en=True):
    """SNDR against input level, as (level in dBFS, SNDR in dB) pairs."""
    return [(float(level), sndr_db(parameters, level, seed, dwa_en)) for level in levels]


def dc_run(parameters, dc_fs, x1=0.0, x2=0.0, cycles=DC_CYCLES, seed=1, dwa_en=True):
    """A DC input of dc_fs of full scale from the given integrator states, without settling."""
    record = run(parameters, kind="dc", dc_fs=dc_fs, samples=cycles, settle=0, seed=seed,
                 dwa_en=dwa_en, x1=x1, x2=x2)
    mean_code = float(record["code"].mean())
    vref = parameters["vref"] if isinstance(parameters, dict) else loop.VREF
    return {
        "mean_code": mean_code,
        "error_pct": 100 * abs(mean_code / 4 - 1 - dc_fs),
        "x1_rms_mv": record["figures"]["x1_rms_mv"],
        "code_changes": int(record["figures"]["code_changes"]),
        "end_corrected_pct": end_corrected_pct(record["code"], x1, record["figures"]["x1_end_v"],
                                               dc_fs * vref, vref),
    }


# AGREEMENT WITH THE TRANSISTORS
def end_corrected_pct(code, x1_first, x1_last, u, vref, b1=0.5):
    """Signed mean DAC level, less the part that the record's end states leave unresolved, minus
    u, in % of full scale: mean(v) + (x1[N] - x1[0]) / (b1 N) - u."""
    code = np.asarray(code)
    v = loop.code_level(code, vref)
    return 100 * (v.mean() + (x1_last - x1_first) / (b1 * len(code)) - u) / vref


def agreement(transistor, model):
    """Model against transistors over the same cycles, each a dict of mean_code, x1_rms_mv,
    code_changes and end_corrected_pct."""
    for name in ("mean_code", "x1_rms_mv", "code_changes", "end_corrected_pct"):
        for side, figures in (("transistor", transistor), ("model", model)):
            if name not in figures or not np.isfinite(figures[name]):
                raise ModelError(f"the {side} figures hold no {name}")
    if transistor["x1_rms_mv"] <= 0 or transistor["code_changes"] <= 0:
        raise ModelError("the transistors' x1 does not move, so there is nothing to compare")

    x1_rms = 100 * abs(model["x1_rms_mv"] / transistor["x1_rms_mv"] - 1)
    changes = 100 * abs(model["code_changes"] / transistor["code_changes"] - 1)
    return {
        "agreement_pct": 100 * abs(model["mean_code"] - transistor["mean_code"]) / 4,
        "model_mean_code": model["mean_code"],
        "model_x1_rms_mv": model["x1_rms_mv"],
        "model_code_changes": model["code_changes"],
        "x1_rms_difference_pct": x1_rms,
        "code_changes_difference_pct": changes,
        "dynamics_error_pct": max(x1_rms, changes),
        "end_corrected_difference_pct": abs(model["end_corrected_pct"]
                                            - transistor["end_corrected_pct"]),
    }


def level_label(level):
    text = f"{abs(level):g}".replace(".", "p")
    return ("m" if level < 0 else "") + text


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigma.model")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--params", help="parameter file of name = value lines")
    source.add_argument("--ideal", action="store_true", help="the ideal loop's parameters")
    parser.add_argument("--dwa-off", action="store_true", help="hold the DWA pointer at 0")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--sweep", action="store_true", help="also print SNDR against level")
    parser.add_argument("--dc-fs", type=float, help="DC run at this fraction of full scale")
    parser.add_argument("--x1-v", type=float, default=0.0, help="x1 at the start of the DC run")
    parser.add_argument("--x2-v", type=float, default=0.0, help="x2 at the start of the DC run")
    parser.add_argument("--cycles", type=int, default=DC_CYCLES, help="length of the DC run")
    arguments = parser.parse_args(argv)

    if arguments.ideal:
        params = ideal_parameters()
    else:
        params = Path(arguments.params)
        if not params.is_file():
            parser.error(f"no parameter file {params}")
    dwa_en = not arguments.dwa_off
    seed = arguments.seed

    try:
        if arguments.dc_fs is not None:
            figures = dc_run(params, arguments.dc_fs, arguments.x1_v, arguments.x2_v,
                             arguments.cycles, seed, dwa_en)
            print(f"mean_code = {figures['mean_code']:.6f}")
            print(f"error_pct = {figures['error_pct']:.4f}")
            print(f"x1_rms_mv = {figures['x1_rms_mv']:.4f}")
            print(f"code_changes = {figures['code_changes']}")
            return

        record = tone_run(params, LEVEL_DBFS, seed, dwa_en)
        print(f"sndr_db = {sndr_db(params, record=record):.2f}")
        print(f"worst_harmonic_dbc = {worst_harmonic_dbc(params, record=record):.2f}")
        print(f"dr_db = {dr_db(params, seed, dwa_en):.2f}")
        print(f"x1_rms_mv = {record['figures']['x1_rms_mv']:.4f}")
        if arguments.sweep:
            for level, value in sweep(params, seed=seed, dwa_en=dwa_en):
                print(f"sndr_db_at_{level_label(level)}_dbfs = {value:.2f}")
    except (ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"sigma.model: {error}")


if __name__ == "__main__":
    main()
