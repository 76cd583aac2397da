import subprocess

import numpy as np
import pytest

from sigma import loop, model, spectrum

SHORT = 4096


@pytest.fixture(scope="module")
def ideal():
    model.build()
    return model.ideal_parameters()


def changed(parameters, **values):
    result = dict(parameters)
    result.update(values)
    return result


def expected_snr_db(amplitude, sigma):
    noise_bins = len(spectrum.band_bins(model.RECORD, loop.FS)) - 3
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / model.RECORD))


# IDEAL LOOP
def test_ideal_codes_equal_the_python_loop(ideal):
    record = model.run(ideal, settle=0)
    amplitude = loop.VREF * 10 ** (model.LEVEL_DBFS / 20)
    u, _ = loop.sine(amplitude, model.TONE_BIN, model.RECORD)
    assert np.abs(record["u"] - u).max() < 1e-12

    states = loop.simulate(record["u"], 0.5, 1.0, 4.0, 2.0)
    assert np.array_equal(record["code"], states["k"])
    assert np.array_equal(record["x1"], states["x1"])
    assert np.array_equal(record["x2"], states["x2"])


def test_ideal_sndr_near_the_python_loop(ideal):
    # from the first sample the record is the one of sigma.coefficients (94.53 dB); after the
    # 1024 settling samples the noiseless loop's pattern shifts it to 93.37 dB
    from_start = model.run(ideal, settle=0)
    assert model.sndr_db(ideal, record=from_start) == pytest.approx(94.53, abs=0.01)
    assert model.sndr_db(ideal) == pytest.approx(94.5, abs=1.5)


def test_printed_figures_match_the_record(ideal):
    record = model.run(ideal, samples=SHORT, settle=100)
    figures = record["figures"]
    assert figures["samples"] == SHORT
    assert figures["mean_code"] == pytest.approx(record["code"].mean(), abs=1e-6)
    assert figures["x1_rms_mv"] == pytest.approx(1000 * np.std(record["x1"]), abs=1e-5)
    assert figures["code_changes"] == np.count_nonzero(np.diff(record["code"]))


def test_icarus_gives_the_same_record(ideal, tmp_path):
    parameters = tmp_path / "parameters.txt"
    model.write_parameters(changed(ideal, noise_rms_v=1e-4, unit_p_3=1.01), parameters)
    settings = dict(kind="sine", level_dbfs=-3.0, tone_bin=model.TONE_BIN, dc_fs=0.0,
                    samples=SHORT, settle=100, seed=7, dwa_en=True, x1=0.01, x2=-0.02)
    compiled = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tailorsigma", "-o", str(compiled)]
                   + [str(source) for source in model.SOURCES], check=True)
    out = tmp_path / "record.txt"
    subprocess.run(["vvp", "-n", str(compiled)] + model.plusargs(parameters, out, **settings),
                   check=True, capture_output=True)
    icarus = model.read_record(out, SHORT)
    verilator = model.run(parameters, **settings)
    for name in ("code", "x1", "x2", "u"):
        assert np.array_equal(icarus[name], verilator[name])


# KNOWN ANSWERS
def test_halved_b1_changes_the_codes(ideal):
    normal = model.run(ideal, samples=SHORT, settle=0)
    halved = model.run(changed(ideal, b1=0.25), samples=SHORT, settle=0)
    assert np.count_nonzero(normal["code"] != halved["code"]) > SHORT // 10


def test_input_noise_sets_the_snr(ideal):
    sigma = 1e-3
    noisy = changed(ideal, noise_rms_v=sigma)
    amplitude = loop.VREF * 10 ** (model.LEVEL_DBFS / 20)
    assert model.sndr_db(noisy) == pytest.approx(expected_snr_db(amplitude, sigma), abs=0.5)
    # the -60 dBFS tone is 57 dB lower, and DR adds the 60 dB back
    assert model.dr_db(noisy) == pytest.approx(expected_snr_db(amplitude, sigma) + 3, abs=0.5)


def test_noise_follows_the_seed(ideal):
    noisy = changed(ideal, noise_rms_v=1e-3)
    first = model.run(noisy, samples=SHORT, settle=0, seed=5)
    again = model.run(noisy, samples=SHORT, settle=0, seed=5)
    other = model.run(noisy, samples=SHORT, settle=0, seed=6)
    assert np.array_equal(first["u"], again["u"])
    assert not np.array_equal(first["u"], other["u"])
    noise = first["u"] - model.run(ideal, samples=SHORT, settle=0)["u"]
    assert np.std(noise) == pytest.approx(1e-3, rel=0.05)
    assert abs(np.mean(noise)) < 1e-4


def test_sweep_rises_with_level(ideal):
    levels = model.sweep(ideal, levels=(-40, -3))
    assert [level for level, _ in levels] == [-40.0, -3.0]
    assert levels[1][1] - levels[0][1] > 30
    assert levels[1][1] == pytest.approx(model.sndr_db(ideal), abs=1e-9)


# DC RUNS
def test_dc_mean_code_at_three_tenths(ideal):
    figures = model.dc_run(ideal, 0.3)
    assert abs(figures["mean_code"] - 5.2) <= 1 / model.DC_CYCLES
    assert figures["code_changes"] > 50
    assert figures["x1_rms_mv"] > 10


@pytest.mark.parametrize("key", ["step_error", "int1_g0"])
def test_int1_offset_moves_the_mean_code(ideal, key):
    # 7.5 mV added to x1 every cycle is 15 mV at the input through b1 = 0.5, a tenth of a code
    if key == "step_error":
        offset = changed(ideal, **{f"step_error_{k}": 0.0075 for k in range(9)})
    else:
        offset = changed(ideal, int1_g0=0.0075)
    figures = model.dc_run(offset, 0.3, cycles=1024)
    assert figures["mean_code"] == pytest.approx(5.3, abs=2 / 1024)


@pytest.mark.parametrize("error", [0.0075, -0.0075])
def test_an_input_error_on_its_level_moves_the_mean_code(ideal, error):
    # 0.5 of full scale is the level of code 6, so only input_error_6 acts there
    bent = changed(ideal, input_error_6=error, input_error_2=-error, input_error_7=3 * error)
    figures = model.dc_run(bent, 0.5, cycles=1024)
    assert figures["mean_code"] == pytest.approx(6 + error / 0.0075 / 10, abs=2 / 1024)


def test_an_input_error_is_straight_between_the_levels(ideal):
    # 0.3 of full scale lies 0.2 of the way from the level of code 5 to that of code 6
    bent = changed(ideal, input_error_5=0.0075, input_error_6=-0.0075)
    figures = model.dc_run(bent, 0.3, cycles=1024)
    assert figures["mean_code"] == pytest.approx(5.2 + 0.6 / 10, abs=2 / 1024)


def test_an_input_error_is_held_beyond_the_outer_levels(ideal):
    bent = changed(ideal, input_error_7=0.0075, input_error_6=-0.0075)
    figures = model.dc_run(bent, 0.9, cycles=1024)
    assert figures["mean_code"] == pytest.approx(7.6 + 0.1, abs=2 / 1024)


def test_equal_unit_gain_leaves_the_mean_code(ideal):
    # u is sampled on the same units as the DAC, so a common unit gain cancels
    scaled = changed(ideal, **{f"unit_p_{j}": 1.02 for j in range(1, 9)})
    figures = model.dc_run(scaled, 0.3, cycles=1024)
    assert figures["mean_code"] == pytest.approx(5.2, abs=2 / 1024)


def test_dc_run_starts_from_the_given_states(ideal):
    record = model.run(ideal, kind="dc", dc_fs=0.3, samples=16, settle=0, x1=0.02, x2=-0.01)
    assert record["x1"][0] == 0.02 and record["x2"][0] == -0.01


# DWA
def test_dwa_shapes_unit_mismatch(ideal):
    draws = np.random.default_rng(3).normal(1.0, 0.005, size=(2, 8))
    mismatched = dict(ideal)
    for j in range(1, 9):
        mismatched[f"unit_p_{j}"] = draws[0, j - 1]
        mismatched[f"unit_n_{j}"] = draws[1, j - 1]
    rotated = model.worst_harmonic_dbc(mismatched, dwa_en=True)
    fixed = model.worst_harmonic_dbc(mismatched, dwa_en=False)
    assert fixed > -80
    assert rotated < fixed - 20


def test_dwa_off_changes_nothing_with_equal_units(ideal):
    rotated = model.run(ideal, samples=SHORT, settle=0, dwa_en=True)
    fixed = model.run(ideal, samples=SHORT, settle=0, dwa_en=False)
    assert np.array_equal(rotated["code"], fixed["code"])


# BROKEN INPUTS
def parameter_file(tmp_path, values, extra=""):
    path = tmp_path / "parameters.txt"
    model.write_parameters(values, path)
    path.write_text(path.read_text() + extra)
    return path


def test_missing_key_fails(ideal, tmp_path):
    path = parameter_file(tmp_path, ideal)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("trip_3 ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError, match="missing parameter trip_3"):
        model.run(path, samples=SHORT)
    with pytest.raises(model.ModelError, match="trip_3"):
        model.write_parameters({key: value for key, value in ideal.items() if key != "trip_3"},
                               tmp_path / "other.txt")


@pytest.mark.parametrize("line", [
    "b1 = 0.5x",
    "b1 0.5",
    "b1 = 0.5 0.6",
    "b1=0.5",
    "b1 = nan",
    "b1 = 1e999",
    "b1 = .",
])
def test_garbled_line_fails(ideal, tmp_path, line):
    values = {key: value for key, value in ideal.items() if key != "b1"}
    path = tmp_path / "parameters.txt"
    body = "\n".join(f"{key} = {value!r}" for key, value in values.items())
    path.write_text(body + "\n" + line + "\n")
    with pytest.raises(model.ModelError, match="exited with"):
        model.run(path, samples=SHORT)


def test_unknown_or_repeated_key_fails(ideal, tmp_path):
    with pytest.raises(model.ModelError, match="unknown parameter b3"):
        model.run(parameter_file(tmp_path, ideal, "b3 = 1\n"), samples=SHORT)
    with pytest.raises(model.ModelError, match="given twice"):
        model.run(parameter_file(tmp_path, ideal, "b1 = 0.5\n"), samples=SHORT)
    with pytest.raises(model.ModelError, match="unknown"):
        model.write_parameters(changed(ideal, b3=1.0), tmp_path / "other.txt")


def test_comments_and_blank_lines_are_skipped(ideal, tmp_path):
    path = parameter_file(tmp_path, ideal, "\n# unit draws of seed 1\n\n")
    record = model.run(path, samples=SHORT, settle=0)
    assert np.array_equal(record["code"], model.run(ideal, samples=SHORT, settle=0)["code"])


def test_short_or_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    rows = "\n".join(f"{n} 4 0.0 0.0 0.0" for n in range(10))
    path.write_text(rows + "\n")
    assert len(model.read_record(path, 10)["code"]) == 10
    with pytest.raises(model.ModelError, match="expected 11"):
        model.read_record(path, 11)
    path.write_text(rows.replace("5 4 0.0", "5 9 0.0") + "\n")
    with pytest.raises(model.ModelError, match="outside"):
        model.read_record(path, 10)
    path.write_text(rows.replace("5 4 0.0", "5 4 x") + "\n")
    with pytest.raises(model.ModelError):
        model.read_record(path, 10)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "absent.txt", 10)


def test_command_line(ideal, tmp_path, capsys):
    path = parameter_file(tmp_path, ideal)
    model.main(["--params", str(path), "--dc-fs", "0.3"])
    printed = model.parse_figures(capsys.readouterr().out)
    assert printed["mean_code"] == pytest.approx(5.2, abs=1 / model.DC_CYCLES)
    assert set(printed) == {"mean_code", "error_pct", "x1_rms_mv", "code_changes"}

    broken = tmp_path / "broken.txt"
    broken.write_text(path.read_text().replace("c = 1.0", "c = one"))
    with pytest.raises(SystemExit) as stop:
        model.main(["--params", str(broken)])
    assert stop.value.code not in (0, None)
