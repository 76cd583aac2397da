import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks as blocks  # noqa: E402
from model_blocks import ParameterError  # noqa: E402

VREF = 0.6
G1 = [2e-5, 0.9995, -0.004, 0.03]
G2 = [-1e-5, 0.999, 0.002, -0.02]


def cubic(coefficients, z):
    return sum(value * z ** power for power, value in enumerate(coefficients))


def walk(count=40, gain=0.5, coefficients=G1, seed=1):
    rng = np.random.default_rng(seed)
    x_now = rng.uniform(-0.12, 0.12, count)
    drive = rng.uniform(-0.24, 0.24, count)
    return x_now, drive, cubic(coefficients, x_now + gain * drive)


# INTEGRATOR FIT
def test_a_known_cubic_and_gain_come_back():
    x_now, drive, x_next = walk()
    gain, coefficients = blocks.fit_integrator(x_now, drive, x_next)
    assert gain == pytest.approx(0.5, rel=1e-7)
    assert coefficients == pytest.approx(G1, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("gain", [0.25, 1.0, -0.5])
def test_a_halved_doubled_or_inverted_gain_is_told_apart(gain):
    x_now, drive, x_next = walk(gain=gain)
    fitted, coefficients = blocks.fit_integrator(x_now, drive, x_next)
    assert fitted == pytest.approx(gain, rel=1e-6)
    assert coefficients[1] == pytest.approx(G1[1], rel=1e-6)


def test_the_leak_stays_in_the_polynomial():
    x_now, drive, x_next = walk(coefficients=[0.0, 0.98, 0.0, 0.0])
    gain, coefficients = blocks.fit_integrator(x_now, drive, x_next)
    assert gain == pytest.approx(0.5, rel=1e-7)
    assert coefficients[1] == pytest.approx(0.98, rel=1e-7)


def test_too_few_cycles_fail():
    x_now, drive, x_next = walk(count=5)
    with pytest.raises(ParameterError):
        blocks.fit_integrator(x_now, drive, x_next)


def test_a_missing_reading_fails():
    x_now, drive, x_next = walk()
    x_next[3] = math.nan
    with pytest.raises(ParameterError):
        blocks.fit_integrator(x_now, drive, x_next)


def test_a_drive_that_follows_the_state_fails():
    x_now, _, _ = walk()
    drive = 2 * x_now
    with pytest.raises(ParameterError):
        blocks.fit_integrator(x_now, drive, cubic(G1, x_now + 0.5 * drive))


def test_a_dead_integrator_fails():
    x_now, drive, _ = walk()
    with pytest.raises(ParameterError):
        blocks.fit_integrator(x_now, drive, 0.5 * drive)


# INTEGRATOR PARAMETERS FROM A SEQUENCE
def step_errors(code):
    return 1e-4 * (code - 4) + 3e-5 * (code % 3) - (3e-5 if code == 4 else 0)


def no_input_error(u):
    return 0.0


def readings_of(steps, weights=np.ones(8), coupling=0.0, b1=0.5, c=1.0, errors=step_errors,
                input_errors=no_input_error):
    """Readings of a model int1 and int2; coupling moves the x1 reading by that much of u."""
    x1, x2 = [0.0], [0.0]
    for code, u in steps:
        level = blocks.dac_level(blocks.thermometer(code), weights, VREF)
        x2.append(cubic(G2, x2[-1] + c * (x1[-1] + coupling * u)))
        x1.append(cubic(G1, x1[-1] + b1 * (np.mean(weights) * u - level)) + errors(code)
                  + input_errors(u))
    inputs = np.array([u for _, u in steps] + [steps[-1][1]])
    return {"x1": np.array(x1) + coupling * inputs, "x2": np.array(x2), "u": inputs}


def runs_of(walk=None, held=None, **model):
    """The walk and the held run of the bench, each with the readings of the same model int1."""
    walk = blocks.walk_sequence() if walk is None else walk
    held = blocks.hold_sequence(VREF) if held is None else held
    return (readings_of(walk, **model), walk), (readings_of(held, **model), held)


def fit_of(weights=np.ones(8), **model):
    return blocks.integrator_parameters(*runs_of(weights=weights, **model), weights, VREF)


def test_the_bench_sequence_gives_back_its_model():
    fit = fit_of()
    assert fit["b1"] == pytest.approx(0.5, rel=1e-6)
    assert fit["c"] == pytest.approx(1.0, rel=1e-6)
    assert fit["int2_g"] == pytest.approx(G2, rel=1e-4, abs=1e-9)
    # G1 absorbs the code-4 error in g0, and every other code keeps its own against it
    assert fit["int1_g"][1:] == pytest.approx(G1[1:], rel=1e-4)
    assert fit["int1_g"][0] == pytest.approx(G1[0] + step_errors(4), abs=1e-9)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=1e-8)


def test_unequal_step_errors_land_on_their_codes_in_either_order():
    for sign in (1, -1):
        errors = lambda code: sign * 2e-4 * (code == 0) - sign * 2e-4 * (code == 8)  # noqa: E731
        fit = fit_of(errors=errors)
        assert fit["step_error"][0] == pytest.approx(sign * 2e-4, abs=1e-8)
        assert fit["step_error"][8] == pytest.approx(-sign * 2e-4, abs=1e-8)


def test_a_halved_b1_or_c_is_measured_as_such():
    fit = fit_of(b1=0.25, c=0.5)
    assert fit["b1"] == pytest.approx(0.25, rel=1e-6)
    assert fit["c"] == pytest.approx(0.5, rel=1e-6)


def test_the_coupling_of_u_into_x1_stays_out_of_the_fit():
    fit = fit_of(coupling=7e-4)
    assert fit["b1"] == pytest.approx(0.5, rel=1e-4)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=2e-6)


def test_unit_weights_are_not_counted_as_step_errors():
    weights = 1 + 0.002 * np.array([1, -1, 2, 0, -2, 1, 0, -1])
    fit = fit_of(weights=weights)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=1e-8)


# INPUT ERRORS
LEVELS = [-0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45]
BENT = [-2.6e-4, -2.7e-4, -1.3e-4, 0.0, 2.0e-5, 6.0e-5, 5.0e-5]


def bent(u):
    """An input error that bends away from a line, straight between the levels as the model draws it."""
    return float(np.interp(u, LEVELS, BENT))


# The line in BENT is an input gain, which b1 takes, and b1 takes a DAC gain with it that the step
# errors give back.
SLOPE = np.polyfit(LEVELS, BENT, 1)[0]
DEPARTURE = np.array(BENT) - SLOPE * np.array(LEVELS)


def line_in_steps(code):
    return SLOPE * blocks.code_level(code, VREF)


def test_an_input_error_comes_back_on_its_levels_and_leaves_the_step_errors():
    fit = fit_of(input_errors=bent)
    assert list(fit["input_error"].values()) == pytest.approx(DEPARTURE, abs=2e-7)
    assert fit["b1"] == pytest.approx(0.5 + SLOPE, abs=1e-6)
    for code in blocks.CODES:
        expected = step_errors(code) - step_errors(4) + line_in_steps(code)
        assert fit["step_error"][code] == pytest.approx(expected, abs=2e-7)
    assert fit["int1_fit_rms"] < 1e-7


@pytest.mark.parametrize("sign", [1, -1])
def test_an_error_that_follows_the_input_is_no_step_error(sign):
    fit = fit_of(errors=lambda code: 0.0, input_errors=lambda u: sign * bent(u))
    assert list(fit["input_error"].values()) == pytest.approx(sign * DEPARTURE, abs=2e-7)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(sign * line_in_steps(code), abs=2e-7)


def test_an_error_that_follows_the_code_is_no_input_error():
    fit = fit_of(errors=lambda code: 2e-4 * (code == 6))
    assert fit["step_error"][6] == pytest.approx(2e-4, abs=1e-6)
    for code in blocks.HOLD_CODES:
        assert abs(fit["input_error"][code]) < 1e-6


def test_the_input_basis_interpolates_and_holds_its_ends():
    basis = blocks.input_basis([-0.6, -0.45, -0.24, 0.0, 0.375, 0.5], VREF)
    assert basis.shape == (6, 7)
    assert basis.sum(axis=1) == pytest.approx(np.ones(6))
    assert basis[0] == pytest.approx(np.eye(7)[0])
    assert basis[1] == pytest.approx(np.eye(7)[0])
    assert basis[2][1:3] == pytest.approx([0.6, 0.4])
    assert basis[3] == pytest.approx(np.eye(7)[3])
    assert basis[4][5:7] == pytest.approx([0.5, 0.5])
    assert basis[5] == pytest.approx(np.eye(7)[6])


def test_the_departure_is_read_against_a_line():
    levels = blocks.code_level(np.array(blocks.HOLD_CODES), VREF)
    assert blocks.departure(3e-4 + 2e-3 * levels, VREF) == pytest.approx(0.0, abs=1e-12)
    bump = np.array([0, 0, 0, 7e-5, 0, 0, 0])
    # a line through seven points moves 1/7 of a lone bump
    assert blocks.departure(bump, VREF) == pytest.approx(6e-5, rel=1e-9)
    assert blocks.departure(-bump, VREF) == pytest.approx(6e-5, rel=1e-9)


def test_the_held_run_warms_up_on_its_first_level_and_walks_down():
    held = blocks.hold_sequence(VREF)
    assert held[:blocks.WARM_UP_CYCLES] == [held[0]] * blocks.WARM_UP_CYCLES
    levels = held[blocks.WARM_UP_CYCLES:]
    assert len(levels) == 7 * blocks.HOLD_CYCLES
    for code, u in held:
        assert u == pytest.approx(blocks.code_level(code, VREF))
    assert [code for code, _ in levels[::blocks.HOLD_CYCLES]] == [7, 6, 5, 4, 3, 2, 1]


def test_x2_off_its_range_in_the_held_run_leaves_int2_alone():
    walk, held = runs_of()
    clean = blocks.integrator_parameters(walk, held, np.ones(8), VREF)
    # int2 at its rail, as an OTA1 offset of a mismatch draw can drive it
    held[0]["x2"][:] = 0.9
    railed = blocks.integrator_parameters(walk, held, np.ones(8), VREF)
    assert railed["c"] == pytest.approx(clean["c"], rel=1e-12)
    assert railed["int2_g"] == pytest.approx(clean["int2_g"], rel=1e-12)


def test_runs_without_a_second_input_for_their_codes_fail():
    walk = [step for step in blocks.walk_sequence() if step[0] in (0, 4, 8)]
    with pytest.raises(ParameterError):
        blocks.integrator_parameters(*runs_of(walk=walk), np.ones(8), VREF)


def test_readings_of_the_wrong_length_fail():
    walk, held = runs_of()
    held[0]["x2"] = held[0]["x2"][:-1]
    with pytest.raises(ParameterError):
        blocks.integrator_parameters(walk, held, np.ones(8), VREF)


def test_a_code_missing_from_the_sequence_fails():
    walk = [(1, u) if code == 0 else (code, u) for code, u in blocks.walk_sequence()]
    with pytest.raises(ParameterError):
        blocks.integrator_parameters(*runs_of(walk=walk), np.ones(8), VREF)


def test_the_dac_level_follows_the_selected_weights():
    weights = np.array([1.01, 1, 1, 1, 1, 1, 1, 0.99])
    assert blocks.dac_level(blocks.thermometer(8), weights, VREF) == pytest.approx(0.6)
    assert blocks.dac_level(blocks.thermometer(0), weights, VREF) == pytest.approx(-0.6)
    assert blocks.dac_level(blocks.thermometer(1), weights, VREF) == pytest.approx(-0.45 + 0.0015)


# SUMMER
def test_summer_weights_come_back_in_volts_of_u():
    rng = np.random.default_rng(2)
    u, x1, x2 = (rng.uniform(-0.2, 0.2, 16) for _ in range(3))
    summing = 0.128 * (u + 4.01 * x1 + 1.99 * x2) + 0.003
    a0, a1, a2, gain = blocks.summer_weights(u, x1, x2, summing)
    assert (a0, a1, a2, gain) == pytest.approx((1.0, 4.01, 1.99, 0.128), rel=1e-9)
    _, a1_swapped, a2_swapped, _ = blocks.summer_weights(u, x2, x1, summing)
    assert (a1_swapped, a2_swapped) == pytest.approx((1.99, 4.01), rel=1e-9)


def test_a_summer_that_inverts_u_fails():
    rng = np.random.default_rng(3)
    u, x1, x2 = (rng.uniform(-0.2, 0.2, 16) for _ in range(3))
    with pytest.raises(ParameterError):
        blocks.summer_weights(u, x1, x2, 0.128 * (-u + 4 * x1 + 2 * x2))


def test_summer_inputs_that_move_together_fail():
    u = np.linspace(-0.2, 0.2, 16)
    with pytest.raises(ParameterError):
        blocks.summer_weights(u, 0.5 * u, np.sin(u), 0.128 * u)


# NOISE
def test_band_power_of_white_and_flicker_densities():
    freq = np.logspace(1, 8, 141)
    assert blocks.band_power(freq, np.full(141, 2e-16), 20, 24e3) == pytest.approx(2e-16 * 23980, rel=1e-9)
    assert blocks.band_power(freq, 3e-11 / freq, 20, 24e3) == pytest.approx(3e-11 * math.log(1200), rel=1e-3)


def test_band_power_outside_the_sweep_or_negative_fails():
    freq = np.logspace(2, 8, 61)
    with pytest.raises(ParameterError):
        blocks.band_power(freq, np.ones(61), 20, 24e3)
    psd = np.ones(61)
    psd[5] = -1
    with pytest.raises(ParameterError):
        blocks.band_power(freq, psd, 200, 24e3)


def spectra(floor=2e-16, flicker=5e-11, leakage=1e-14, sampled=2e-17, dip_at=None):
    freq = np.logspace(math.log10(20), 11, 98)
    pole = 1 / (1 + (freq / 3e7) ** 2)
    thermal = floor * pole * (1 + (40 / freq) ** 2)
    if dip_at is not None:
        thermal[np.argmin(np.abs(freq - dip_at))] = floor / 2
    kinds = {"thermal": thermal, "flicker": flicker / freq * pole, "leakage": leakage / freq ** 2}
    return (freq, sampled * pole), (freq, kinds)


def test_noise_terms_of_known_spectra():
    sampling, holding = spectra()
    terms = blocks.noise_terms(sampling, holding, b1=0.5)
    fs = 1 / blocks.modulator.PERIOD
    # a one-pole density S up to fc integrates to S fc pi / 2
    assert terms["noise_ktc_estimate_v2"] == pytest.approx(2e-17 * 3e7 * math.pi / 2 / 64, rel=0.01)
    assert terms["noise_ota_thermal_estimate_v2"] == pytest.approx(
        4 * 2e-16 * 3e7 * math.pi / 2 / 64, rel=0.01)
    assert terms["noise_ota_flicker_estimate_v2"] == pytest.approx(4 * 5e-11 * math.log(1200), rel=1e-3)
    assert terms["noise_flicker_slope"] == pytest.approx(-1, abs=1e-3)
    assert terms["noise_leakage_estimate_v2"] == pytest.approx(
        4 * 1e-14 * (2 * math.pi / fs) ** 2 * (24e3 - 20), rel=1e-3)
    total = sum(terms[name] for name in ("noise_ktc_estimate_v2", "noise_ota_thermal_estimate_v2",
                                         "noise_ota_flicker_estimate_v2", "noise_leakage_estimate_v2"))
    assert terms["noise_inband_estimate_v2"] == pytest.approx(total)
    assert terms["noise_rms_v"] == pytest.approx(math.sqrt(64 * total))


def test_a_doubled_b1_quarters_the_holding_terms():
    sampling, holding = spectra()
    half = blocks.noise_terms(sampling, holding, b1=0.5)
    full = blocks.noise_terms(sampling, holding, b1=1.0)
    assert full["noise_ota_flicker_estimate_v2"] == pytest.approx(half["noise_ota_flicker_estimate_v2"] / 4)
    assert full["noise_ktc_estimate_v2"] == pytest.approx(half["noise_ktc_estimate_v2"])


@pytest.mark.parametrize("dip_at", [30e3, 1.4e6])
def test_the_thermal_floor_is_the_lowest_density_wherever_it_lies(dip_at):
    sampling, holding = spectra(dip_at=dip_at)
    terms = blocks.noise_terms(sampling, holding, b1=0.5)
    assert terms["noise_thermal_floor_estimate_v2_per_hz"] == pytest.approx(4 * 1e-16, rel=1e-3)


def test_noise_without_b1_fails():
    sampling, holding = spectra()
    with pytest.raises(ParameterError):
        blocks.noise_terms(sampling, holding, b1=0.0)


def raw_file(path, names, data, flags="real"):
    header = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(data, "<f8").tobytes())


NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
         "onoise_n.xi.x8.nsg13_lv_pmos", "onoise_n.xi.x8.nsg13_lv_pmos_flicker",
         "onoise_n.xi.x8.nsg13_lv_pmos_flicker", "onoise_n.xi.x8.nsg13_lv_pmos_idid",
         "onoise_n.xi.x8.nsg13_lv_pmos_igs", "onoise_n.xbias.xrs.nr1",
         "onoise_n.xbias.xrs.nr1_body 1/f noise", "onoise_rinp"]


def noise_data(freq):
    flicker_a, flicker_b, body = 3e-6 / freq, 1e-6 / freq, 2e-7 / freq
    idid, igs, resistor = 1e-8, 1e-4 / freq, 5e-9
    device = np.sqrt(flicker_a ** 2 + flicker_b ** 2 + idid ** 2 + igs ** 2)
    total = np.sqrt(device ** 2 + body ** 2 + resistor ** 2)
    columns = [freq, total, total, device, flicker_a, flicker_b, np.full_like(freq, idid), igs, body, body,
               np.full_like(freq, resistor)]
    return np.column_stack(columns)


def test_raw_noise_sorts_generators_by_kind(tmp_path):
    freq = np.logspace(1, 9, 9)
    raw_file(tmp_path / "held.raw", NAMES, noise_data(freq))
    read_freq, kinds = blocks.noise_kinds(*blocks.read_raw(tmp_path / "held.raw"))
    assert read_freq == pytest.approx(freq)
    assert kinds["flicker"] == pytest.approx((3e-6 / freq) ** 2 + (1e-6 / freq) ** 2 + (2e-7 / freq) ** 2)
    assert kinds["thermal"] == pytest.approx(np.full(9, 1e-16 + 2.5e-17))
    assert kinds["leakage"] == pytest.approx((1e-4 / freq) ** 2)


def test_a_generator_of_unknown_kind_fails(tmp_path):
    freq = np.logspace(1, 9, 9)
    names = [name.replace("_igs", "_newkind") for name in NAMES]
    raw_file(tmp_path / "held.raw", names, noise_data(freq))
    with pytest.raises(ParameterError):
        blocks.noise_kinds(*blocks.read_raw(tmp_path / "held.raw"))


def test_generators_that_miss_the_total_fail(tmp_path):
    freq = np.logspace(1, 9, 9)
    data = noise_data(freq)
    data[:, 2] *= 1.5
    raw_file(tmp_path / "held.raw", NAMES, data)
    with pytest.raises(ParameterError):
        blocks.noise_kinds(*blocks.read_raw(tmp_path / "held.raw"))


def test_a_cut_or_complex_raw_file_fails(tmp_path):
    freq = np.logspace(1, 9, 9)
    raw_file(tmp_path / "held.raw", NAMES, noise_data(freq))
    blob = (tmp_path / "held.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-8])
    with pytest.raises(ParameterError):
        blocks.read_raw(tmp_path / "cut.raw")
    raw_file(tmp_path / "complex.raw", NAMES, noise_data(freq), flags="complex")
    with pytest.raises(ParameterError):
        blocks.read_raw(tmp_path / "complex.raw")
    with pytest.raises(ParameterError):
        blocks.read_raw(tmp_path / "missing.raw")


# PARAMETER FILE
def full_parameters():
    return {key: 0.001 * (index + 1) for index, key in enumerate(blocks.KEYS)}


def test_the_parameter_file_holds_every_key_in_order(tmp_path):
    params = full_parameters()
    blocks.write_parameters(params, tmp_path / "model_params.txt")
    lines = (tmp_path / "model_params.txt").read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines] == blocks.KEYS
    assert blocks.read_parameters(tmp_path / "model_params.txt") == pytest.approx(params)
    assert len(blocks.KEYS) == 55


def test_a_missing_or_unknown_key_is_not_written(tmp_path):
    params = full_parameters()
    del params["step_error_4"]
    with pytest.raises(ParameterError):
        blocks.write_parameters(params, tmp_path / "model_params.txt")
    params = dict(full_parameters(), trip_9=0.6)
    with pytest.raises(ParameterError):
        blocks.write_parameters(params, tmp_path / "model_params.txt")
    assert not (tmp_path / "model_params.txt").exists()


def test_a_value_that_is_not_a_number_is_not_written(tmp_path):
    params = dict(full_parameters(), noise_rms_v=math.nan)
    with pytest.raises(ParameterError):
        blocks.write_parameters(params, tmp_path / "model_params.txt")


def test_a_garbled_parameter_file_fails(tmp_path):
    blocks.write_parameters(full_parameters(), tmp_path / "model_params.txt")
    text = (tmp_path / "model_params.txt").read_text()
    (tmp_path / "garbled.txt").write_text(text.replace("b1 = ", "b1 : "))
    with pytest.raises(ParameterError):
        blocks.read_parameters(tmp_path / "garbled.txt")


# LOGS
def test_a_garbled_or_repeated_figure_fails(tmp_path):
    (tmp_path / "quantizer.log").write_text("g = 0.11635\ng = 0.11635\n")
    with pytest.raises(ParameterError):
        blocks.read_named(tmp_path / "quantizer.log", ["g"])
    (tmp_path / "noise.log").write_text("noise_op_x1 = nan\n")
    with pytest.raises(ParameterError):
        blocks.read_named(tmp_path / "noise.log", ["noise_op_x1"])
    with pytest.raises(ParameterError):
        blocks.read_named(tmp_path / "absent.log", ["noise_op_x1"])


def weights_log(path, weights_p, weights_n, drop=None):
    """dac_weights readings of a balanced int1 whose units carry the given weights (fractions)."""
    first = blocks.dac_weights.FIRST_CYCLE
    unit_step = VREF / 16
    on_cf1_p, on_cf1_n = [0.377], [0.377]
    for unit in range(8):
        # the balancing input takes away one nominal unit a cycle
        on_cf1_p.append(on_cf1_p[-1] + 2e-5 - (weights_p[unit] - 1) * unit_step)
        on_cf1_n.append(on_cf1_n[-1] + 2e-5 + (weights_n[unit] - 1) * unit_step)
    lines = []
    for index, cycle in enumerate(range(first, first + 9)):
        if cycle != drop:
            x1p, x1n = 0.25 + on_cf1_p[index], 0.25 + on_cf1_n[index]
            lines.append(f"weights_p1 {cycle} {x1p} {x1n} 0.25 0.25 0.25")
        if index < 8:
            lines.append(f"weights_p2 {cycle} 0.25 0.25")
    lines += ["vref_p               =  9.000000e-01", "vref_n               =  3.000000e-01"]
    path.write_text("\n".join(lines) + "\n")


def test_unit_weights_have_mean_one_and_keep_their_sides(tmp_path):
    weights_p = 1 + np.array([5, -2, 0, 8, -6, 1, -3, -3]) * 1e-4
    weights_n = 1 + np.array([-4, 3, 2, -1, 0, 6, -5, -1]) * 1e-4
    weights_log(tmp_path / "dac_weights.log", weights_p, weights_n)
    read_p, read_n = blocks.unit_weights(tmp_path / "dac_weights.log")
    assert read_p == pytest.approx(weights_p - np.mean(weights_p) + 1, abs=1e-9)
    assert read_n == pytest.approx(weights_n - np.mean(weights_n) + 1, abs=1e-9)
    assert np.mean(read_p) == pytest.approx(1, abs=1e-12)


def test_missing_or_garbled_unit_readings_fail(tmp_path):
    weights_log(tmp_path / "dac_weights.log", np.ones(8), np.ones(8), drop=blocks.dac_weights.FIRST_CYCLE + 3)
    with pytest.raises(ParameterError):
        blocks.unit_weights(tmp_path / "dac_weights.log")
    weights_log(tmp_path / "dac_weights.log", np.ones(8), np.ones(8))
    log = tmp_path / "dac_weights.log"
    log.write_text(log.read_text().replace("0.25 0.25 0.25", "0.25 0.2x5 0.25", 1))
    with pytest.raises(ParameterError):
        blocks.unit_weights(log)
    with pytest.raises(ParameterError):
        blocks.unit_weights(tmp_path / "absent.log")


def test_a_garbled_transient_record_fails(tmp_path):
    record = tmp_path / "integrators.txt"
    record.write_text(" time v(x1p)\n 0 0.6\n 1e-9 0.6x\n 2e-9 0.6\n")
    with pytest.raises(ParameterError):
        blocks.integrator_readings(record, 3)
    record.write_text(" time v(x1p) v(x1n) v(x2p) v(x2n) v(yp) v(yn) v(inp) v(inn)\n"
                      + "".join(f" {n * 1e-9} " + " 0.6" * 8 + "\n" for n in range(5)))
    with pytest.raises(ParameterError):
        blocks.integrator_readings(record, 3)


# REUSED DECKS
def deck_env(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt summer a b\n.ends summer\n.subckt comparator a b\n.ends comparator\n")
    return {"header": str(tmp_path / "header.spice"), "netlist": str(netlist)}


def test_the_quantizer_deck_is_taken_with_its_edits(tmp_path):
    edits = {"let passes = 9": "let passes = 6", '    echo "trip_error_max_mv = $&worst"': None}
    lines = blocks.reused_deck(deck_env(tmp_path), "quantizer.sp", "* title", ("quantizer.sp",), edits)
    assert lines[0] == "* title"
    assert lines[1:4] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                          f".include {ROOT / 'circuits' / 'quantizer.sp'}"]
    assert "let passes = 6" in lines and "let passes = 9" not in lines
    assert not any("trip_error_max_mv" in line for line in lines)
    assert not any(line.lower().startswith(".include circuits/") for line in lines)


def test_an_edit_of_a_line_the_deck_lacks_fails(tmp_path):
    with pytest.raises(ParameterError):
        blocks.reused_deck(deck_env(tmp_path), "quantizer.sp", "* title", ("quantizer.sp",),
                           {"let passes = 12": "let passes = 6"})


# THE QUANTIZER ROWS' FIGURE
def test_trip_error_is_the_largest_distance_from_the_ideal_thresholds():
    ideal = np.array([-525, -375, -225, -75, 75, 225, 375, 525]) / 1000
    assert blocks.trip_error_max_mv(ideal) == pytest.approx(0, abs=1e-9)
    # one comparator 30 mV high, another 12 mV low: the larger counts, whichever comes first
    high_first = ideal + np.array([0, 0.030, 0, 0, 0, -0.012, 0, 0])
    low_first = ideal + np.array([0, -0.012, 0, 0, 0, 0.030, 0, 0])
    assert blocks.trip_error_max_mv(high_first) == pytest.approx(30)
    assert blocks.trip_error_max_mv(low_first) == pytest.approx(30)
    # trip points at twice their value read as far off as the outer threshold
    assert blocks.trip_error_max_mv(ideal * 2) == pytest.approx(525)
    # trip points of the wrong sign are compared with the thresholds of their own index
    assert blocks.trip_error_max_mv(-ideal) == pytest.approx(1050)


def test_trip_error_of_missing_or_garbled_trip_points_fails():
    with pytest.raises(ParameterError):
        blocks.trip_error_max_mv([-0.525, -0.375, -0.225, -0.075, 0.075, 0.225, 0.375])
    with pytest.raises(ParameterError):
        blocks.trip_error_max_mv([-0.525, -0.375, math.nan, -0.075, 0.075, 0.225, 0.375, 0.525])


# UNIT WEIGHTS IN THE INTEGRATOR RUN
def test_weight_sequence_balances_one_unit_a_cycle_after_a_bridge():
    cycles_ = blocks.weight_sequence(VREF)
    selection, u = cycles_[0]
    assert list(selection) == list(blocks.thermometer(blocks.BRIDGE_CODE))
    assert u == blocks.SEGMENTS[-1][0]
    measured = cycles_[1 + len(blocks.WEIGHT_SETTLE_UNITS):]
    assert [int(np.argmax(selection)) for selection, _ in measured] == list(range(8)) + [0]
    for selection, u in cycles_[1:]:
        assert selection.sum() == 1
        # the input cancels one unit's DAC level, -0.45 V at Vref = 0.6 V
        assert u == pytest.approx(blocks.dac_level(selection, np.ones(8), VREF))
        assert u == pytest.approx(-0.45)


def weight_record(path, first, weights_p, weights_n, end_cycle=None):
    """A record whose Cf1 charges step by the units' weights, one unit a cycle from cycle first."""
    period, start = blocks.modulator.PERIOD, blocks.modulator.START
    unit_step = VREF / 16
    last = first + 9 if end_cycle is None else end_cycle
    time = np.arange(0, start + last * period + 160e-9, 1e-9)
    cycle = np.floor((time - start) / period).astype(int)
    # each unit's charge reaches Cf1 in the p2 of its cycle; count it from the next cycle on
    done = np.clip(cycle - first, 0, 8)
    on_p = 0.377 - np.array([np.sum(weights_p[:k] - 1) for k in done]) * unit_step
    on_n = 0.377 + np.array([np.sum(weights_n[:k] - 1) for k in done]) * unit_step
    columns = {"time": time, "v(x1p)": 0.25 + on_p, "v(x1n)": 0.25 + on_n,
               "v(xi.vgp)": np.full_like(time, 0.25), "v(xi.vgn)": np.full_like(time, 0.25),
               "v(vcmi)": np.full_like(time, 0.25), "v(vrefp)": np.full_like(time, 0.9),
               "v(vrefn)": np.full_like(time, 0.3)}
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{columns[name][i]:.12e}" for name in names) for i in range(len(time))]
    path.write_text("\n".join(lines) + "\n")


def test_unit_weights_are_read_from_the_integrator_record(tmp_path):
    weights_p = 1 + np.array([5, -2, 0, 8, -6, 1, -3, -3]) * 1e-4
    weights_n = 1 + np.array([-4, 3, 2, -1, 0, 6, -5, -1]) * 1e-4
    weight_record(tmp_path / "integrators.txt", 21, weights_p, weights_n)
    p1, p2, vref = blocks.weight_readings(tmp_path / "integrators.txt", 21)
    assert vref == pytest.approx({"vref_p": 0.9, "vref_n": 0.3})
    read_p, read_n = blocks.weights_from(p1, p2, vref, "record")
    assert read_p == pytest.approx(weights_p - np.mean(weights_p) + 1, abs=1e-9)
    assert read_n == pytest.approx(weights_n - np.mean(weights_n) + 1, abs=1e-9)
    # read from one cycle too early, every unit takes its neighbour's weight
    early_p, _ = blocks.weights_from(*blocks.weight_readings(tmp_path / "integrators.txt", 20), "record")
    assert early_p != pytest.approx(read_p, abs=1e-6)


def test_a_record_that_ends_early_or_lacks_a_node_fails(tmp_path):
    weight_record(tmp_path / "integrators.txt", 21, np.ones(8), np.ones(8), end_cycle=28)
    with pytest.raises(ParameterError):
        blocks.weight_readings(tmp_path / "integrators.txt", 21)
    weight_record(tmp_path / "integrators.txt", 21, np.ones(8), np.ones(8))
    text = (tmp_path / "integrators.txt").read_text().replace("v(vcmi)", "v(other)", 1)
    (tmp_path / "short.txt").write_text(text)
    with pytest.raises(ParameterError):
        blocks.weight_readings(tmp_path / "short.txt", 21)


# DECK SOURCES
def test_a_pwl_source_has_corners_only_where_its_value_changes():
    text = blocks.pwl([0.6, 0.6, 0.48, 0.48, 0.72])
    values = [float(word) for word in text[len("pwl("):-1].split()]
    times, levels = values[0::2], values[1::2]
    change = blocks.modulator.START + 2 * blocks.modulator.PERIOD + blocks.CHANGE_NS * 1e-9
    assert times[1:3] == pytest.approx([change, change + 1e-9])
    assert levels == pytest.approx([0.6, 0.6, 0.48, 0.48, 0.72])
    assert len(times) == 5
    assert blocks.pwl([1.2] * 6) == "pwl(0 1.2)"


# QUANTIZER SEARCH
LATCH_TIMES = np.array(blocks.LATCH_READ_NS)


def latch(level, trip, gain=2.0, kick=0.0):
    """o1 - o2 (V) of a latch that regenerates from the input's distance to its trip (mV) with a
    time constant of 0.2 ns, plus a part that does not follow the input and dies out by 1.5 ns."""
    growing = -gain * 1e-3 * (level - trip) * np.exp((LATCH_TIMES - 1.0) / 0.2)
    fading = kick * np.clip(1.5 - LATCH_TIMES, 0, None)
    return np.clip(growing + fading, -1.2, 1.2)


def search(trip, ideal=-525.0, preamp_zero=-530.0, passes=6, **latch_options):
    tests = []
    level = ideal
    for number in range(1, passes + 1):
        tests.append((level, int(level > trip), latch(level, trip, **latch_options)))
        kind, value = blocks.trip_search(tests, ideal, preamp_zero)
        if kind == "trip":
            return value, number
        level = value
    raise AssertionError("not bracketed")


@pytest.mark.parametrize("trip", [-560.3, -538.0, -526.4, -525.0, -519.7, -497.2, -470.9])
def test_a_trip_point_comes_back_within_a_tenth_of_a_millivolt(trip):
    value, passes = search(trip, kick=0.01)
    assert value == pytest.approx(trip, abs=0.1)
    assert passes <= 4


def test_a_preamp_zero_near_the_trip_point_ends_the_search_in_two_passes():
    value, passes = search(-527.3, preamp_zero=-527.0)
    assert value == pytest.approx(-527.3, abs=0.05)
    assert passes == 2


def test_a_trip_point_outside_the_window_voids_the_search():
    with pytest.raises(ParameterError):
        search(-525.0 - blocks.QUANTIZER_WINDOW_MV - 0.5, preamp_zero=math.nan, passes=20)
    with pytest.raises(ParameterError):
        search(-525.0 + blocks.QUANTIZER_WINDOW_MV + 3.0, preamp_zero=-500.0, passes=20)


def test_contradicting_decisions_fail():
    tests = [(-530.0, 1, latch(-530.0, -540.0)), (-520.0, 0, latch(-520.0, -510.0))]
    with pytest.raises(ParameterError):
        blocks.trip_search(tests, -525.0, -525.0)


def test_two_close_tests_that_disagree_put_the_trip_point_between_them():
    tests = [(-531.0, 0, latch(-531.0, -526.0)), (-526.3, 0, latch(-526.3, -525.9)),
             (-526.1, 1, latch(-526.1, -526.5)), (-522.0, 1, latch(-522.0, -526.0))]
    assert blocks.trip_search(tests, -525.0, -525.0) == ("trip", pytest.approx(-526.2))


def test_the_latch_zero_lies_between_a_bracketing_pair_and_is_read_late():
    low, high = (-528.0, latch(-528.0, -526.5, kick=0.05)), (-524.0, latch(-524.0, -526.5, kick=0.05))
    assert blocks.latch_zero(low, high, bracketing=True) == pytest.approx(-526.5, abs=1e-6)
    assert blocks.latch_zero(high, low, bracketing=True) == pytest.approx(-526.5, abs=1e-6)
    # a readout of the wrong sign, as from a latch whose outputs are swapped, gives no zero
    swapped = (-524.0, -latch(-524.0, -526.5))
    assert blocks.latch_zero(low, swapped, bracketing=True) is None
    # two tests on one side extrapolate to the same zero
    near = (-527.5, latch(-527.5, -526.5))
    assert blocks.latch_zero(low, near, bracketing=False) == pytest.approx(-526.5, abs=1e-6)


def test_saturated_or_garbled_latch_readouts_give_no_zero():
    saturated = (-600.0, np.full(len(LATCH_TIMES), 1.2)), (-450.0, np.full(len(LATCH_TIMES), -1.2))
    assert blocks.latch_zero(*saturated, bracketing=True) is None
    with pytest.raises(ParameterError):
        blocks.latch_zero((-528.0, np.full(3, 0.01)), (-524.0, np.full(4, -0.01)), bracketing=True)
    with pytest.raises(ParameterError):
        blocks.latch_zero((-528.0, np.full(3, math.nan)), (-524.0, np.full(3, -0.01)), bracketing=True)


def preamp_outputs(levels, zeros, scale=400.0, swing=0.18):
    return np.array([[swing * math.tanh((level - zero) / scale) for zero in zeros] for level in levels])


def test_preamp_zeros_come_back_from_eight_levels():
    levels = blocks.ideal_thresholds_mv()
    zeros = levels + np.array([-1.6, 3.0, -12.5, 0.4, 7.9, -0.8, 22.0, -30.0])
    found = blocks.preamp_zeros(levels, preamp_outputs(levels, zeros))
    assert found == pytest.approx(zeros, abs=1.0)
    # an inverted preamp crosses zero the other way and is not taken, nor one that stays high
    assert np.all(np.isnan(blocks.preamp_zeros(levels, -preamp_outputs(levels, zeros))))
    assert np.isnan(blocks.preamp_zeros(levels, preamp_outputs(levels, levels - 200))[0])


def test_garbled_preamp_readings_fail():
    levels = blocks.ideal_thresholds_mv()
    outputs = preamp_outputs(levels, levels)
    with pytest.raises(ParameterError):
        blocks.preamp_zeros(levels[:7], outputs)
    outputs[3, 2] = math.nan
    with pytest.raises(ParameterError):
        blocks.preamp_zeros(levels, outputs)


def test_each_level_ramps_in_the_p2_before_its_cycle():
    text = blocks.level_pwl([-525.0, 75.0], 0.6, -1)
    start = blocks.QUANTIZER_FIRST_S + blocks.QUANTIZER_PERIOD_S
    points = [float(value) for value in text[len("pwl("):-1].split()]
    assert points == pytest.approx([0, 0.8625, start - 150e-9, 0.8625, start - 145e-9, 0.5625], abs=1e-12)


def test_the_pass_deck_keeps_the_bench_circuit_and_records_to_the_last_decision(tmp_path):
    env = dict(deck_env(tmp_path), vcm=0.6)
    lines, stop = blocks.quantizer_pass_deck(env, [-525.0, -375.0, -225.0], "quantizer_1.txt")
    assert stop == pytest.approx(blocks.QUANTIZER_FIRST_S + 2 * blocks.QUANTIZER_PERIOD_S + 150e-9, abs=1e-15)
    assert any(line.startswith("xq yp yn vrefp vrefn vcmq") for line in lines)
    assert any(line.startswith("vinp inp_src 0 pwl(0 0.3375 ") for line in lines)
    assert not any("let passes" in line for line in lines)
    assert lines.count(".control") == 1 and lines[-1] == ".end"


def pass_record(path, stop, decisions, trip_distance):
    """A record of len(decisions) cycles whose comparator m decides decisions[m] and whose latch reads
    trip_distance[m] mV below its trip point."""
    times = np.unique(np.concatenate([np.linspace(0, stop, 4001)] + [
        blocks.QUANTIZER_FIRST_S + m * blocks.QUANTIZER_PERIOD_S + 1e-9 * (blocks.LATCH_EDGE_NS + LATCH_TIMES)
        for m in range(len(decisions))]))
    columns = {"time": times, "v(yp)": 0.375 + 0.01 * np.sin(1e7 * times), "v(yn)": 0.373 + 0 * times,
               "v(inp)": 0.6 + 0 * times, "v(inn)": 0.6 + 0 * times}
    for k in range(1, 9):
        columns[f"v(d{k})"] = 0 * times
        columns[f"v(xq.xc{k}.pa)"] = 0.3 + 0.001 * k + 0 * times
        columns[f"v(xq.xc{k}.na)"] = 0.3 + 0 * times
        columns[f"v(xq.xc{k}.o1)"] = 0 * times
        columns[f"v(xq.xc{k}.o2)"] = 0 * times
    for m, (decision, distance) in enumerate(zip(decisions, trip_distance)):
        edge = blocks.QUANTIZER_FIRST_S + m * blocks.QUANTIZER_PERIOD_S + blocks.LATCH_EDGE_NS * 1e-9
        after = times >= edge
        columns[f"v(d{m + 1})"] = np.where(after, 1.2 * decision, columns[f"v(d{m + 1})"])
        late = np.clip((times - edge) * 1e9 - 1.0, 0, None)
        columns[f"v(xq.xc{m + 1}.o1)"] = np.where(after, 1e-3 * distance * late, 0)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                              for row in rows) + "\n")


def test_pass_readings_give_decisions_readouts_and_the_summer(tmp_path):
    stop = blocks.QUANTIZER_FIRST_S + 4 * blocks.QUANTIZER_PERIOD_S + 150e-9
    pass_record(tmp_path / "quantizer_1.txt", stop, [0, 1, 1, 0, 1], [3.0, -2.0, -5.0, 1.0, -4.0])
    readings = blocks.quantizer_readings(tmp_path / "quantizer_1.txt", [1, 2, 3, 4, 5], stop, 1.2)
    assert list(readings["decision"]) == [0, 1, 1, 0, 1]
    at_2ns = list(LATCH_TIMES).index(2.0)
    assert readings["readout"][:, at_2ns] == pytest.approx([3e-3, -2e-3, -5e-3, 1e-3, -4e-3], abs=1e-9)
    assert readings["preamp"][2] == pytest.approx(0.001 * np.arange(1, 9), abs=1e-9)
    # the sine on yp has about 1.67 periods in the common-mode window and leaves a small mean
    assert readings["common_mode"] == pytest.approx(0.374, abs=0.002)
    assert readings["y"] == pytest.approx(0.002, abs=0.011)


def test_a_pass_that_stopped_early_or_lacks_a_node_fails(tmp_path):
    stop = blocks.QUANTIZER_FIRST_S + 4 * blocks.QUANTIZER_PERIOD_S + 150e-9
    pass_record(tmp_path / "quantizer_1.txt", stop - 20e-9, [0] * 5, [1.0] * 5)
    with pytest.raises(ParameterError):
        blocks.quantizer_readings(tmp_path / "quantizer_1.txt", [1, 2, 3, 4, 5], stop, 1.2)
    pass_record(tmp_path / "quantizer_2.txt", stop, [0] * 5, [1.0] * 5)
    record = tmp_path / "quantizer_2.txt"
    record.write_text(record.read_text().replace("v(xq.xc3.o2)", "v(xq.xc3.o3)", 1))
    with pytest.raises(ParameterError):
        blocks.quantizer_readings(record, [1, 2, 3, 4, 5], stop, 1.2)


def test_a_pass_opens_each_tested_comparator_with_the_one_below():
    levels = [-525.0, -376.0, -227.0, -76.0, 76.0, 227.0, 376.0, 525.0]
    plan = blocks.pass_plan(levels, [7, 0, 3, 4])
    assert plan == [(0, -525.0, True), (2, -227.0, False), (3, -76.0, True), (4, 76.0, True),
                    (6, 376.0, False), (7, 525.0, True)]
    assert blocks.pass_plan(levels, range(8)) == [(index, level, True) for index, level in enumerate(levels)]


# RUNNING DECKS
FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: prints the lines of the deck that start with '*say ', then busy-waits
# where a deck asks for it, so that a run that is not stopped takes its time
sed -n 's/^\\*say //p' "$2"
if grep -q '^\\*spin' "$2"; then i=0; while [ $i -lt 200000 ]; do i=$((i + 1)); done; fi
if grep -q '^\\*fail' "$2"; then exit 1; fi
exit 0
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return {"dir": tmp_path / "run"}


def test_a_deck_that_runs_through_gives_its_cpu_time_and_log(fake_ngspice):
    cpu, failure = blocks.modulator.try_ngspice(fake_ngspice, ["* deck", "*say x = 1", "*spin"], "d")
    assert failure is None
    assert cpu > 0
    assert (fake_ngspice["dir"] / "d.log").read_text() == "x = 1\n"
    assert "set num_threads=1" in (fake_ngspice["dir"] / ".spiceinit").read_text()


def test_a_deck_is_stopped_at_the_abandon_line_and_fails(fake_ngspice):
    lines = ["* deck", "*say Note: Transient op started", "*say after", "*spin"]
    cpu, failure = blocks.modulator.try_ngspice(fake_ngspice, lines, "d", abandon="Transient op started")
    assert failure is not None and "stopped this run" in failure
    assert "stopped this run at 'Note: Transient op started'" in (fake_ngspice["dir"] / "d.log").read_text()
    # the same deck without the abandon line runs through
    cpu, failure = blocks.modulator.try_ngspice(fake_ngspice, lines, "d")
    assert failure is None


@pytest.mark.parametrize("lines", [["* deck", "*fail"], ["* deck", "*say Error: no such vector"]])
def test_a_deck_that_exits_badly_or_prints_an_error_fails(fake_ngspice, lines):
    assert blocks.modulator.try_ngspice(fake_ngspice, lines, "d")[1] is not None


def test_decks_side_by_side_each_count_their_own_cpu_time(fake_ngspice):
    from concurrent.futures import ThreadPoolExecutor
    short, long = ["* short", "*say a"], ["* long", "*spin", "*spin"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        quick = pool.submit(blocks.modulator.try_ngspice, fake_ngspice, short, "short")
        slow = pool.submit(blocks.modulator.try_ngspice, fake_ngspice, long, "long")
        (cpu_short, _), (cpu_long, _) = quick.result(), slow.result()
    assert cpu_short < cpu_long / 5


def noise_log(path, x1, cm):
    path.write_text(f"noise_op_x1 = {x1}\nnoise_op_x1_cm = {cm}\n")


def test_the_first_noise_start_is_abandoned_at_the_transient_op_and_the_last_is_not(tmp_path, monkeypatch):
    calls = []

    def run(env, lines, name, abandon=None):
        calls.append(abandon)
        if len(calls) == 1:
            return 5.0, "stopped"
        noise_log(env["dir"] / "noise.log", 0.001, env["vcm"])
        return 7.0, None

    monkeypatch.setattr(blocks.modulator, "try_ngspice", run)
    monkeypatch.setattr(blocks, "noise_deck", lambda env, rshunt: [f"* {rshunt}"])
    cpu, start = blocks.noise_run({"dir": tmp_path, "vcm": 0.6})
    assert (cpu, start) == (12.0, 2)
    assert calls == [blocks.TRANSIENT_OPERATING_POINT, None]


def test_a_noise_start_off_its_operating_point_is_followed_and_all_failing_fail(tmp_path, monkeypatch):
    def off(env, lines, name, abandon=None):
        noise_log(env["dir"] / "noise.log", 0.001, env["vcm"] + 0.13)
        return 1.0, None

    monkeypatch.setattr(blocks.modulator, "try_ngspice", off)
    monkeypatch.setattr(blocks, "noise_deck", lambda env, rshunt: [f"* {rshunt}"])
    with pytest.raises(ParameterError, match="operating point off"):
        blocks.noise_run({"dir": tmp_path, "vcm": 0.6})
