import numpy as np
import pytest

from sigma import cycles
from sigma.loop import simulate

VREF = 0.6


def loop(vin_fs, count=300, b1=0.5, c=1.0, a1=4.0, a2=2.0, rotate=True, gain=0.115):
    """Ideal 9-level loop with DWA, giving the per-cycle samples that the bench takes."""
    u = vin_fs * VREF
    states = simulate(np.full(count, u), b1, c, a1, a2, VREF)
    x1 = np.append(states["x1"], states["x1"][-1] + b1 * (u - states["v"][-1]))
    x2 = np.append(states["x2"], states["x2"][-1] + c * states["x1"][-1])
    code = states["k"]
    selections = np.zeros((count, 8), dtype=int)
    pointer = 0
    for n in range(count):
        selections[n, (pointer + np.arange(code[n])) % 8] = 1
        if rotate:
            pointer = (pointer + code[n]) % 8
    return u, x1, x2, gain * states["y"], code, selections


def figures(vin_fs, **loop_args):
    u, x1, x2, summing, code, selections = loop(vin_fs, **loop_args)
    return cycles.figures(u, x1, x2, summing, code, selections, VREF, vin_fs, 32, 256)


# KNOWN ANSWERS

def test_healthy_loop_tracks_input():
    result = figures(0.3)
    assert result["mean_code"] == pytest.approx(5.2, abs=0.02)
    assert result["error_pct"] < 0.5
    assert result["b1_error_pct"] < 0.01
    assert result["c_error_pct"] < 0.01
    assert result["decision_errors"] == 0
    assert result["decisions_checked"] > 128
    assert result["unit_spread"] <= 1
    assert result["code_changes"] > 50
    assert result["x1_rms_mv"] > 10
    assert result["a2_ratio_error_pct"] < 1e-6


def test_error_is_in_percent_of_full_scale():
    u, x1, x2, summing, code, selections = loop(0.3)
    # every code one level high moves the mean by a quarter of full scale
    result = cycles.figures(u, x1, x2, summing, code + 1, selections, VREF, 0.3, 32, 256)
    assert result["error_pct"] == pytest.approx(25, abs=0.6)


def test_sign_of_input_matters():
    u, x1, x2, summing, code, selections = loop(0.3)
    result = cycles.figures(u, x1, x2, summing, code, selections, VREF, -0.3, 32, 256)
    assert result["error_pct"] == pytest.approx(60, abs=0.6)


def test_end_correction_removes_the_record_length_limit():
    for vin_fs in (-0.5, 0.3, 0.5):
        result = figures(vin_fs)
        assert result["end_corrected_pct"] < 1e-9


def test_end_correction_sees_an_integrator_gain_error():
    # x1 integrates 2% too much, so its end state is read as 2% too much input
    u, x1, x2, summing, code, selections = loop(0.3)
    x1 = x1 * 1.02
    plain = cycles.figures(u, x1, x2, summing, code, selections, VREF, 0.3, 32, 256)
    drift = (x1[288] - x1[32]) / (0.5 * 256)
    assert plain["end_corrected_pct"] == pytest.approx(100 * abs(drift * 0.02 / 1.02) / VREF, rel=1e-6)


def test_end_correction_sign_matters():
    # an input error of 1% of full scale, once above and once below
    u, x1, x2, summing, code, selections = loop(0.3)
    for shift in (0.01, -0.01):
        result = cycles.figures(u + shift * VREF, x1, x2, summing, code, selections, VREF, 0.3, 32, 256)
        assert result["end_corrected_pct"] == pytest.approx(1.0, rel=1e-6)


# FAULTY LOOPS

def test_doubled_b1_is_seen():
    result = figures(0.3, b1=1.0)
    assert result["b1_error_pct"] == pytest.approx(100, abs=1)


def test_halved_c_is_seen():
    result = figures(0.3, c=0.5)
    assert result["c_error_pct"] == pytest.approx(50, abs=1)


def test_missing_second_path_is_seen():
    # x2 plates of the summer held at vcm, so y = u + a1 x1
    result = figures(0.3, a2=0.0)
    assert result["a2_ratio_error_pct"] == pytest.approx(100, abs=1)


def test_summer_weights_are_measured():
    result = figures(0.3, gain=0.1)
    assert result["summer_gain"] == pytest.approx(0.1, rel=1e-6)
    assert result["a2_ratio_error_pct"] < 1e-6


def test_swapped_first_path_sign_is_seen():
    result = figures(0.3, a1=-4.0)
    assert result["decision_errors"] > 0


def test_fixed_selection_is_seen():
    result = figures(0.3, rotate=False)
    assert result["unit_spread"] > 1


# BAD RECORDS

def test_truncated_record_fails():
    u, x1, x2, summing, code, selections = loop(0.3, count=200)
    with pytest.raises(cycles.RecordError):
        cycles.figures(u, x1, x2, summing, code, selections, VREF, 0.3, 32, 256)


def test_code_out_of_range_fails():
    u, x1, x2, summing, code, selections = loop(0.3)
    code[40] = 9
    with pytest.raises(cycles.RecordError):
        cycles.figures(u, x1, x2, summing, code, selections, VREF, 0.3, 32, 256)


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 1\n 2e-9 1 1\n")
    data = cycles.read_wrdata(path)
    assert cycles.sample(data["time"], data["v(a)"], [0.5e-9])[0] == pytest.approx(0.25)


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n 0 0\n",
    " time v(a)\n 0 0\n 1e-9 x\n 2e-9 1\n",
    " time v(a)\n 0 0\n 1e-9\n 2e-9 1\n",
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 1\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(cycles.RecordError):
        cycles.read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(cycles.RecordError):
        cycles.read_wrdata(tmp_path / "absent.txt")


def test_sample_outside_record_fails():
    with pytest.raises(cycles.RecordError):
        cycles.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])
