import numpy as np

FS = 3.072e6
VREF = 0.6
UNITS = 8
STEP = 2 * VREF / UNITS            # 0.15 V differential between levels


def thresholds(vref=VREF):
    """The eight comparator thresholds Vref (2k - 9)/8, k = 1..8."""
    return vref * (2 * np.arange(1, UNITS + 1) - 9) / UNITS


def code_level(code, vref=VREF):
    """Differential DAC level of code k with equal units, vref (k / 4 - 1)."""
    return vref * (code / 4 - 1)


def simulate(u, b1, c, a1, a2, vref=VREF):
    """Ideal CIFF loop with delaying integrators, returning x1, x2, y, v and k per sample.

    x1[n] and x2[n] are the integrator outputs that the summer reads in cycle n.
    """
    u = np.asarray(u, dtype=float)
    count = len(u)
    x1 = np.zeros(count)
    x2 = np.zeros(count)
    y = np.zeros(count)
    v = np.zeros(count)
    k = np.zeros(count, dtype=int)
    state1 = 0.0
    state2 = 0.0
    levels = thresholds(vref)

    for n in range(count):
        x1[n] = state1
        x2[n] = state2
        y[n] = u[n] + a1 * state1 + a2 * state2
        k[n] = np.count_nonzero(y[n] > levels)
        v[n] = code_level(k[n], vref)
        state2 = state2 + c * state1
        state1 = state1 + b1 * (u[n] - v[n])

    return {"x1": x1, "x2": x2, "y": y, "v": v, "k": k}


def sine(amplitude, tone_bin, count, fs=FS):
    """Coherent sine of the given peak amplitude in volts, at tone_bin of a count-point record."""
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / count), tone_bin * fs / count


def linear_response(b1, c, a1, a2, count=16):
    """Impulse responses of the loop with the quantizer replaced by v = y + e.

    Returns (stf, ntf): the response of v to an impulse in u with e = 0, and to an impulse in e
    with u = 0. The loop equations are stepped exactly as in simulate().
    """
    responses = []
    for source in ("u", "e"):
        state1 = 0.0
        state2 = 0.0
        out = np.zeros(count)
        for n in range(count):
            u = 1.0 if (source == "u" and n == 0) else 0.0
            e = 1.0 if (source == "e" and n == 0) else 0.0
            y = u + a1 * state1 + a2 * state2
            out[n] = y + e
            state2 = state2 + c * state1
            state1 = state1 + b1 * (u - out[n])
        responses.append(out)
    return responses[0], responses[1]
