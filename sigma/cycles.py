import numpy as np

from sigma.loop import code_level, thresholds

B1, C, A1, A2 = 0.5, 1.0, 4.0, 2.0
LEVELS = 8


class RecordError(ValueError):
    """The transient record is missing, garbled or too short."""


def read_wrdata(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise RecordError(f"{path} holds {len(lines)} lines, too few for a transient")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def sample(time, values, instants):
    """Values at the given instants, by linear interpolation; instants must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise RecordError(f"sample at {instants.max():.4g} s lies outside the record "
                          f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return np.interp(instants, time, values)


def bits(levels, vdd):
    """Logic value of sampled node voltages, with the threshold at vdd/2."""
    return (np.asarray(levels) > vdd / 2).astype(int)


def quantize(y, vref):
    """Number of the eight thresholds Vref (2j - 9)/8, j = 1..8, that y exceeds."""
    return (np.asarray(y)[:, None] > thresholds(vref)[None, :]).sum(axis=1)


def threshold_distance(y, vref):
    return np.abs(np.asarray(y)[:, None] - thresholds(vref)[None, :]).min(axis=1)


def fit_gain(target, regressor):
    """Least-squares gain g and offset e of target = g regressor + e, or None where undetermined."""
    regressor = np.asarray(regressor, dtype=float)
    if np.std(regressor) < 1e-6:
        return None
    design = np.column_stack([regressor, np.ones_like(regressor)])
    (gain, _), *_ = np.linalg.lstsq(design, np.asarray(target, dtype=float), rcond=None)
    return gain


def figures(u, x1, x2, summing, code, selections, vref, vin_fs, first, count, guard=0.025):
    """Figures of the cycles first .. first+count-1, checked against the loop equations
    x1[n+1] = x1[n] + b1 (u - v[n]), x2[n+1] = x2[n] + c x1[n], k[n] = quantize(u + a1 x1 + a2 x2).

    u is the differential input (V), x1 and x2 the differential integrator outputs sampled in
    each cycle's p1 (count + 1 samples from first on), code the decided level k of each cycle,
    selections an array (cycles, 8) of the DAC unit selections in each cycle's p2.
    """
    x1 = np.asarray(x1, dtype=float)
    x2 = np.asarray(x2, dtype=float)
    code = np.asarray(code)
    selections = np.asarray(selections)
    if len(x1) < first + count + 1 or len(x2) < first + count + 1:
        raise RecordError("integrator samples end before the record does")
    summing = np.asarray(summing, dtype=float)
    if min(len(code), len(selections), len(summing)) < first + count:
        raise RecordError("codes end before the record does")
    if code.min() < 0 or code.max() > LEVELS:
        raise RecordError(f"code outside 0..{LEVELS}")

    window = slice(first, first + count)
    k = code[window]
    v = code_level(k, vref)
    x1_now, x1_next = x1[window], x1[first + 1:first + count + 1]
    x2_now, x2_next = x2[window], x2[first + 1:first + count + 1]

    result = {}
    mean_code = k.mean()
    result["mean_code"] = mean_code
    result["error_pct"] = 100 * abs(mean_code / 4 - 1 - vin_fs)
    # A record of count cycles resolves the mean only to (x1[N] - x1[0]) / (b1 count); adding that
    # term back leaves the input-referred error of the integrator itself.
    drift = (x1[first + count] - x1[first]) / (B1 * count)
    result["end_corrected_pct"] = 100 * abs(v.mean() + drift - u) / vref
    result["x1_rms_mv"] = 1000 * np.std(x1_now)
    result["x2_rms_mv"] = 1000 * np.std(x2_now)
    result["code_changes"] = int(np.count_nonzero(np.diff(k)))

    # integrator updates, where the record moves enough to tell the gain
    b1_fit = fit_gain(x1_next - x1_now, u - v)
    if b1_fit is not None:
        result["b1_error_pct"] = 100 * abs(b1_fit / B1 - 1)
    c_fit = fit_gain(x2_next - x2_now, x1_now)
    if c_fit is not None and np.std(x1_now) > 0.002:
        result["c_error_pct"] = 100 * abs(c_fit / C - 1)

    # feed-forward weights, from the summing node against both integrator outputs
    design = np.column_stack([x1_now, x2_now, np.ones(count)])
    if np.std(x1_now) > 0.002 and np.std(x2_now) > 0.002 and np.linalg.cond(design) < 1e3:
        (weight1, weight2, _), *_ = np.linalg.lstsq(design, summing[window], rcond=None)
        result["summer_gain"] = weight1 / A1
        result["a2_ratio_error_pct"] = 100 * abs((weight2 / weight1) / (A2 / A1) - 1)

    # quantizer decisions against the feed-forward sum, away from the thresholds
    y = u + A1 * x1_now + A2 * x2_now
    clear = threshold_distance(y, vref) > guard
    result["decisions_checked"] = int(np.count_nonzero(clear))
    result["decision_errors"] = int(np.count_nonzero(quantize(y[clear], vref) != k[clear]))

    # DAC unit use, which DWA keeps within one of each other
    per_unit = selections[window].sum(axis=0)
    result["selection_errors"] = int(np.count_nonzero(selections[window].sum(axis=1) != k))
    result["unit_spread"] = int(per_unit.max() - per_unit.min())
    return result
