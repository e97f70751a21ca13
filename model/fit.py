"""Fits and readers for the real-number model's characterisation."""

import math

BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
ZERO_C = 273.15                     # K


class FitError(Exception):
    pass


# READING SIMULATOR OUTPUT

def numbers(fields, width, where):
    """The fields of one output line as finite floats, or a FitError naming the line."""
    if len(fields) != width:
        raise FitError(f"{where}: {len(fields)} fields, expected {width}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise FitError(f"{where}: {error}") from error
    if not all(math.isfinite(value) for value in values):
        raise FitError(f"{where}: value is not finite")
    return values


def read_wrdata(path, names, rows=None):
    """Columns of an ngspice wrdata file written as `wrdata FILE v1 v2 ...`.

    Every vector comes with its own copy of the sweep, so a line holds 2 * len(names)
    numbers. Returns {"sweep": [...], name: [...]}, and fails on a missing file, a
    short or garbled line, a sweep that differs between vectors, or a wrong row count.
    A transient has no fixed count, so rows=None takes any number of rows but none."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}") from error

    width = 2 * len(names)
    table = {"sweep": []}
    table.update({name: [] for name in names})
    for number, line in enumerate(lines, 1):
        values = numbers(line.split(), width, f"{path}:{number}")
        sweep = values[0::2]
        if max(sweep) - min(sweep) > 1e-9 * max(1.0, abs(sweep[0])):
            raise FitError(f"{path}:{number}: the sweep differs between vectors")
        table["sweep"].append(sweep[0])
        for name, value in zip(names, values[1::2]):
            table[name].append(value)

    if rows is None and not table["sweep"]:
        raise FitError(f"{path}: no rows")
    if rows is not None and len(table["sweep"]) != rows:
        raise FitError(f"{path}: {len(table['sweep'])} rows, expected {rows}")
    return table


def settling_time(times, values, band, start, hold):
    """Time from start after which values stay within band of their last value.

    The last hold seconds must lie within the band, or the waveform has not settled and
    the call fails, as it does on unequal lengths, a time axis that does not rise, or
    a start outside the run."""
    if len(times) != len(values) or len(times) < 2:
        raise FitError("a waveform needs equal time and value columns of two points or more")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise FitError("the time axis does not rise")
    if not times[0] <= start < times[-1] - hold:
        raise FitError(f"start {start:g} s leaves no {hold:g} s hold inside the run")
    final = values[-1]
    last_out = start
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_out = time
    if last_out > times[-1] - hold:
        raise FitError(f"still outside {band:g} of its final value {times[-1] - last_out:g} s before the end")
    return last_out - start


def check_sweep(sweep, expected, what):
    if len(sweep) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(sweep, expected)):
        raise FitError(f"{what}: sweep points differ from the planned grid")


# LINEAR LEAST SQUARES

def least_squares(columns, values):
    """Coefficients c minimising |sum_j c_j * columns[j] - values|, by Householder QR.

    Each column is scaled to unit length first, since t and t^2 differ by orders of
    magnitude. Fails when the columns are rank deficient or the lengths differ."""
    count = len(values)
    width = len(columns)
    if width == 0 or count < width:
        raise FitError(f"{count} points cannot fix {width} coefficients")
    if any(len(column) != count for column in columns):
        raise FitError("columns and values differ in length")

    scales = []
    for column in columns:
        norm = math.sqrt(sum(x * x for x in column))
        if norm == 0.0:
            raise FitError("a basis column is zero")
        scales.append(norm)
    matrix = [[columns[j][i] / scales[j] for j in range(width)] for i in range(count)]
    rhs = list(values)

    for k in range(width):
        norm = math.sqrt(sum(matrix[i][k] ** 2 for i in range(k, count)))
        if norm < 1e-10:
            raise FitError("basis columns are linearly dependent")
        alpha = -norm if matrix[k][k] >= 0 else norm
        vector = [0.0] * count
        vector[k] = matrix[k][k] - alpha
        for i in range(k + 1, count):
            vector[i] = matrix[i][k]
        length = sum(v * v for v in vector[k:])
        for j in range(k, width):
            dot = sum(vector[i] * matrix[i][j] for i in range(k, count))
            for i in range(k, count):
                matrix[i][j] -= 2.0 * dot / length * vector[i]
        dot = sum(vector[i] * rhs[i] for i in range(k, count))
        for i in range(k, count):
            rhs[i] -= 2.0 * dot / length * vector[i]

    solution = [0.0] * width
    for k in reversed(range(width)):
        partial = rhs[k] - sum(matrix[k][j] * solution[j] for j in range(k + 1, width))
        solution[k] = partial / matrix[k][k]
    return [value / scale for value, scale in zip(solution, scales)]


def residual(columns, values, coefficients):
    """Largest |fit - value| over the points."""
    worst = 0.0
    for i, value in enumerate(values):
        fitted = sum(c * column[i] for c, column in zip(coefficients, columns))
        worst = max(worst, abs(fitted - value))
    return worst


# BLOCK TERMS

def fit_temperature(temps, values, t0):
    """Q(T) = q0 + qt * (T - t0) + qt2 * (T - t0)^2 over a temperature sweep."""
    t = [temp - t0 for temp in temps]
    columns = [[1.0] * len(t), t, [x * x for x in t]]
    coefficients = least_squares(columns, values)
    return coefficients, residual(columns, values, coefficients)


def fit_supply(temps, supplies, deltas, t0, vdd0):
    """Q(T, vdd) - Q(T, vdd0) = (s + st * t + st2 * t^2) * dv + (ss + sst * t + sst2 * t^2) * dv^2,
    with t = T - t0 and dv = vdd - vdd0."""
    dv = [vdd - vdd0 for vdd in supplies]
    t = [temp - t0 for temp in temps]
    columns = [[x ** k * d ** n for x, d in zip(t, dv)] for n in (1, 2) for k in (0, 1, 2)]
    coefficients = least_squares(columns, deltas)
    return coefficients, residual(columns, deltas, coefficients)


def veb_curvature(temp, t0):
    """VT * ln(T / T0), in volts, with both temperatures in C."""
    kelvin = temp + ZERO_C
    return BOLTZMANN_OVER_Q * kelvin * math.log(kelvin / (t0 + ZERO_C))


def fit_veb(temps, veb, t0):
    """VEB(T) = veb0 - slope * (T - t0) - eta * VT * ln(T / T0)."""
    columns = [[1.0] * len(temps), [-(temp - t0) for temp in temps],
               [-veb_curvature(temp, t0) for temp in temps]]
    coefficients = least_squares(columns, veb)
    return coefficients, residual(columns, veb, coefficients)


# COMPARISON

def worst_error(keys, model, reference):
    """Largest |model - reference| and the key where it falls; the first such key wins a tie."""
    if not keys or len(keys) != len(model) or len(keys) != len(reference):
        raise FitError("model and reference differ in length or are empty")
    worst_value = -1.0
    worst_key = None
    for key, a, b in zip(keys, model, reference):
        if not (math.isfinite(a) and math.isfinite(b)):
            raise FitError(f"value at {key} is not finite")
        if abs(a - b) > worst_value:
            worst_value = abs(a - b)
            worst_key = key
    return worst_value, worst_key


def end_slope(temps, values):
    """Slope between the first and last points of a sweep."""
    if len(temps) < 2 or temps[-1] == temps[0]:
        raise FitError("a slope needs two distinct points")
    return (values[-1] - values[0]) / (temps[-1] - temps[0])


def read_points(text, width=8):
    """Rows of numbers from the model sweep's "point ..." lines; other lines are the simulator's own."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("point"):
            continue
        rows.append(numbers(line.split()[1:], width, f"model output line {number}"))
    if not rows:
        raise FitError("the model printed no points")
    return rows


# TWO-POINT TRIM

def trimmed_errors(temps, ratios, trim_low, trim_high, t_low=-20.0, t_high=70.0):
    """Reading minus true temperature at each point, for the straight line through the
    ratios trim_low at t_low and trim_high at t_high."""
    if len(temps) != len(ratios) or not temps:
        raise FitError("temperatures and ratios differ in length or are empty")
    if trim_high == trim_low:
        raise FitError("the two trim readings are equal")
    gain = (t_high - t_low) / (trim_high - trim_low)
    return [t_low + (ratio - trim_low) * gain - temp for temp, ratio in zip(temps, ratios)]


def two_point_error(temps, vptat, vref, t_low=-20.0, t_high=70.0):
    """Largest |reading - T| of the VPTAT/VREF ratio trimmed at t_low and t_high, and the
    temperature where it falls; both trim temperatures must be points of the sweep."""
    if not temps or len(temps) != len(vptat) or len(temps) != len(vref):
        raise FitError("temperatures, VPTAT and VREF differ in length or are empty")
    for temp in (t_low, t_high):
        if temp not in temps:
            raise FitError(f"the sweep has no point at the trim temperature {temp:g} C")
    if any(value <= 0 or not math.isfinite(value) for value in vref):
        raise FitError("VREF is not positive and finite at every point")
    ratios = [p / r for p, r in zip(vptat, vref)]
    low = ratios[temps.index(t_low)]
    high = ratios[temps.index(t_high)]
    errors = trimmed_errors(temps, ratios, low, high, t_low, t_high)
    return worst_error(temps, errors, [0.0] * len(errors))


def adc_code(vptat, vref, bits=12):
    """Code of an ideal converter with VREF as its reference, truncating and clamped."""
    full = 2 ** bits
    if vref <= 0:
        raise FitError("reference is not positive")
    return min(full - 1, max(0, math.floor(full * vptat / vref)))
