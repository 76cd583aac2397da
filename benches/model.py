#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
import modulator  # noqa: E402
from sigma import model, spectrum  # noqa: E402


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def main():
    env = modulator.corner()

    # BLOCKS
    folder = env["dir"] / "blocks"
    folder.mkdir(exist_ok=True)
    try:
        params, figures = model_blocks.measure(env, folder)
        model_blocks.write_parameters(params, env["dir"] / "model_params.txt")
    except model_blocks.ParameterError as error:
        sys.exit(f"model: {error}")
    for name, value in {**params, **figures}.items():
        print(f"{name} = {value:.9g}")

    # MODEL
    # The noise draw follows the mismatch seed, so each sample of a seeded row is its own chip.
    draw = seed()
    try:
        record = model.tone_run(params, model.LEVEL_DBFS, draw, dwa_en=True)
        results = {
            "sndr_db": model.sndr_db(params, record=record),
            "worst_harmonic_dbc": model.worst_harmonic_dbc(params, record=record),
            "dr_db": model.dr_db(params, draw, dwa_en=True),
        }
        unshuffled = model.tone_run(params, model.LEVEL_DBFS, draw, dwa_en=False)
        results["sndr_db_dwa_off"] = model.sndr_db(params, record=unshuffled)
        results["worst_harmonic_dbc_dwa_off"] = model.worst_harmonic_dbc(params, record=unshuffled)
        for level, value in model.sweep(params, seed=draw, dwa_en=True):
            results[f"sndr_db_at_{model.level_label(level)}_dbfs"] = value
    except (model.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
