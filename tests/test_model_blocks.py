import math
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


def readings_of(steps, weights=np.ones(8), coupling=0.0, b1=0.5, c=1.0, errors=step_errors):
    """Readings of a model int1 and int2; coupling moves the x1 reading by that much of u."""
    x1, x2 = [0.0], [0.0]
    for code, u in steps:
        level = blocks.dac_level(blocks.thermometer(code), weights, VREF)
        x2.append(cubic(G2, x2[-1] + c * (x1[-1] + coupling * u)))
        x1.append(cubic(G1, x1[-1] + b1 * (np.mean(weights) * u - level)) + errors(code))
    inputs = np.array([u for _, u in steps] + [steps[-1][1]])
    return {"x1": np.array(x1) + coupling * inputs, "x2": np.array(x2), "u": inputs}


def test_the_bench_sequence_gives_back_its_model():
    steps = blocks.sequence()
    fit = blocks.integrator_parameters(readings_of(steps), steps, np.ones(8), VREF)
    assert fit["b1"] == pytest.approx(0.5, rel=1e-6)
    assert fit["c"] == pytest.approx(1.0, rel=1e-6)
    assert fit["int2_g"] == pytest.approx(G2, rel=1e-4, abs=1e-9)
    # G1 absorbs the code-4 error in g0, and every other code keeps its own against it
    assert fit["int1_g"][1:] == pytest.approx(G1[1:], rel=1e-4)
    assert fit["int1_g"][0] == pytest.approx(G1[0] + step_errors(4), abs=1e-9)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=1e-8)


def test_unequal_step_errors_land_on_their_codes_in_either_order():
    steps = blocks.sequence()
    for sign in (1, -1):
        errors = lambda code: sign * 2e-4 * (code == 0) - sign * 2e-4 * (code == 8)  # noqa: E731
        fit = blocks.integrator_parameters(readings_of(steps, errors=errors), steps, np.ones(8), VREF)
        assert fit["step_error"][0] == pytest.approx(sign * 2e-4, abs=1e-8)
        assert fit["step_error"][8] == pytest.approx(-sign * 2e-4, abs=1e-8)


def test_a_halved_b1_or_c_is_measured_as_such():
    steps = blocks.sequence()
    fit = blocks.integrator_parameters(readings_of(steps, b1=0.25, c=0.5), steps, np.ones(8), VREF)
    assert fit["b1"] == pytest.approx(0.25, rel=1e-6)
    assert fit["c"] == pytest.approx(0.5, rel=1e-6)


def test_the_coupling_of_u_into_x1_stays_out_of_the_fit():
    steps = blocks.sequence()
    fit = blocks.integrator_parameters(readings_of(steps, coupling=7e-4), steps, np.ones(8), VREF)
    assert fit["b1"] == pytest.approx(0.5, rel=1e-4)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=2e-6)


def test_unit_weights_are_not_counted_as_step_errors():
    steps = blocks.sequence()
    weights = 1 + 0.002 * np.array([1, -1, 2, 0, -2, 1, 0, -1])
    fit = blocks.integrator_parameters(readings_of(steps, weights=weights), steps, weights, VREF)
    for code in blocks.CODES:
        assert fit["step_error"][code] == pytest.approx(step_errors(code) - step_errors(4), abs=1e-8)


def test_readings_of_the_wrong_length_fail():
    steps = blocks.sequence()
    readings = readings_of(steps)
    readings["x2"] = readings["x2"][:-1]
    with pytest.raises(ParameterError):
        blocks.integrator_parameters(readings, steps, np.ones(8), VREF)


def test_a_code_missing_from_the_sequence_fails():
    steps = [(1, u) if code == 0 else (code, u) for code, u in blocks.sequence()]
    with pytest.raises(ParameterError):
        blocks.integrator_parameters(readings_of(steps), steps, np.ones(8), VREF)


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
    assert len(blocks.KEYS) == 48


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
def quantizer_log(path, trips=(-525.25, -377.25, -227.25, -75.75, 75.75, 227.25, 377.25, 525.25),
                  drop=None, extra=""):
    lines = ["vcmq_mv = 375.373", "g = 0.11635"]
    lines += [f"trip{j}_mv = {value}" for j, value in enumerate(trips, start=1) if j != drop]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_trip_points_are_read_in_volts_of_u(tmp_path):
    quantizer_log(tmp_path / "quantizer.log")
    trips, g = blocks.trip_points(tmp_path / "quantizer.log")
    assert trips == pytest.approx([-0.52525, -0.37725, -0.22725, -0.07575,
                                   0.07575, 0.22725, 0.37725, 0.52525])
    assert g == pytest.approx(0.11635)


def test_a_missing_trip_point_fails(tmp_path):
    quantizer_log(tmp_path / "quantizer.log", drop=5)
    with pytest.raises(ParameterError):
        blocks.trip_points(tmp_path / "quantizer.log")


def test_a_bisection_without_figures_fails(tmp_path):
    quantizer_log(tmp_path / "quantizer.log", extra="no figures: 1 transients stopped before their end\n")
    with pytest.raises(ParameterError):
        blocks.trip_points(tmp_path / "quantizer.log")


def test_trip_points_out_of_order_fail(tmp_path):
    quantizer_log(tmp_path / "quantizer.log", trips=(-525, -377, -76, -227, 76, 227, 377, 525))
    with pytest.raises(ParameterError):
        blocks.trip_points(tmp_path / "quantizer.log")


def test_a_garbled_or_repeated_figure_fails(tmp_path):
    quantizer_log(tmp_path / "quantizer.log", extra="trip3_mv = -227.2x\n")
    with pytest.raises(ParameterError):
        blocks.trip_points(tmp_path / "quantizer.log")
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
