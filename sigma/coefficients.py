import argparse
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial as poly

from sigma import loop, spectrum

TARGET_NTF = np.array([1.0, -2.0, 1.0])    # (1 - z^-1)^2, powers of z^-1 ascending
RUNAWAY = 10                                # states past this many bounds count as unstable
BOLTZMANN = 1.380649e-23
OSR = 64
NOISE_FACTOR = 12                           # two sides, two phases, OTA excess of 3
INT2_NOISE = 1.5e-11                        # V^2 in band, budget
FLICKER_NOISE = 3e-10                       # V^2 in band, budget for OTA1


# LOOP ALGEBRA
# Polynomials are in z^-1, lowest power first. A delaying integrator is z^-1 / (1 - z^-1).
def loop_polynomials(b1, c, a1, a2, a0=1.0):
    """NTF and STF of the CIFF loop as (numerator, denominator) pairs of three coefficients.

    y = a0 u + H (u - v) with H = a1 b1 I + a2 b1 c I^2, and v = y + e, so
    NTF = 1 / (1 + H) and STF = (a0 + H) / (1 + H).
    """
    def padded(polynomial):
        return np.pad(polynomial, (0, 3 - len(polynomial)))

    integrator_den = np.array([1.0, -1.0])
    common = padded(poly.polymul(integrator_den, integrator_den))
    h_num = (a1 * b1 * padded(poly.polymul([0.0, 1.0], integrator_den))
             + a2 * b1 * c * np.array([0.0, 0.0, 1.0]))
    denominator = common + h_num
    return (common, denominator), (a0 * common + h_num, denominator)


def derive(b1, c, target=TARGET_NTF):
    """a1 and a2 that give an FIR NTF equal to the target, for chosen b1 and c.

    The NTF zeros are the integrator poles, and its denominator is linear in a1 and a2, so the
    two gains follow from setting that denominator to 1.
    """
    (zeros, base), _ = loop_polynomials(b1, c, 0.0, 0.0)
    if not np.allclose(zeros, target):
        raise ValueError("the target NTF zeros must be the two integrator poles at z = 1")
    (_, with_a1), _ = loop_polynomials(b1, c, 1.0, 0.0)
    (_, with_a2), _ = loop_polynomials(b1, c, 0.0, 1.0)
    columns = np.column_stack([with_a1 - base, with_a2 - base])
    wanted = np.zeros(len(base))
    wanted[0] = 1.0
    solution = np.linalg.lstsq(columns, wanted - base, rcond=None)[0]
    if not np.allclose(base + columns @ solution, wanted):
        raise ValueError("no a1, a2 give an FIR NTF")
    a1, a2 = solution
    return {"b1": b1, "c": c, "a1": float(a1), "a2": float(a2)}


def ntf_error(b1, c, a1, a2, count=16):
    """Largest deviation of the stepped loop's impulse responses from the target NTF and STF = 1."""
    stf, ntf = loop.linear_response(b1, c, a1, a2, count)
    wanted_ntf = np.zeros(count)
    wanted_ntf[:len(TARGET_NTF)] = TARGET_NTF
    wanted_stf = np.zeros(count)
    wanted_stf[0] = 1.0
    return max(np.abs(ntf - wanted_ntf).max(), np.abs(stf - wanted_stf).max())


# SWING AND STABLE RANGE
def state_bounds(coefficients):
    """Peak |x1| and |x2| from the quantization error alone, with |e| <= STEP / 2.

    With STF = 1, x1 = -b1 z^-1 (1 - z^-1) e and x2 = -b1 c z^-2 e.
    """
    half_step = loop.STEP / 2
    return 2 * coefficients["b1"] * half_step, coefficients["b1"] * coefficients["c"] * half_step


def is_stable(amplitude, coefficients, count, tone_bin):
    u, _ = loop.sine(amplitude, tone_bin, count)
    states = loop.simulate(u, coefficients["b1"], coefficients["c"], coefficients["a1"],
                           coefficients["a2"])
    x1_bound, x2_bound = state_bounds(coefficients)
    return (np.abs(states["x1"]).max() <= RUNAWAY * x1_bound
            and np.abs(states["x2"]).max() <= RUNAWAY * x2_bound)


def overloads(amplitude, coefficients, count, tone_bin):
    u, _ = loop.sine(amplitude, tone_bin, count)
    states = loop.simulate(u, coefficients["b1"], coefficients["c"], coefficients["a1"],
                           coefficients["a2"])
    return np.abs(states["y"] - states["v"]).max() > loop.STEP / 2 + 1e-12


def largest_passing(passes, start=0.5, stop=1.5, coarse=0.05, fine=0.005):
    """Largest fraction of full scale below which every swept point passes, coarse then fine."""
    last = None
    for fraction in np.arange(start, stop + coarse / 2, coarse):
        if not passes(fraction * loop.VREF):
            break
        last = fraction
    if last is None:
        raise RuntimeError(f"the sweep fails already at {start} of full scale")
    for fraction in np.arange(last + fine, last + coarse - fine / 2, fine):
        if not passes(fraction * loop.VREF):
            break
        last = fraction
    return float(last)


# NOISE BUDGET
def thermal_noise(cs, temp_c, osr=OSR):
    """In-band kT/C and OTA noise of int1, differential, in V^2."""
    return NOISE_FACTOR * BOLTZMANN * (temp_c + 273.15) / (osr * cs)


def full_scale_power(vref=loop.VREF):
    return vref ** 2 / 2


# HISTOGRAMS
def histogram(values, bound, name, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.0, 2.6), dpi=100)
    axes.hist(values * 1e3, bins=80, color="0.35")
    for edge in (-bound, bound):
        axes.axvline(edge * 1e3, color="tab:red", linewidth=1, linestyle="--")
    axes.set_xlabel(f"{name} (mV, differential)")
    axes.set_ylabel("samples")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sigma.coefficients")
    parser.add_argument("--b1", type=float, default=0.5)
    parser.add_argument("--c", type=float, default=1.0)
    parser.add_argument("--samples", type=int, default=2 ** 16)
    parser.add_argument("--tone-bin", type=int, default=65)
    parser.add_argument("--level-db", type=float, default=-3.0)
    parser.add_argument("--images", default="doc/img")
    parser.add_argument("--cs", type=float, default=2.7e-12, help="int1 Cs at the noise corner")
    parser.add_argument("--temp", type=float, default=85.0, help="noise corner temperature, C")
    parser.add_argument("--no-sweep", action="store_true")
    arguments = parser.parse_args(argv)

    coefficients = derive(arguments.b1, arguments.c)
    error = ntf_error(coefficients["b1"], coefficients["c"], coefficients["a1"], coefficients["a2"])
    if error > 1e-12:
        raise SystemExit(f"derived coefficients miss the target NTF by {error:g}")

    amplitude = loop.VREF * 10 ** (arguments.level_db / 20)
    u, frequency = loop.sine(amplitude, arguments.tone_bin, arguments.samples)
    states = loop.simulate(u, coefficients["b1"], coefficients["c"], coefficients["a1"],
                           coefficients["a2"])
    sndr = spectrum.sndr_db(states["v"], frequency, loop.FS, arguments.samples)

    x1_bound, x2_bound = state_bounds(coefficients)
    images = Path(arguments.images)
    images.mkdir(parents=True, exist_ok=True)
    histogram(states["x1"], x1_bound, "x1", images / "histogram_x1.png")
    histogram(states["x2"], x2_bound, "x2", images / "histogram_x2.png")
    histogram(states["y"], loop.VREF + loop.STEP / 2, "y", images / "histogram_y.png")

    for key in ("b1", "c", "a1", "a2"):
        print(f"{key} = {coefficients[key]:.6g}")
    print(f"ntf_error = {error:.3g}")
    print(f"tone_hz = {frequency:.6g}")
    print(f"amplitude_v = {amplitude:.6g}")
    print(f"peak_x1_mv = {np.abs(states['x1']).max() * 1e3:.3f}")
    print(f"peak_x2_mv = {np.abs(states['x2']).max() * 1e3:.3f}")
    print(f"peak_y_mv = {np.abs(states['y']).max() * 1e3:.3f}")
    print(f"bound_x1_mv = {x1_bound * 1e3:.3f}")
    print(f"bound_x2_mv = {x2_bound * 1e3:.3f}")
    print(f"sndr_db = {sndr:.2f}")

    quantization = amplitude ** 2 / 2 / 10 ** (sndr / 10)
    thermal = thermal_noise(arguments.cs, arguments.temp)
    total = thermal + quantization + INT2_NOISE + FLICKER_NOISE
    print(f"thermal_noise_v2 = {thermal:.4g}")
    print(f"thermal_snr_db = {10 * np.log10(full_scale_power() / thermal):.2f}")
    print(f"quantization_noise_v2 = {quantization:.4g}")
    print(f"total_noise_v2 = {total:.4g}")
    print(f"dr_estimate_db = {10 * np.log10(full_scale_power() / total):.2f}")
    print(f"sndr_estimate_db = {10 * np.log10(amplitude ** 2 / 2 / total):.2f}")

    if not arguments.no_sweep:
        count, tone = arguments.samples, arguments.tone_bin
        no_overload = largest_passing(
            lambda amplitude: not overloads(amplitude, coefficients, count, tone))
        stable = largest_passing(
            lambda amplitude: is_stable(amplitude, coefficients, count, tone))
        print(f"no_overload_fs = {no_overload:.3f}")
        print(f"no_overload_dbfs = {20 * np.log10(no_overload):.2f}")
        print(f"stable_fs = {stable:.3f}")
        print(f"stable_dbfs = {20 * np.log10(stable):.2f}")


if __name__ == "__main__":
    main()
