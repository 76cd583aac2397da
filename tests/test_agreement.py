import numpy as np
import pytest

from sigma import loop, model

VIN_FS = 0.3


def settled_state(vin_fs=VIN_FS, first=32):
    states = loop.simulate(np.full(first + 1, vin_fs * loop.VREF), 0.5, 1.0, 4.0, 2.0)
    return states["x1"][first], states["x2"][first]


def reference():
    """The ideal loop stands in for the transistors, started where the whole-modulator runs are."""
    x1, x2 = settled_state()
    return model.dc_run(model.ideal_parameters(), VIN_FS, x1, x2), x1, x2


def compared(**changes):
    transistor, x1, x2 = reference()
    parameters = model.ideal_parameters()
    parameters.update(changes)
    return model.agreement(transistor, model.dc_run(parameters, VIN_FS, x1, x2))


def test_same_loop_agrees():
    figures = compared()
    assert figures["agreement_pct"] == 0
    assert figures["dynamics_error_pct"] == 0
    assert figures["end_corrected_difference_pct"] < 1e-9


def test_dead_first_integrator_fails_agreement():
    # b1 = 0 holds x1 where it started, so the flash reads one code at 0.3 of full scale
    figures = compared(b1=0.0)
    assert figures["agreement_pct"] > 0.3


def test_halved_b1_fails_dynamics():
    assert compared(b1=0.25)["dynamics_error_pct"] > 15


def test_halved_a1_fails_dynamics():
    assert compared(a1=2.0)["dynamics_error_pct"] > 15


def test_halved_b1_still_agrees_on_the_mean():
    # the reason for the dynamics row: the mean code alone cannot see a wrong b1
    assert compared(b1=0.25)["agreement_pct"] < 0.3


def test_worse_difference_is_taken_in_both_orders():
    transistor = {"mean_code": 5.2, "x1_rms_mv": 30.0, "code_changes": 200,
                  "end_corrected_pct": 0.0}
    rms_worse = dict(transistor, x1_rms_mv=36.0, code_changes=210)
    changes_worse = dict(transistor, x1_rms_mv=31.5, code_changes=240)
    assert model.agreement(transistor, rms_worse)["dynamics_error_pct"] == pytest.approx(20.0)
    assert model.agreement(transistor, changes_worse)["dynamics_error_pct"] == pytest.approx(20.0)


def test_known_answer():
    transistor = {"mean_code": 5.2, "x1_rms_mv": 30.0, "code_changes": 200,
                  "end_corrected_pct": 0.10}
    other = {"mean_code": 5.22, "x1_rms_mv": 27.0, "code_changes": 200, "end_corrected_pct": -0.05}
    figures = model.agreement(transistor, other)
    assert figures["agreement_pct"] == pytest.approx(0.5)
    assert figures["x1_rms_difference_pct"] == pytest.approx(10.0)
    assert figures["end_corrected_difference_pct"] == pytest.approx(0.15)


def test_end_correction_removes_the_drift():
    # codes 5 and 6 alternating read 5.5; x1 falling by b1 * 0.3 * Vref * N / 2 over the record
    # brings the corrected level back to u
    count = 256
    code = np.tile([5, 6], count // 2)
    vref = loop.VREF
    u = 0.25 * vref
    drift = 0.5 * count * (vref * (5.5 / 4 - 1) - u)
    assert model.end_corrected_pct(code, 0.0, -drift, u, vref) == pytest.approx(0.0, abs=1e-12)
    assert model.end_corrected_pct(code, 0.0, 0.0, u, vref) == pytest.approx(12.5)


@pytest.mark.parametrize("name", ["mean_code", "x1_rms_mv", "code_changes", "end_corrected_pct"])
def test_missing_or_garbled_figure_fails(name):
    transistor = {"mean_code": 5.2, "x1_rms_mv": 30.0, "code_changes": 200,
                  "end_corrected_pct": 0.0}
    missing = {key: value for key, value in transistor.items() if key != name}
    with pytest.raises(model.ModelError):
        model.agreement(transistor, missing)
    with pytest.raises(model.ModelError):
        model.agreement(dict(transistor, **{name: float("nan")}), transistor)


def test_still_transistors_fail():
    still = {"mean_code": 5.0, "x1_rms_mv": 0.0, "code_changes": 0, "end_corrected_pct": 0.0}
    with pytest.raises(model.ModelError):
        model.agreement(still, still)
