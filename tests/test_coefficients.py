import numpy as np
import pytest

from sigma import coefficients, loop, spectrum

NOMINAL = {"b1": 0.5, "c": 1.0, "a1": 4.0, "a2": 2.0}


def error_of(values):
    return coefficients.ntf_error(values["b1"], values["c"], values["a1"], values["a2"])


# DERIVATION
def test_nominal_coefficients_are_derived():
    derived = coefficients.derive(0.5, 1.0)
    assert derived["a1"] == pytest.approx(4.0, abs=1e-12)
    assert derived["a2"] == pytest.approx(2.0, abs=1e-12)


def test_other_scaling_keeps_products():
    derived = coefficients.derive(0.25, 2.0)
    assert derived["a1"] * 0.25 == pytest.approx(2.0)
    assert derived["a2"] * 0.25 * 2.0 == pytest.approx(1.0)
    assert error_of(derived) < 1e-12


def test_polynomials_give_unity_stf_and_target_ntf():
    (ntf_num, ntf_den), (stf_num, stf_den) = coefficients.loop_polynomials(0.5, 1.0, 4.0, 2.0)
    assert np.allclose(ntf_num, [1.0, -2.0, 1.0])
    assert np.allclose(ntf_den, [1.0, 0.0, 0.0])
    assert np.allclose(stf_num, stf_den)


# NTF CHECK
def test_nominal_passes_ntf_check():
    assert error_of(NOMINAL) < 1e-12


@pytest.mark.parametrize("key, factor", [
    ("a1", -1.0), ("a2", -1.0), ("b1", -1.0), ("c", -1.0),
    ("a1", 2.0), ("a2", 2.0), ("b1", 2.0), ("c", 2.0),
    ("a1", 0.5), ("a2", 0.5),
])
def test_wrong_coefficient_fails_ntf_check(key, factor):
    wrong = dict(NOMINAL)
    wrong[key] *= factor
    assert error_of(wrong) > 0.1


# IDEAL LOOP
def test_ideal_loop_swing_and_sndr():
    count = 2 ** 16
    u, frequency = loop.sine(loop.VREF * 10 ** (-3 / 20), 65, count)
    states = loop.simulate(u, **NOMINAL)
    x1_bound, x2_bound = coefficients.state_bounds(NOMINAL)
    assert x1_bound == pytest.approx(0.075)
    assert x2_bound == pytest.approx(0.0375)
    assert np.abs(states["x1"]).max() <= x1_bound + 1e-12
    assert np.abs(states["x2"]).max() <= x2_bound + 1e-12
    assert np.abs(states["y"] - states["v"]).max() <= loop.STEP / 2 + 1e-12
    assert 92.0 < spectrum.sndr_db(states["v"], frequency, loop.FS, count) < 97.0


def test_quantizer_levels():
    assert np.allclose(loop.thresholds(), [-0.525, -0.375, -0.225, -0.075, 0.075, 0.225, 0.375, 0.525])
    states = loop.simulate(np.zeros(64), **NOMINAL)
    assert set(np.unique(states["k"])) <= set(range(9))


def test_doubled_a1_breaks_ideal_loop():
    count = 2 ** 14
    u, frequency = loop.sine(loop.VREF * 10 ** (-3 / 20), 17, count)
    wrong = dict(NOMINAL, a1=8.0)
    states = loop.simulate(u, **wrong)
    nominal = loop.simulate(u, **NOMINAL)
    assert (spectrum.sndr_db(states["v"], frequency, loop.FS, count)
            < spectrum.sndr_db(nominal["v"], frequency, loop.FS, count) - 10)


def test_stability_sweep_finds_full_scale_edge():
    stable = coefficients.largest_passing(
        lambda amplitude: coefficients.is_stable(amplitude, NOMINAL, 2 ** 14, 17),
        start=0.9, stop=1.2, coarse=0.05, fine=0.01)
    assert 0.9 <= stable < 1.05


def test_script_prints_figures_and_writes_histograms(tmp_path, capsys):
    coefficients.main(["--images", str(tmp_path), "--no-sweep", "--samples", str(2 ** 14),
                       "--tone-bin", "17"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["a1"]) == pytest.approx(4.0)
    assert float(printed["a2"]) == pytest.approx(2.0)
    assert float(printed["thermal_noise_v2"]) == pytest.approx(3.434e-10, rel=1e-3)
    for name in ("x1", "x2", "y"):
        assert (tmp_path / f"histogram_{name}.png").stat().st_size > 1000
