#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dac_weights  # noqa: E402
import modulator  # noqa: E402
from sigma import cycles  # noqa: E402
from sigma.loop import code_level  # noqa: E402

OSR = 64
BAND = (20.0, 24e3)
UNITS = 8
CODES = range(UNITS + 1)
HOLD_CODES = range(1, UNITS)       # codes whose DAC level the input is held on
FIT_CODE = 4                        # four units to each reference, so no net DAC charge
LEVEL_STEP_MV = 150.0               # one quantizer level in y units

# the keys of the parameter file, in its order
KEYS = (["vref", "b1", "c", "a0", "a1", "a2"]
        + [f"int1_g{i}" for i in range(4)] + [f"int2_g{i}" for i in range(4)]
        + [f"step_error_{k}" for k in CODES] + [f"input_error_{k}" for k in HOLD_CODES]
        + [f"trip_{j}" for j in range(1, UNITS + 1)]
        + [f"unit_p_{i}" for i in range(1, UNITS + 1)] + [f"unit_n_{i}" for i in range(1, UNITS + 1)]
        + ["noise_rms_v"])

# INTEGRATOR SEQUENCES
# Two runs from the same initial state. In the walk, after warm-up cycles at code 4 and u = 0, u
# is held at -0.24 V and then at +0.24 V while the codes walk x1 over about +-0.12 V. The code-4
# cycles fit G1 and b1, and x1 drives x2 from -0.12 to +0.2 V, on which int2 and the summer are
# fitted. In the held run u sits on the DAC level of code k with the DAC at code k, for k = 7 down
# to 1, so that the sampled input and the DAC charge cancel and x1 holds. What x1 still gains there
# is int1's error at that input, read with the bench's 500 ohm sources, and every code comes at two
# or more inputs over the two runs. An OTA1 offset of a mismatch draw lets x1 creep by about a
# millivolt a cycle, and x2 integrates the creep, so in one run of both sequences x2 reached its
# rail and disturbed int1 through the shared VCMI. The circuit leaves its initial state over a few
# cycles, so each run warms up, the held run on its first level. Selections change early in
# p1, and x1, x2 and the summing node are read late in it, where the summer and int2 sample them.
WARM_UP = (4, 0.0)
SEGMENTS = [(-0.24, [4, 0, 3, 1, 4, 2, 4, 2]),
            (0.24, [5, 4, 7, 4, 8, 4, 7, 4, 6])]
HOLD_CYCLES = 2                     # one steady update a level
# The first p1 lifts vcmi by about 0.1 V at tt, and it settles over about 1 us. With three warm-up
# cycles in place of five the step and input errors moved by up to 10 uV at tt.
WARM_UP_CYCLES = 5
FIT_ROUNDS = 50
FIT_TOLERANCE_V = 1e-9
CHANGE_NS = 50.0
# u changes in the p2 before, while the input switches are open. Changed in p1, it moves x1 through
# the couplings of the input and the bottom plates, which at ss_cold had not settled by the reading
# 75 ns later and put 17 uV into the first update of every level.
INPUT_CHANGE_NS = -100.0
EDGE_NS = 1.0
LARGEST_STEP_NS = 5.0

# UNIT WEIGHTS
# The walk goes on into the unit-weight cycles of weight_sequence: code 6 at +0.24 V takes x1 from
# about +45 mV to near zero, and units 7 and 8 settle the balancing input before units 1 to 8 are
# measured (index 0 is unit 1).
BRIDGE_CODE = 6
WEIGHT_SETTLE_UNITS = (6, 7)
# readings late in p1, where int2 and the summer sample x1, and late in p2
WEIGHT_P1_NS = 148.0
WEIGHT_P2_NS = 311.0

# NOISE
# sweep of the static .noise runs, in points a decade and Hz
NOISE_SWEEP = (10, BAND[0], 1e11)
# The OTA's flicker is fitted as a power of frequency over this range and integrated over the band.
# Below it the gate leakage into the virtual ground, a few tens of pA, lets the static integrator
# droop, which raises its noise gain below about 40 Hz at tt. In the loop that leak carries away
# a negligible charge in one cycle, so the static spectrum is not used there.
FLICKER_FIT = (2e3, BAND[1])
# The static noise deck's operating point, one start after another until one converges with x1
# within NOISE_OP_X1_V of zero and its common mode within NOISE_OP_CM_V of vcm: the node shunt in
# ohms of each start. The shunt is noiseless; at 1e10 ohm it moves the tt estimate by 0.4% against
# 1e12. In the 20 draws at tt, 1e10 failed for two draws and 1e12 for four others, never the same
# ones. The common-mode window takes in a real shift, such as the 64 mV of OTA1 with its output
# mirrors halved, and rejects the far solutions that a start can fall into, 130 mV high for one
# draw (doc/notes/model_noise_operating_point.md).
NOISE_STARTS = (1e10, 1e12)
# ngspice's line where its operating point falls back to a transient run; a start other than the
# last one stops there (noise_run)
TRANSIENT_OPERATING_POINT = "Transient op started"
NOISE_OP_X1_V = 0.01
NOISE_OP_CM_V = 0.1
# .noise generators by kind: the kit's PSP, rppd (r3_cmc) and cap_cmim series resistor name them
FLICKER = {"flicker", "body 1/f noise", "1overf"}
LEAKAGE = {"igs", "igd", "ibs", "ibd", "end 1 parasitic shot noise", "end 2 parasitic shot noise"}
THERMAL = {"idid", "ididedge", "igig", "rgate", "rbulk", "rdrain", "rsource", "rjund", "rjuns", "rwell",
           "body thermal noise", "end 1 resistance thermal noise", "end 2 resistance thermal noise",
           "thermal"}


# QUANTIZER SEARCH
# The trip points are searched on the circuit of benches/quantizer.sp, one transient a pass. The
# first pass tests comparators 1 to 8 at the ideal thresholds in cycles 0 to 7, as that bench does,
# the second one near the preamp zeros that the first one shows, and the later ones only the
# comparators that still need a test, near their interpolated trip points.
QUANTIZER_PASSES = 8                # at most
QUANTIZER_WINDOW_MV = 64.0          # searched either side of each ideal threshold
QUANTIZER_PERIOD_S = 325.52e-9
QUANTIZER_FIRST_S = QUANTIZER_PERIOD_S - 157.8e-9   # first p1 rise
LEVEL_RAMP_NS = (-150.0, -145.0)    # each level ramps in the p2 before its cycle
PREAMP_READ_NS = 128.0
LATCH_EDGE_NS = 130.0               # pl source rise
DECISION_READ_NS = 149.0            # before p1 falls, so that a pass can end there
SUMMER_READ_NS = 125.0
COMMON_MODE_CYCLE = 3
COMMON_MODE_NS = (20.0, 125.0)
# The latch readout is o1 - o2 early in the regeneration, where it follows the input's distance
# from the trip point within about 3% over +-32 mV. Read earlier, it also holds a part that does
# not follow the input and moves its zero by up to 2 mV, so a bracket is read at the latest
# instant at which both of its readouts are still below LATCH_LINEAR_V. That instant comes later
# at ss_cold.
LATCH_READ_NS = tuple(round(0.5 + 0.1 * step, 1) for step in range(46))   # after the pl source rise
LATCH_LINEAR_V = 0.2
LATCH_SLOPE_V = 2e-3                # smallest readout difference that is interpolated
# A trip point is interpolated between a test decided below it and one decided above it, at most
# QUANTIZER_SPAN_MV apart. A next test goes QUANTIZER_PUSH_MV beyond the preamp zero, or
# QUANTIZER_FINE_MV beyond a trip point that the latch readouts extrapolate or interpolate.
QUANTIZER_SPAN_MV = 8.0
QUANTIZER_PUSH_MV = 3.0
QUANTIZER_FINE_MV = 1.5


class ParameterError(RuntimeError):
    """A block simulation gave no usable figure, so the parameter file cannot be written."""


# FITS

def fit_integrator(x_now, drive, x_next, iterations=20):
    """Gain b and cubic G of x_next = G(x_now + b drive), by Gauss-Newton from a linear start.

    b is the ratio of the update's slope in drive to its slope in x_now, so G keeps the slope in
    x_now (the integrator's leak) and its own curvature. Returns b and G's coefficients g0..g3.
    """
    x_now, drive, x_next = (np.asarray(values, dtype=float) for values in (x_now, drive, x_next))
    if not (len(x_now) == len(drive) == len(x_next)) or len(x_now) < 6:
        raise ParameterError(f"integrator fit needs six or more cycles, got {len(x_now)}")
    if not all(np.all(np.isfinite(values)) for values in (x_now, drive, x_next)):
        raise ParameterError("integrator fit: a reading is not a number")

    linear = np.column_stack([np.ones_like(x_now), x_now, drive])
    if np.linalg.cond(linear) > 1e4:
        raise ParameterError("integrator fit: the state and the drive do not vary independently")
    (_, slope, drive_slope), *_ = np.linalg.lstsq(linear, x_next, rcond=None)
    if abs(slope) < 0.5:
        raise ParameterError(f"integrator fit: state slope {slope:.4g}, the integrator does not hold")
    gain = drive_slope / slope
    z = x_now + gain * drive
    coefficients = np.polynomial.polynomial.polyfit(z, x_next, 3)

    for _ in range(iterations):
        z = x_now + gain * drive
        residual = x_next - np.polynomial.polynomial.polyval(z, coefficients)
        derivative = np.polynomial.polynomial.polyval(z, np.polynomial.polynomial.polyder(coefficients))
        jacobian = np.column_stack([z ** 0, z, z ** 2, z ** 3, derivative * drive])
        step, *_ = np.linalg.lstsq(jacobian, residual, rcond=None)
        coefficients = coefficients + step[:4]
        gain = gain + step[4]
        if abs(step[4]) < 1e-12 * max(1.0, abs(gain)):
            break
    else:
        raise ParameterError("integrator fit did not converge")
    if not np.all(np.isfinite(coefficients)) or not math.isfinite(gain):
        raise ParameterError("integrator fit gave a value that is not a number")
    return float(gain), [float(value) for value in coefficients]


def polynomial(coefficients, z):
    return np.polynomial.polynomial.polyval(np.asarray(z, dtype=float), coefficients)


def dac_level(selection, weights, vref):
    """Differential DAC level (Vref/4) sum w_i (sel_i - 1/2) of each row of selections."""
    return vref / 4 * (np.asarray(selection, dtype=float) - 0.5) @ np.asarray(weights, dtype=float)


def thermometer(code):
    return np.array([1 if unit < code else 0 for unit in range(UNITS)])


def summer_weights(u, x1, x2, summing):
    """a0, a1 and a2 in y units, which are volts of u as the quantizer refers its trip points.

    The summing node is fitted to g_u u + g_1 x1 + g_2 x2 + offset. Only the ratios decide, so a
    weight is its gain over g_u, and a0 is g_u over itself.
    """
    design = np.column_stack([u, x1, x2, np.ones(len(u))])
    if len(u) < 6 or not np.all(np.isfinite(design)) or not np.all(np.isfinite(summing)):
        raise ParameterError("summer fit: too few or garbled readings")
    if np.linalg.cond(design) > 1e3:
        raise ParameterError("summer fit: u, x1 and x2 do not vary independently")
    (gain_u, gain_1, gain_2, _), *_ = np.linalg.lstsq(design, np.asarray(summing, dtype=float), rcond=None)
    if gain_u <= 0:
        raise ParameterError(f"summer fit: u gain {gain_u:.4g} at the summing node")
    return gain_u / gain_u, gain_1 / gain_u, gain_2 / gain_u, gain_u


def walk_sequence():
    """(code, u) of every cycle of the walk, the warm-up first."""
    return [WARM_UP] * WARM_UP_CYCLES + [(code, u) for u, codes in SEGMENTS for code in codes]


def hold_sequence(vref):
    """(code, u) of every cycle of the held run, the warm-up cycles first."""
    codes = list(reversed(HOLD_CODES))
    first = [(codes[0], code_level(codes[0], vref))] * WARM_UP_CYCLES
    return first + [(code, code_level(code, vref)) for code in codes for _ in range(HOLD_CYCLES)]


def input_basis(u, vref):
    """Weights of input_error_1..7 at each input: linear between the DAC levels of codes 1..7 and
    held at the end values beyond them, as the model interpolates."""
    position = np.clip(4 * np.asarray(u, dtype=float) / vref + 4, HOLD_CODES[0], HOLD_CODES[-1])
    return np.column_stack([np.clip(1 - np.abs(position - code), 0, None) for code in HOLD_CODES])


def departure_shapes(vref):
    """Columns that span the input errors on the levels of HOLD_CODES with no line in them, zero at
    u = 0 and with no least-squares slope, because b1 carries the input path's gain and G1 its
    offset, and a line would trade with them and with the step errors."""
    levels = code_level(np.array(HOLD_CODES), vref)
    constraints = np.vstack([levels == 0, levels - levels.mean()]).astype(float)
    _, _, rows = np.linalg.svd(constraints)
    return rows[len(constraints):].T


def departure(errors, vref):
    """Largest distance of input_error_1..7 from their least-squares line in u."""
    levels = code_level(np.array(HOLD_CODES), vref)
    errors = np.asarray(errors, dtype=float)
    return float(np.max(np.abs(errors - np.polyval(np.polyfit(levels, errors, 1), levels))))


def one_hot(unit):
    return np.array([1 if other == unit else 0 for other in range(UNITS)])


def weight_sequence(vref):
    """(selection, u) of the unit-weight cycles that follow the walk.

    A bridge cycle keeps the last u, so that the last integrator update is read at one u, and
    brings x1 near zero. Then u is the DAC level of one unit, so that each cycle's input charge
    cancels that of the one selected unit and x1 holds. Two cycles settle the new input, units 1
    to 8 follow one a cycle, and a last cycle gives the p1 reading after unit 8's p2, as in the
    dac_weights deck."""
    bridge = (thermometer(BRIDGE_CODE), SEGMENTS[-1][0])
    units = list(WEIGHT_SETTLE_UNITS) + list(range(UNITS)) + [0]
    return [bridge] + [(one_hot(unit), code_level(1, vref)) for unit in units]


def updates(readings, steps, warm_up, weights, vref):
    """Every update n >= warm_up of one run: x1, x2, u and the drive at n, x1 and x2 at n + 1, the
    code, and whether the two readings share one u.

    readings holds x1, x2 and u read in cycles 0..N, steps the (code, u) that cycles 0..N-1 were
    set to, and the last reading is taken at the last step's u."""
    try:
        x1, x2, u = (np.asarray(readings[name], dtype=float) for name in ("x1", "x2", "u"))
    except KeyError as missing:
        raise ParameterError(f"integrator readings have no {missing}") from None
    count = len(steps)
    if any(len(values) != count + 1 for values in (x1, x2, u)):
        raise ParameterError("integrator readings do not match the sequence")
    codes = np.array([code for code, _ in steps])
    inputs = np.array([value for _, value in steps] + [steps[-1][1]])
    levels = dac_level([thermometer(code) for code in codes], weights, vref)
    drive = np.mean(weights) * u[:-1] - levels
    n = np.arange(warm_up, count)
    return {"x1": x1[n], "x2": x2[n], "u": u[n], "drive": drive[n], "x1_next": x1[n + 1],
            "x2_next": x2[n + 1], "code": codes[n], "steady": inputs[n + 1] == inputs[n]}


def integrator_parameters(walk, held, weights, vref):
    """b1, G1, the step errors and the input errors of int1, c and G2 of int2.

    walk and held are the (readings, steps) of the two runs. A DAC bottom plate couples a few fF to
    the other side's virtual ground on the extracted int1, so a change of u moves x1 in p1 by about
    0.7 mV/V. The loop's input hardly changes from one cycle to the next, so int1 is fitted only on
    updates whose two readings share one u. int2 is fitted on the walk alone.

    What G1 leaves is fitted by least squares as a step error per code plus an input error
    interpolated between the DAC levels of codes 1..7, which departs from a line (departure_shapes).
    Each code comes at two or more inputs, which keeps the two apart.
    """
    weights = np.asarray(weights, dtype=float)
    walked = updates(*walk, WARM_UP_CYCLES, weights, vref)
    runs = [walked, updates(*held, WARM_UP_CYCLES, weights, vref)]
    every = {name: np.concatenate([run[name] for run in runs]) for name in walked}
    steady = {name: values[every["steady"]] for name, values in every.items()}
    fitted = steady["code"] == FIT_CODE
    missing = [code for code in CODES if not np.any(steady["code"] == code)]
    if missing:
        raise ParameterError(f"no steady cycle with code {missing}")
    per_code = (steady["code"][:, None] == np.array(list(CODES))[None, :]).astype(float)
    shapes = departure_shapes(vref)
    basis = input_basis(steady["u"], vref)
    design = np.column_stack([per_code, basis @ shapes])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise ParameterError("step and input errors cannot be told apart by the sequence")

    # STEP AND INPUT ERRORS
    # The code-4 cycles that fit b1 and G1 come at three inputs, so their input error is taken
    # out first, and the two fits alternate until the input error settles.
    input_error = np.zeros(len(HOLD_CODES))
    for _ in range(FIT_ROUNDS):
        correction = basis[fitted] @ input_error
        b1, int1_g = fit_integrator(steady["x1"][fitted], steady["drive"][fitted],
                                    steady["x1_next"][fitted] - correction)
        leftover = steady["x1_next"] - polynomial(int1_g, steady["x1"] + b1 * steady["drive"])
        solution, *_ = np.linalg.lstsq(design, leftover, rcond=None)
        previous, input_error = input_error, shapes @ solution[len(CODES):]
        if np.max(np.abs(input_error - previous)) < FIT_TOLERANCE_V:
            break
    else:
        raise ParameterError("step and input errors did not settle")
    step_error = {code: float(solution[index]) for index, code in enumerate(CODES)}
    residual = leftover - design @ solution

    # int2 samples x1 in the same p1 as it is read, so every update of the walk counts
    c, int2_g = fit_integrator(walked["x2"], walked["x1"], walked["x2_next"])
    int2_leftover = walked["x2_next"] - polynomial(int2_g, walked["x2"] + c * walked["x1"])
    return {"b1": b1, "int1_g": int1_g, "step_error": step_error, "c": c, "int2_g": int2_g,
            "input_error": {code: float(value) for code, value in zip(HOLD_CODES, input_error)},
            "int1_fit_rms": float(np.sqrt(np.mean(residual ** 2))),
            "int2_fit_rms": float(np.sqrt(np.mean(int2_leftover ** 2)))}


# NOISE

def band_power(freq, psd, low, high):
    """Integral of a one-sided PSD from low to high, trapezoids in log frequency."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(freq) < 2 or len(psd) != len(freq) or np.any(np.diff(freq) <= 0):
        raise ParameterError("noise spectrum missing or garbled")
    if np.any(psd < 0) or not np.all(np.isfinite(psd)):
        raise ParameterError("noise spectrum negative or not a number")
    if low < freq[0] * (1 - 1e-9) or high > freq[-1] * (1 + 1e-9) or high <= low:
        raise ParameterError(f"band {low:.4g} to {high:.4g} Hz lies outside the sweep")
    log_f = np.log(freq)
    log_psd = np.log(np.maximum(psd, 1e-300))
    edges = np.log([low, high])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points = np.concatenate([[edges[0]], log_f[inside], [edges[1]]])
    values = np.exp(points + np.interp(points, log_f, log_psd))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def read_raw(path):
    """Names and data (points, variables) of a real binary ngspice raw file."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    head, found, body = blob.partition(b"Binary:\n")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[first:first + count]]
    except (KeyError, ValueError, IndexError):
        raise ParameterError(f"{path}: not an ngspice raw file") from None
    if not found or fields.get("Flags", "").strip() != "real" or len(names) != count:
        raise ParameterError(f"{path}: not a real binary raw file")
    if len(body) != 8 * count * points or points < 2:
        raise ParameterError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


def noise_kinds(names, data):
    """Frequency and the summed output PSD of the thermal, flicker and leakage generators.

    A device's own total is the name that its generators extend with '_kind'. A name that nothing
    extends and that extends nothing (a plain resistor) counts as thermal. A generator of a kind
    not listed above voids the figure rather than land in the wrong sum.
    """
    if not names or names[0] != "frequency":
        raise ParameterError("noise data does not start with frequency")
    outputs = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}

    def parents(name):
        parts = name.split("_")
        return ["_".join(parts[:end]) for end in range(len(parts) - 1, 0, -1)]

    totals = {parent for name in outputs for parent in parents(name)} & outputs
    sums = {"thermal": 0.0, "flicker": 0.0, "leakage": 0.0}
    for column, name in enumerate(names):
        if name not in outputs or name in totals:
            continue
        device = next((parent for parent in parents(name) if parent in totals), None)
        kind = name[len(device) + 1:] if device else "thermal"
        if kind in FLICKER:
            sums["flicker"] = sums["flicker"] + data[:, column] ** 2
        elif kind in LEAKAGE:
            sums["leakage"] = sums["leakage"] + data[:, column] ** 2
        elif kind in THERMAL:
            sums["thermal"] = sums["thermal"] + data[:, column] ** 2
        else:
            raise ParameterError(f"noise generator of unknown kind: {name}")
    if any(np.isscalar(value) for value in sums.values()):
        raise ParameterError("noise data lacks a kind of generator")
    if "onoise_spectrum" in names:
        total = data[:, names.index("onoise_spectrum")] ** 2
        if not np.allclose(sum(sums.values()), total, rtol=1e-3, atol=0):
            raise ParameterError("noise generators do not add up to the output spectrum")
    return data[:, 0], sums


def noise_terms(sampling, holding, b1, osr=OSR, band=BAND, fs=1 / modulator.PERIOD):
    """Estimate of int1's in-band input-referred noise power from two static .noise runs.

    sampling is (freq, psd) of the differential voltage across Cs with p1 closed. holding is
    (freq, {kind: psd}) of the differential voltage across Cf1 with p2 closed, referred to the
    input by b1. Either is frozen when its phase ends, so its white part aliases into 0 to fs/2
    and a share 1/osr lands in band. The thermal part is held to its floor, the lowest density
    between the band edge and fs/2, because the leaky static integrator lifts it at low frequency.
    Flicker is the power law fitted over FLICKER_FIT, integrated over the band. Leakage current
    into the virtual ground integrates on Cf1, so the loop sees it once a cycle: its static
    spectrum is scaled by (2 pi f / fs)^2 and integrated over the band.
    """
    if not b1 > 0:
        raise ParameterError(f"noise needs a positive b1, got {b1}")
    freq_s, psd_s = (np.asarray(values, dtype=float) for values in sampling)
    freq_h, kinds = holding
    freq_h = np.asarray(freq_h, dtype=float)
    thermal, flicker, leakage = (np.asarray(kinds[kind], dtype=float) / b1 ** 2
                                 for kind in ("thermal", "flicker", "leakage"))
    ktc = band_power(freq_s, psd_s, freq_s[0], freq_s[-1]) / osr

    between = (freq_h >= band[1]) & (freq_h <= fs / 2)
    if not np.any(between):
        raise ParameterError("noise sweep has no point between the band edge and fs/2")
    floor = float(np.min(thermal[between]))
    ota_thermal = band_power(freq_h, np.minimum(thermal, floor), freq_h[0], freq_h[-1]) / osr

    fit = (freq_h >= FLICKER_FIT[0] * (1 - 1e-9)) & (freq_h <= FLICKER_FIT[1] * (1 + 1e-9))
    if np.count_nonzero(fit) < 3 or np.any(flicker[fit] <= 0):
        raise ParameterError("too few flicker points to fit")
    slope, intercept = np.polyfit(np.log(freq_h[fit]), np.log(flicker[fit]), 1)
    low, high = band
    exponent = slope + 1
    if abs(exponent) < 1e-6:
        ota_flicker = math.exp(intercept) * math.log(high / low)
    else:
        ota_flicker = math.exp(intercept) * (high ** exponent - low ** exponent) / exponent

    leak = band_power(freq_h, leakage * (2 * math.pi * freq_h / fs) ** 2, low, high)
    total = ktc + ota_thermal + ota_flicker + leak
    return {"noise_ktc_estimate_v2": ktc,
            "noise_ota_thermal_estimate_v2": ota_thermal,
            "noise_ota_flicker_estimate_v2": ota_flicker,
            "noise_leakage_estimate_v2": leak,
            "noise_inband_estimate_v2": total,
            "noise_thermal_floor_estimate_v2_per_hz": floor,
            "noise_flicker_slope": float(slope),
            "noise_rms_v": math.sqrt(osr * total)}


# PARAMETER FILE

def parameter_lines(params):
    missing = [key for key in KEYS if key not in params]
    extra = [key for key in params if key not in KEYS]
    if missing or extra:
        raise ParameterError(f"parameter keys missing {missing} or unknown {extra}")
    lines = []
    for key in KEYS:
        value = float(params[key])
        if not math.isfinite(value):
            raise ParameterError(f"{key} is not a number")
        lines.append(f"{key} = {value:.9g}")
    return lines


def write_parameters(params, path):
    lines = parameter_lines(params)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            params[name.strip()] = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a 'name = value' line") from None
        if not equals:
            raise ParameterError(f"{path}:{number}: not a 'name = value' line")
    parameter_lines(params)
    return params


# LOG READINGS

def read_named(log, names):
    """Values printed as 'name = value' in a log; every name must be there once and finite."""
    found = {}
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {log}: {error}") from None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in names:
            if words[0] in found:
                raise ParameterError(f"{log}: {words[0]} printed twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise ParameterError(f"{log}: {words[0]} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"{log}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise ParameterError(f"{log}: a reading is not a number")
    return found


def trip_error_max_mv(trips):
    """Largest distance in mV of y units of trip points 1..8 (in volts) from the ideal thresholds.

    The ideal thresholds lie half a level step either side of each level: (2j - 9) 75 mV."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (UNITS,) or not np.all(np.isfinite(trips)):
        raise ParameterError(f"trip points: {UNITS} finite values needed, got {trips}")
    return float(np.max(np.abs(1000 * trips - ideal_thresholds_mv())))


# QUANTIZER SEARCH

def ideal_thresholds_mv():
    return LEVEL_STEP_MV / 2 * (2 * np.arange(1, UNITS + 1) - UNITS - 1)


def level_pwl(levels_mv, vcm, sign):
    """PWL text of one input side holding vcm + sign u / 2 for the level u (mV) of each cycle."""
    values = [vcm + sign * level / 2000 for level in levels_mv]
    points = [f"0 {values[0]:.9g}"]
    for cycle in range(1, len(values)):
        start = QUANTIZER_FIRST_S + cycle * QUANTIZER_PERIOD_S
        points += [f"{start + LEVEL_RAMP_NS[0] * 1e-9:.9g} {values[cycle - 1]:.9g}",
                   f"{start + LEVEL_RAMP_NS[1] * 1e-9:.9g} {values[cycle]:.9g}"]
    return "pwl(" + " ".join(points) + ")"


def quantizer_nodes():
    nodes = ["v(yp)", "v(yn)", "v(inp)", "v(inn)"]
    for comparator in range(1, UNITS + 1):
        nodes += [f"v(d{comparator})"] + [f"v(xq.xc{comparator}.{name})" for name in ("pa", "na", "o1", "o2")]
    return nodes


def quantizer_pass_deck(env, levels_mv, record):
    """The circuit of benches/quantizer.sp with level m in cycle m, recorded to the last decision."""
    vcm = env["vcm"]
    edits = {"* The control section rewrites both sources before each transient with one level a cycle.": None,
             "vinp inp_src 0 pwl(0 {vcm})": f"vinp inp_src 0 {level_pwl(levels_mv, vcm, 1)}",
             "vinn inn_src 0 pwl(0 {vcm})": f"vinn inn_src 0 {level_pwl(levels_mv, vcm, -1)}"}
    lines = reused_deck(env, "quantizer.sp", "* tailorsigma model blocks, quantizer trip point search",
                        ("quantizer.sp",), edits)
    circuit = lines[:lines.index(".control")]
    stop = QUANTIZER_FIRST_S + (len(levels_mv) - 1) * QUANTIZER_PERIOD_S + (DECISION_READ_NS + 1) * 1e-9
    nodes = " ".join(quantizer_nodes())
    return circuit + [".control", f"save {nodes}", f"tran 1n {stop:.9g} 0 5n",
                      f"wrdata {record} {nodes}", ".endc", "", ".end"], stop


def quantizer_readings(path, comparators, stop, vdd):
    """Decisions, latch readouts, preamp outputs and summer readings of a pass whose cycle m tests
    comparator comparators[m] (1 to 8).

    decision[m] is 1 where that comparator decided that its input lies above its trip point,
    readout[m] its o1 - o2 at LATCH_READ_NS, and preamp[m] the pa - na of every comparator."""
    count = len(comparators)
    try:
        data = cycles.read_wrdata(path)
        time = data["time"]
        if time[-1] < stop - 1e-9:
            raise cycles.RecordError(f"the transient stopped at {time[-1]:.6g} s, before {stop:.6g} s")
        starts = QUANTIZER_FIRST_S + QUANTIZER_PERIOD_S * np.arange(count)

        def at(node, instants):
            return cycles.sample(time, data[f"v({node})"], instants)

        decision = np.array([at(f"d{k}", start + DECISION_READ_NS * 1e-9) > vdd / 2
                             for k, start in zip(comparators, starts)], dtype=int)
        latch = 1e-9 * np.array(LATCH_READ_NS)
        readout = np.array([at(f"xq.xc{k}.o1", start + LATCH_EDGE_NS * 1e-9 + latch)
                            - at(f"xq.xc{k}.o2", start + LATCH_EDGE_NS * 1e-9 + latch)
                            for k, start in zip(comparators, starts)])
        preamp_at = starts + PREAMP_READ_NS * 1e-9
        preamp = np.column_stack([at(f"xq.xc{k}.pa", preamp_at) - at(f"xq.xc{k}.na", preamp_at)
                                  for k in range(1, UNITS + 1)])
        summer_at = starts + SUMMER_READ_NS * 1e-9
        summer = {"y": at("yp", summer_at) - at("yn", summer_at),
                  "u": at("inp", summer_at) - at("inn", summer_at)}
        if count > COMMON_MODE_CYCLE:
            begin, end = starts[COMMON_MODE_CYCLE] + 1e-9 * np.array(COMMON_MODE_NS)
            inside = time[(time > begin) & (time < end)]
            instants = np.concatenate([[begin], inside, [end]])
            common = (at("yp", instants) + at("yn", instants)) / 2
            summer["common_mode"] = float(np.sum(np.diff(instants) * (common[1:] + common[:-1]) / 2)
                                          / (end - begin))
    except (cycles.RecordError, KeyError) as error:
        raise ParameterError(f"{path}: {error}") from None
    return {"decision": decision, "readout": readout, "preamp": preamp, **summer}


def preamp_zeros(levels_mv, preamp, window=QUANTIZER_WINDOW_MV):
    """Input (mV) at which each comparator's pa - na crosses zero, from the cycles of one pass.

    levels_mv holds the rising level of each cycle and preamp the pa - na of every comparator in
    each cycle. A cubic through the four levels around the crossing gives it, and beyond the
    first or last level it may reach out by the window. A comparator whose preamp output does not
    rise through zero there gets nan."""
    levels = np.asarray(levels_mv, dtype=float)
    preamp = np.asarray(preamp, dtype=float)
    if preamp.ndim != 2 or preamp.shape[0] != len(levels) or len(levels) < 4:
        raise ParameterError("preamp readings do not match the levels")
    if not np.all(np.isfinite(preamp)) or np.any(np.diff(levels) <= 0):
        raise ParameterError("preamp readings garbled or levels not rising")
    zeros = []
    for column in preamp.T:
        if np.any(np.diff(column) <= 0):
            zeros.append(math.nan)
            continue
        crossing = int(np.searchsorted(column, 0))
        low = levels[crossing - 1] if crossing > 0 else levels[0] - window
        high = levels[crossing] if crossing < len(levels) else levels[-1] + window
        first = min(max(crossing - 2, 0), len(levels) - 4)
        picked = slice(first, first + 4)
        roots = np.roots(np.polyfit(levels[picked], column[picked], 3))
        roots = roots[np.isreal(roots)].real
        inside = roots[(roots >= low) & (roots <= high)]
        zeros.append(float(inside[0]) if len(inside) else math.nan)
    return np.array(zeros)


def latch_zero(first, second, bracketing):
    """Input (mV) at which the latch readouts of two tests, each (level, readout), reach zero.

    The readout falls as the input rises. For a bracketing pair the zero must lie between the two
    tests; otherwise it is extrapolated. None where no instant has both readouts in the linear
    range and far enough apart."""
    (level_a, readout_a), (level_b, readout_b) = first, second
    readout_a, readout_b = (np.asarray(values, dtype=float) for values in (readout_a, readout_b))
    if readout_a.shape != readout_b.shape or not np.all(np.isfinite(readout_a + readout_b)):
        raise ParameterError("latch readouts garbled")
    if level_a == level_b:
        return None
    if level_a > level_b:
        (level_a, readout_a), (level_b, readout_b) = (level_b, readout_b), (level_a, readout_a)
    usable = ((np.abs(readout_a) <= LATCH_LINEAR_V) & (np.abs(readout_b) <= LATCH_LINEAR_V)
              & (readout_a - readout_b >= LATCH_SLOPE_V))
    if bracketing:
        usable &= (readout_a > 0) & (readout_b < 0)
    if not np.any(usable):
        return None
    index = np.flatnonzero(usable)[-1]
    return float(level_a + (level_b - level_a) * readout_a[index] / (readout_a[index] - readout_b[index]))


def trip_search(tests, ideal, preamp_zero, window=QUANTIZER_WINDOW_MV):
    """The interpolated trip point (mV) of one comparator, or the level of its next test.

    tests holds (level, decision, readout) of every test so far. Returns ('trip', value) once a
    test decided below and one decided above lie at most QUANTIZER_SPAN_MV apart with usable
    readouts, else ('test', level). A trip point outside the window voids the search."""
    below = [test for test in tests if not test[1]]
    above = [test for test in tests if test[1]]
    low = max(below, key=lambda test: test[0]) if below else None
    high = min(above, key=lambda test: test[0]) if above else None
    # The decision of the cycle before moves a trip point by a few tenths of a mV, so two tests
    # that close may disagree, and the trip point lies between them.
    if low and high and low[0] >= high[0]:
        if low[0] - high[0] > QUANTIZER_FINE_MV:
            raise ParameterError(f"decisions at {low[0]:.3f} and {high[0]:.3f} mV contradict each other")
        return "trip", (low[0] + high[0]) / 2

    # BRACKETED
    if low and high:
        zero = latch_zero(low[::2], high[::2], bracketing=True)
        if zero is None:
            return "test", (low[0] + high[0]) / 2
        if high[0] - low[0] <= QUANTIZER_SPAN_MV:
            return "trip", zero
        if zero - low[0] > high[0] - zero:
            return "test", max(zero - QUANTIZER_FINE_MV, (low[0] + zero) / 2)
        return "test", min(zero + QUANTIZER_FINE_MV, (zero + high[0]) / 2)

    # ONE SIDE
    # direction +1: every test so far lies below the trip point
    direction = 1 if low else -1
    side = sorted(below if low else above, key=lambda test: direction * test[0])
    nearest = side[-1][0]
    end = ideal + direction * window
    if direction * (nearest - end) >= 0:
        raise ParameterError(f"trip point beyond {end:g} mV, outside the window of {ideal:g} mV")
    guess = latch_zero(side[-2][::2], side[-1][::2], bracketing=False) if len(side) > 1 else None
    push = QUANTIZER_FINE_MV
    if guess is None and len(side) == 1 and math.isfinite(preamp_zero):
        guess, push = preamp_zero, QUANTIZER_PUSH_MV
    if guess is None:
        guess, push = nearest + direction * max(QUANTIZER_PUSH_MV, abs(end - nearest) / 2), QUANTIZER_PUSH_MV
    level = max(direction * guess, direction * nearest) + push
    return "test", direction * min(level, direction * end)


def pass_plan(levels, testing):
    """(comparator index, level, tested) of each cycle of a pass that tests the comparators in
    testing, each at its entry of levels.

    Comparator 1 opens a pass, and every other tested comparator follows a cycle of the comparator
    below it at its own entry of levels. Its trip point depends on the decisions of the cycle
    before, by about 0.2 mV, and on nothing earlier."""
    plan = []
    for index in sorted(testing):
        if index > 0 and (not plan or plan[-1][0] != index - 1):
            plan.append((index - 1, levels[index - 1], False))
        plan.append((index, levels[index], True))
    return plan


def search_trip_points(env, folder):
    """Trip points (mV of u) of comparators 1..8, the summer gain g and the preamp common mode (mV),
    and the CPU time of all passes."""
    ideal = ideal_thresholds_mv()
    tests = [[] for _ in range(UNITS)]
    trips = [None] * UNITS
    plan = pass_plan(list(ideal), range(UNITS))
    cpu = 0.0
    lines = []
    for number in range(1, QUANTIZER_PASSES + 1):
        name = f"quantizer_{number}"
        deck, stop = quantizer_pass_deck(env, [level for _, level, _ in plan], f"{name}.txt")
        cpu += modulator.run_ngspice(env, deck, name)
        readings = quantizer_readings(Path(folder) / f"{name}.txt", [index + 1 for index, _, _ in plan],
                                      stop, env["vdd"])
        if number == 1:
            zeros = preamp_zeros(ideal, readings["preamp"])
            summer = readings
        for cycle, (index, level, tested) in enumerate(plan):
            decision = readings["decision"][cycle]
            if tested:
                tests[index].append((level, decision, readings["readout"][cycle]))
            lines.append(f"pass {number} cycle {cycle} comparator {index + 1} level_mv {level:.4f} "
                         f"decision {decision}" + ("" if tested else " history"))
        (Path(folder) / "quantizer_search.txt").write_text("\n".join(lines) + "\n")

        # NEXT PASS
        # a comparator that is done stays at its trip point where it opens the cycle of the next one
        levels = list(trips)
        for index in range(UNITS):
            if trips[index] is None:
                kind, value = trip_search(tests[index], ideal[index], zeros[index])
                levels[index] = value
                if kind == "trip":
                    trips[index] = value
        testing = [index for index in range(UNITS) if trips[index] is None]
        if not testing:
            break
        plan = pass_plan(levels, testing)
    else:
        raise ParameterError(f"comparators {[index + 1 for index in testing]} not bracketed within "
                             f"{QUANTIZER_PASSES} passes")
    lines += [f"trip{index + 1}_mv = {value:.4f}" for index, value in enumerate(trips)]
    (Path(folder) / "quantizer_search.txt").write_text("\n".join(lines) + "\n")

    span = summer["u"][UNITS - 1] - summer["u"][0]
    g = (summer["y"][UNITS - 1] - summer["y"][0]) / span
    return np.array(trips), float(g), 1000 * summer["common_mode"], cpu


def unit_weights(log):
    """Relative DAC unit weights of each side, mean 1, from the readings of the dac_weights deck."""
    try:
        end_of_p1, end_of_p2, vref = dac_weights.read_log(Path(log))
    except (OSError, ValueError) as error:
        raise ParameterError(f"{log}: {error}") from None
    return weights_from(end_of_p1, end_of_p2, vref, log)


def weights_from(end_of_p1, end_of_p2, vref, log):
    """Relative unit weights from readings in the form of dac_weights.read_log."""
    first = dac_weights.FIRST_CYCLE
    if (any(j not in end_of_p1 for j in range(first, first + UNITS + 1))
            or any(j not in end_of_p2 for j in range(first, first + UNITS)) or len(vref) != 2):
        raise ParameterError(f"{log}: unit weight readings missing")
    charge_p, charge_n, x1_step = dac_weights.side_charges(end_of_p1, end_of_p2)
    if not all(np.all(np.isfinite(values)) for values in (charge_p, charge_n, x1_step)):
        raise ParameterError(f"{log}: a unit weight reading is not a number")
    if np.max(np.abs(x1_step)) > dac_weights.LARGEST_DRIFT:
        raise ParameterError(f"{log}: x1 did not stay balanced")

    # a selected unit moves the p side down and the n side up by Vref Cu / Cf1
    unit_step = (vref["vref_p"] - vref["vref_n"]) / dac_weights.UNITS_IN_CF1
    weight_p = 1 - (charge_p - np.mean(charge_p)) / unit_step
    weight_n = 1 + (charge_n - np.mean(charge_n)) / unit_step
    return [float(value) for value in weight_p], [float(value) for value in weight_n]


# DECKS

def deck_start(env, title, levels):
    """Title, kit header, the cells' netlist and the named levels above them."""
    wanted = [path for path in modulator.level_files(env["netlist"]) if path.name in levels]
    return [title, f".include {env['header']}", f".include {env['netlist']}"] + \
        [f".include {path}" for path in wanted]


def reused_deck(env, bench, title, levels, edits=None):
    """A project deck with its includes replaced by the header, the netlist and its levels.

    edits maps whole lines of the deck to their replacement, or to None to drop them; a line that
    the deck no longer holds voids the run."""
    text = (ROOT / "benches" / bench).read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include circuits/")]
    for old, new in (edits or {}).items():
        if body.count(old) != 1:
            raise ParameterError(f"benches/{bench} no longer holds the line '{old}' once")
        index = body.index(old)
        if new is None:
            del body[index]
        else:
            body[index] = new
    return deck_start(env, title, levels) + body


def supply_lines(env):
    lines = [f"vdd vdd 0 {env['vdd']}"]
    for name, value in (("vrefp", env["vrefp"]), ("vrefn", env["vrefn"]), ("vcm", env["vcm"])):
        lines += [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 50", f"c{name} {name} 0 1n"]
    lines += ["xbias vcm vcmi ib_int1 ib_int2 ib_quant vdd 0 bias", "rquant ib_quant 0 10k"]
    return lines


# The operating point cannot see either SC CMFB, so the cmfb nodes start from the dac_gain deck's
# fits over the corner supplies, and floating nodes get 10 Gohm (benches/dac_weights.sp says why).
INITIAL_STATE = [
    ".option rshunt=1e10",
    ".ic v(x1p)={vcm} v(x1n)={vcm} v(xi.vgp)=0.25 v(xi.vgn)=0.25 "
    "v(xi.cmfb)={0.6877 + 1.125*(vdd - 1.2) + 0.113*(vdd - 1.2)**2}",
    ".ic v(x2p)={vcm} v(x2n)={vcm} v(xint2.gp)=0.25 v(xint2.gn)=0.25 "
    "v(xint2.cmfb)={0.679 + 1.44*(vdd - 1.2)}",
]
INT1_PORTS = ("inp inn vrefp vrefn vcm vcmi sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 x1p x1n "
              "p1 p1b p1d p1db p2 p2b p2d p2db ib_int1 vdd 0 int1")
INT1_LEVELS = ("int1_network.sp", "int1.sp", "int2.sp")


def pwl(values, offset_ns=CHANGE_NS):
    """PWL text holding values[m] from offset_ns after cycle m's p1 rise (before it if negative) until
    the next change. A cycle that keeps the value adds no corner, since every corner is a breakpoint
    that costs the run time points."""
    points = [f"0 {values[0]:.6g}"]
    for cycle in range(1, len(values)):
        if values[cycle] == values[cycle - 1]:
            continue
        when = modulator.START + cycle * modulator.PERIOD + offset_ns * 1e-9
        points += [f"{when:.6e} {values[cycle - 1]:.6g}", f"{when + EDGE_NS * 1e-9:.6e} {values[cycle]:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def integrator_deck(env, steps, weight_cycles, record="integrators.txt"):
    """The integrator steps (code, u), then the unit-weight cycles (selection, u)."""
    vdd, vcm = env["vdd"], env["vcm"]
    selections = [thermometer(code) for code, _ in steps] + [selection for selection, _ in weight_cycles]
    inputs = [u for _, u in steps] + [u for _, u in weight_cycles]
    # the run ends after the last cycle's p1 reading
    stop = modulator.START + (len(selections) - 1) * modulator.PERIOD + (WEIGHT_P1_NS + 7) * 1e-9
    lines = deck_start(env, "* tailorsigma model blocks, int1 and int2 steps and DAC unit weights",
                       INT1_LEVELS)
    lines += ["", "* SUPPLY, REFERENCES AND BIAS"] + supply_lines(env)
    lines += ["", "* INPUT",
              f"vinp inp_src 0 {pwl([vcm + u / 2 for u in inputs], INPUT_CHANGE_NS)}",
              "rinp inp_src inp 500",
              f"vinn inn_src 0 {pwl([vcm - u / 2 for u in inputs], INPUT_CHANGE_NS)}",
              "rinn inn_src inn 500",
              "", "* SELECTION"]
    for unit in range(UNITS):
        levels = [vdd * selection[unit] for selection in selections]
        lines += [f"vs{unit} s{unit} 0 {pwl(levels)}",
                  f"rs{unit} s{unit} sel{unit} 100"]

    # the unit weights come from this run too, so the model's weights and fits share one draw
    # no latch here, so the breakpoints of pl are left out
    clocks = [line for line in modulator.clock_lines(vdd) if not line.startswith(("vpl ", "rpl "))]
    lines += ["", "* CLOCKS"] + clocks
    lines += [f"xb{name} {name} {name}_buf {name}b_buf vdd 0 clkbuf" for name in ("p1", "p1d", "p2", "p2d")]
    phases = " ".join(f"{name}_buf {name}b_buf" for name in ("p1", "p1d", "p2", "p2d"))
    ports = INT1_PORTS.replace("p1 p1b p1d p1db p2 p2b p2d p2db", phases)
    lines += ["", "* DEVICE UNDER TEST", f"xi {ports}",
              "", "* LOAD",
              f"xint2 x1p x1n x2p x2n vcm vcmi {phases} ib_int2 vdd 0 int2",
              f"xsum inp inn x1p x1n x2p x2n yp yn vcm vcmq {phases} vdd 0 summer",
              "vcq vcmq_src 0 0.38", "rcq vcmq_src vcmq 1k", "ccq vcmq 0 10p",
              "cyp yp 0 0.3p", "cyn yn 0 0.3p", ""]
    lines += INITIAL_STATE
    saved = ("v(x1p) v(x1n) v(x2p) v(x2n) v(yp) v(yn) v(inp) v(inn) "
             "v(xi.vgp) v(xi.vgn) v(vcmi) v(vrefp) v(vrefn)")
    # Trapezoidal steps with a looser charge tolerance take a third less CPU time; at ff_hot the
    # held-input drifts of x1 agree with gear at reltol=1e-4 within 1.3 uV a cycle. The edges set
    # the step, so a largest step of LARGEST_STEP_NS only thins the quiet parts of each phase, and
    # the fitted errors agree with a 0.5 ns step within 3 uV at tt, ss_cold and ff_hot. A looser
    # chgtol or reltol moves them by 17 uV or more (doc/notes/model_integrator_run_time.md).
    lines += [".options klu method=trap chgtol=1e-13",
              f".save {saved}", ".control", f"tran 0.1n {stop:.6e} 0 {LARGEST_STEP_NS:g}n",
              f"wrdata {record} {saved}", ".endc", ".end"]
    return lines


def integrator_readings(path, count):
    """x1, x2, u and the summing node of cycles 0..count, read late in each p1."""
    try:
        data = cycles.read_wrdata(path)
        starts = modulator.START + modulator.PERIOD * np.arange(count + 1)

        def at(node, offset_ns):
            return cycles.sample(data["time"], data[f"v({node}p)"], starts + offset_ns * 1e-9) - \
                cycles.sample(data["time"], data[f"v({node}n)"], starts + offset_ns * 1e-9)

        return {"x1": at("x1", modulator.X_SAMPLE_NS), "x2": at("x2", modulator.X_SAMPLE_NS),
                "u": at("in", modulator.X_SAMPLE_NS), "summing": at("y", modulator.SUMMING_SAMPLE_NS)}
    except (cycles.RecordError, KeyError) as error:
        raise ParameterError(f"{path}: {error}") from None


def weight_readings(path, first):
    """end_of_p1, end_of_p2 and vref in the form of dac_weights.read_log, from the record.

    Cycle first of the record is read as the dac_weights deck's FIRST_CYCLE; vref is the mean
    of each reference from the start of cycle first to its last p1 reading."""
    try:
        data = cycles.read_wrdata(path)
        time = data["time"]
        start = modulator.START + modulator.PERIOD * np.arange(first, first + UNITS + 1)
        p1 = start + WEIGHT_P1_NS * 1e-9
        p2 = start[:-1] + WEIGHT_P2_NS * 1e-9
        if time[-1] < p1[-1]:
            raise cycles.RecordError("the record ends before the last unit-weight reading")

        def at(node, when):
            return cycles.sample(time, data[f"v({node})"], when)

        in_p1 = np.column_stack([at(node, p1) for node in ("x1p", "x1n", "xi.vgp", "xi.vgn", "vcmi")])
        in_p2 = np.column_stack([at(node, p2) for node in ("xi.vgp", "xi.vgn")])
        window = (time >= start[0]) & (time <= p1[-1])
        if np.count_nonzero(window) < 2:
            raise cycles.RecordError("no points in the unit-weight cycles")
        span = time[window][-1] - time[window][0]
        steps = np.diff(time[window])

        def mean(values):
            return float(np.sum(steps * (values[1:] + values[:-1]) / 2) / span)

        vref = {name: mean(data[f"v({node})"][window]) for name, node in (("vref_p", "vrefp"), ("vref_n", "vrefn"))}
    except (cycles.RecordError, KeyError) as error:
        raise ParameterError(f"{path}: {error}") from None
    key = dac_weights.FIRST_CYCLE
    end_of_p1 = {key + index: [float(value) for value in row] for index, row in enumerate(in_p1)}
    end_of_p2 = {key + index: [float(value) for value in row] for index, row in enumerate(in_p2)}
    return end_of_p1, end_of_p2, vref


def probe_nodes(netlist):
    """Names of int1's top-plate and bottom-plate nets: flat in an extracted netlist, else nested."""
    if "xnetwork_topp" in Path(netlist).read_text():
        top = "xi.xnetwork_top{side}"
        bottom = "xi.xnetwork_xdac_xu{unit}_bot{side}"
    else:
        top = "xi.xnetwork.top{side}"
        bottom = "xi.xnetwork.xdac.xu{unit}.bot{side}"
    return top, bottom


def alter_phases(held, vdd):
    """alter lines that close the switches of phase held ('p1' or 'p2') and open the other's."""
    lines = []
    for phase in ("p1", "p2"):
        on = vdd if phase == held else 0
        for name, level in ((phase, on), (f"{phase}b", vdd - on), (f"{phase}d", on), (f"{phase}db", vdd - on)):
            lines.append(f"alter v{name} dc = {level}")
    return lines


def noise_deck(env, rshunt=NOISE_STARTS[0]):
    vdd, vcm = env["vdd"], env["vcm"]
    top, bottom = probe_nodes(env["netlist"])

    def across(side):
        bottoms = " + ".join(f"v({bottom.format(unit=unit, side=side)})" for unit in range(UNITS))
        return f"(v({top.format(side=side)}) - ({bottoms}) / {UNITS})"

    sweep = f"dec {NOISE_SWEEP[0]} {NOISE_SWEEP[1]:g} {NOISE_SWEEP[2]:g}"
    title = "* tailorsigma model blocks, int1 noise estimate with p1 and then p2 held"
    lines = deck_start(env, title, INT1_LEVELS)
    lines += ["", "* SUPPLY, REFERENCES AND BIAS"] + supply_lines(env)
    lines += ["rint2 ib_int2 0 10k", "",
              "* INPUT AT ZERO AND CODE 4",
              "* The 500 ohm sources are as noisy as the bench's, so the sampled term is the whole kT/C.",
              f"vinp inp_src 0 dc {vcm} ac 1", "rinp inp_src inp 500",
              f"vinn inn_src 0 {vcm}", "rinn inn_src inn 500",
              f"vsela sela 0 {vdd}", "vselb selb 0 0",
              "", "* PHASES",
              "* DC levels hold p1 for the first run and are altered to p2 for the second."]
    for name, level in (("p1", vdd), ("p1b", 0), ("p1d", vdd), ("p1db", 0),
                        ("p2", 0), ("p2b", vdd), ("p2d", 0), ("p2db", vdd)):
        lines += [f"v{name} {name}_src 0 {level}", f"r{name} {name}_src {name} 100"]
    lines += ["", "* DEVICE UNDER TEST",
              "xi inp inn vrefp vrefn vcm vcmi sela sela sela sela selb selb selb selb x1p x1n "
              "p1 p1b p1d p1db p2 p2b p2d p2db ib_int1 vdd 0 int1",
              "",
              "* DC PATHS",
              "* Each virtual ground follows its output less vcm - vcmi through an inductor, and cmfb",
              "* follows the output common mode plus vbload - vcm, as the SC CMFB settles it. The",
              "* inductors close both loops at DC and are open at every noise frequency. Sources that",
              "* follow vcmi and vbload, rather than levels altered after a first operating point,",
              "* let the operating point converge at ss_cold.",
              "edrop_p x1p fb_p vcm vcmi 1", "lfb_p fb_p xi.vgp 1e9",
              "edrop_n x1n fb_n vcm vcmi 1", "lfb_n fb_n xi.vgn 1e9",
              "rsense_p x1p sense 1e7 noisy=0", "rsense_n x1n sense 1e7 noisy=0",
              "eshift shifted sense xi.vbload vcm 1", "lcm shifted xi.cmfb 1e9",
              "* The shunt on every node is noiseless; the bench chooses it (see NOISE_STARTS).",
              f".option rshunt={rshunt:g}",
              "",
              "* PROBES",
              "* Noiseless readouts that load nothing: the mean voltage across the eight sampling units",
              "* of each side, differential, and the differential voltage across Cf1.",
              f"bsampled sampled 0 v = {across('p')} - {across('n')}",
              "bheld held 0 v = (v(x1p) - v(xi.vgp)) - (v(x1n) - v(xi.vgn))",
              "",
              ".control",
              "* The p2 operating point comes first: with some mismatch draws the p1 one converges",
              "* only from there.",
              *alter_phases("p2", vdd),
              "op",
              *alter_phases("p1", vdd),
              "* each noise run leaves its spectra in the first of its two plots",
              f"noise v(sampled) vinp {sweep}",
              "setplot noise1",
              "wrdata noise_sampling.txt onoise_spectrum"]
    lines += alter_phases("p2", vdd)
    lines += ["* one point a summary keeps every generator's spectrum",
              f"noise v(held) vinp {sweep} 1",
              "setplot noise3",
              "set filetype=binary",
              "write noise_holding.raw",
              "op",
              "let x1_op = v(x1p) - v(x1n)",
              "let x1_cm_op = (v(x1p) + v(x1n)) / 2",
              "echo \"noise_op_x1 = $&x1_op\"",
              "echo \"noise_op_x1_cm = $&x1_cm_op\"",
              ".endc", ".end"]
    return lines


def spectrum(path):
    try:
        data = cycles.read_wrdata(path)
        return data["frequency"], data["onoise_spectrum"] ** 2
    except (cycles.RecordError, KeyError) as error:
        raise ParameterError(f"{path}: {error}") from None


# RUN

def noise_run(env):
    """Run the noise deck from one start after another; return its CPU time and the start used.

    The p2 operating point must hold x1 at zero and its common mode near vcm. A start whose
    operating point does not converge, or converges elsewhere, is followed by the next one. Every
    start but the last is stopped where ngspice falls back to its transient operating point,
    which in the draws that needed a second start ran for minutes and failed."""
    cpu = 0.0
    tried = []
    for start, rshunt in enumerate(NOISE_STARTS, start=1):
        last = start == len(NOISE_STARTS)
        used, failure = modulator.try_ngspice(env, noise_deck(env, rshunt), "noise",
                                              abandon=None if last else TRANSIENT_OPERATING_POINT)
        cpu += used
        if failure:
            tried.append(f"rshunt {rshunt:g}: ngspice failed")
            continue
        operating = read_named(env["dir"] / "noise.log", ["noise_op_x1", "noise_op_x1_cm"])
        if (abs(operating["noise_op_x1"]) > NOISE_OP_X1_V
                or abs(operating["noise_op_x1_cm"] - env["vcm"]) > NOISE_OP_CM_V):
            tried.append(f"rshunt {rshunt:g}: operating point off, {operating}")
            continue
        return cpu, start
    raise ParameterError(f"noise deck: no start gave an operating point ({'; '.join(tried)})")


def measure(env, folder):
    """Simulate the blocks at the corner and seed of env; return the parameters and the figures."""
    env = dict(env, dir=Path(folder))
    vref = env["vrefp"] - env["vrefn"]
    figures = {}
    params = {"vref": vref}

    # SIMULATIONS
    # The walk with the unit-weight cycles, the held levels, the trip point search and the noise
    # deck do not depend on one another, so they run side by side, each as a one-thread ngspice
    # run in this folder. The held run goes one cycle past its last step for the last reading.
    steps = walk_sequence()
    weight_cycles = weight_sequence(vref)
    held = hold_sequence(vref)
    walk_deck = integrator_deck(env, steps, weight_cycles)
    held_deck = integrator_deck(env, held + held[-1:], [], "levels.txt")
    with ThreadPoolExecutor(max_workers=4) as pool:
        walk_run = pool.submit(modulator.run_ngspice, env, walk_deck, "integrators")
        held_run = pool.submit(modulator.run_ngspice, env, held_deck, "levels")
        search = pool.submit(search_trip_points, env, env["dir"])
        noise = pool.submit(noise_run, env)
        walk_cpu, held_cpu = walk_run.result(), held_run.result()
        trips, g, common_mode, quantizer_cpu = search.result()
        noise_cpu, noise_start = noise.result()

    # INTEGRATORS, SUMMER AND DAC UNIT WEIGHTS
    figures["cpu_integrators_s"] = walk_cpu + held_cpu
    record = env["dir"] / "integrators.txt"
    # the unit-weight cycles start after the bridge cycle and the settling ones
    first = len(steps) + 1 + len(WEIGHT_SETTLE_UNITS)
    weight_p, weight_n = weights_from(*weight_readings(record, first), record)
    for unit in range(UNITS):
        params[f"unit_p_{unit + 1}"] = weight_p[unit]
        params[f"unit_n_{unit + 1}"] = weight_n[unit]
    # the DAC rows' figures, from the same draw as the model's weights
    figures.update(dac_weights.spreads(100 * (np.array(weight_p) - 1), 100 * (np.array(weight_n) - 1)))
    weights = (np.array(weight_p) + np.array(weight_n)) / 2

    readings = integrator_readings(record, len(steps))
    held_readings = integrator_readings(env["dir"] / "levels.txt", len(held))
    fit = integrator_parameters((readings, steps), (held_readings, held), weights, vref)
    params["b1"] = fit["b1"]
    params["c"] = fit["c"]
    for i in range(4):
        params[f"int1_g{i}"] = fit["int1_g"][i]
        params[f"int2_g{i}"] = fit["int2_g"][i]
    for code in CODES:
        params[f"step_error_{code}"] = fit["step_error"][code]
    for code in HOLD_CODES:
        params[f"input_error_{code}"] = fit["input_error"][code]
    figures["int1_input_departure_uv"] = 1e6 * departure(list(fit["input_error"].values()), vref)
    figures["int1_fit_rms_uv"] = 1e6 * fit["int1_fit_rms"]
    figures["int2_fit_rms_uv"] = 1e6 * fit["int2_fit_rms"]
    figures["x1_span_mv"] = 1e3 * float(np.ptp(readings["x1"]))
    figures["x2_span_mv"] = 1e3 * float(np.ptp(readings["x2"]))
    figures["x2_span_held_mv"] = 1e3 * float(np.ptp(held_readings["x2"]))
    measured = slice(WARM_UP_CYCLES, len(steps))
    a0, a1, a2, gain_u = summer_weights(readings["u"][measured], readings["x1"][measured],
                                        readings["x2"][measured], readings["summing"][measured])
    params.update(a0=a0, a1=a1, a2=a2)
    figures["summer_gain_u"] = gain_u

    # QUANTIZER
    figures["cpu_quantizer_s"] = quantizer_cpu
    if np.any(np.diff(trips) <= 0):
        raise ParameterError(f"trip points out of order: {trips}")
    for j in range(UNITS):
        params[f"trip_{j + 1}"] = trips[j] / 1000
    figures["quantizer_g"] = g
    # the quantizer rows' figures, from the same draw as the model's trip points
    figures["trip_error_max_mv"] = trip_error_max_mv(trips / 1000)
    figures["preamp_cm_p1_mv"] = common_mode

    # NOISE
    figures["cpu_noise_s"] = noise_cpu
    figures["noise_start"] = noise_start
    holding = noise_kinds(*read_raw(env["dir"] / "noise_holding.raw"))
    terms = noise_terms(spectrum(env["dir"] / "noise_sampling.txt"), holding, params["b1"])
    params["noise_rms_v"] = terms.pop("noise_rms_v")
    figures.update(terms)

    figures["cpu_s"] = sum(value for name, value in figures.items() if name.startswith("cpu_"))
    parameter_lines(params)
    return params, figures


def parameters(env, folder):
    """The model's parameters alone, for a bench that runs the model after its own simulation."""
    return measure(env, folder)[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", help="parameter file, default $SIGNOFF_DIR/model_params.txt")
    args = parser.parse_args()
    env = modulator.corner()
    output = Path(args.output) if args.output else env["dir"] / "model_params.txt"
    try:
        params, figures = measure(env, env["dir"])
        write_parameters(params, output)
    except ParameterError as error:
        sys.exit(f"model_blocks: {error}")
    for name, value in {**params, **figures}.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main()
