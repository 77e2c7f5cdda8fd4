# ==================================================================================================
# measure.py  Waveform measurements and the cutoff trim search
# ==================================================================================================

import math
from pathlib import Path

import numpy as np

# Cutoff is taken at half power (3.0103 dB) because a flat 3.000 dB drop reads a second-order
# Butterworth 0.12 % low.
HALF_POWER_DB = 10.0 * math.log10(2.0)

MAX_CUTOFF_ERROR        = 1e-3
SETTLE_TAIL             = 0.05
MIN_POINTS_PER_HARMONIC = 64
MIN_RECORD_POINTS       = 4096


class MeasureError(ValueError):
    pass


# --------------------------------------------------------------------------------------------------
# Input checks
# --------------------------------------------------------------------------------------------------

def _vector(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be a 1-D vector of at least 2 points")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains NaN or infinite values")
    return array


def _pair(xname, x, yname, y):
    x = _vector(xname, x)
    y = _vector(yname, y)
    if x.size != y.size:
        raise MeasureError(f"{xname} has {x.size} points but {yname} has {y.size}")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{xname} is not strictly increasing")
    return x, y


def _spectrum(freq, gain_db):
    freq, gain_db = _pair("freq", freq, "gain_db", gain_db)
    if freq[0] <= 0:
        raise MeasureError("freq must be positive")
    return freq, gain_db


# --------------------------------------------------------------------------------------------------
# ngspice wrdata files
# --------------------------------------------------------------------------------------------------

def read_wrdata(path, columns, single_scale=False, complex_data=False):
    """Read an ngspice wrdata file written without wr_vecnames.

    columns names the vectors in the order given to wrdata. complex_data is one flag for
    every vector or a list with one flag per vector. ngspice writes the scale as one real
    column and a complex vector as two columns (real, imaginary). Without single_scale
    every vector is preceded by its own copy of the scale.

    Returns a dict with the scale under "x" and each vector under its name.
    """
    names = list(columns)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names + ["x"])) != len(names) + 1:
        raise MeasureError("vector names must be unique and must not be 'x'")
    if isinstance(complex_data, (bool, np.bool_)):
        flags = [bool(complex_data)] * len(names)
    else:
        flags = [bool(flag) for flag in complex_data]
        if len(flags) != len(names):
            raise MeasureError(f"{len(flags)} complex flags for {len(names)} vectors")
    widths = [2 if flag else 1 for flag in flags]
    expected = 1 + sum(widths) if single_scale else sum(1 + width for width in widths)

    # parse
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"wrdata file {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number} is not numeric (is wr_vecnames set?)") from error
        if len(row) != expected:
            raise MeasureError(f"{path}:{number} has {len(row)} columns, expected {expected}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"wrdata file {path} holds no data")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} contains NaN or infinite values")

    # split
    data = {"x": table[:, 0]}
    column = 1 if single_scale else 0
    for name, width in zip(names, widths):
        if not single_scale:
            # A repeated scale that differs means the column list does not match the file.
            if not np.array_equal(table[:, column], data["x"]):
                raise MeasureError(f"{path}: scale column of {name} differs from the first")
            column += 1
        values = table[:, column:column + width]
        data[name] = values[:, 0] + 1j * values[:, 1] if width == 2 else values[:, 0]
        column += width
    return data


# --------------------------------------------------------------------------------------------------
# Frequency response
# --------------------------------------------------------------------------------------------------

def gain_at(freq, gain_db, f):
    """Gain at f, interpolated linearly in log-frequency."""
    freq, gain_db = _spectrum(freq, gain_db)
    if not (freq[0] <= f <= freq[-1]):
        raise MeasureError(f"{f:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(f), np.log10(freq), gain_db))


def cutoff(freq, gain_db, ref_freq=10e3):
    """First frequency above ref_freq where the gain falls half power below the gain at ref_freq.

    The crossing is interpolated linearly in log-frequency. A sweep too coarse for 0.1 % near
    the crossing raises (a second-order corner needs about 40 points per decade).
    """
    freq, gain_db = _spectrum(freq, gain_db)
    if freq.size < 3:
        raise MeasureError("freq needs at least 3 points")
    level = gain_at(freq, gain_db, ref_freq) - HALF_POWER_DB

    # first crossing
    below = gain_db <= level
    crossings = np.nonzero(below[1:] & ~below[:-1] & (freq[1:] > ref_freq))[0]
    if crossings.size == 0:
        raise MeasureError(f"gain never falls to {level:.3f} dB above {ref_freq:g} Hz")
    index = crossings[0]
    logf = np.log10(freq)
    fraction = (gain_db[index] - level) / (gain_db[index] - gain_db[index + 1])
    crossing = logf[index] + fraction * (logf[index + 1] - logf[index])

    # interpolation error
    # A parabola through three points near the crossing estimates the error of the line.
    first = min(index, freq.size - 3)
    window = slice(first, first + 3)
    roots = np.roots(np.polyfit(logf[window] - crossing, gain_db[window] - level, 2))
    roots = roots[np.isreal(roots)].real
    shift = np.min(np.abs(roots)) if roots.size else math.inf
    error = 10.0 ** shift - 1.0
    if error > MAX_CUTOFF_ERROR:
        raise MeasureError(f"sweep too coarse near {10 ** crossing:.4g} Hz (interpolation error "
                           f"about {100 * error:.2f} %), use more points per decade")
    return float(10.0 ** crossing)


def resonance(freq, response, ref_freq=10e3):
    """Natural frequency and Q of a second-order low-pass response.

    f0 is the first frequency above ref_freq where the phase lags 90 degrees (taken from 0 at DC,
    for a non-inverting response), and Q is |H(f0)| over |H(ref_freq)|. Both are interpolated in
    log-frequency. Returns (f0, q).
    """
    freq = _vector("freq", freq)
    try:
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError("response is not numeric") from error
    if response.shape != freq.shape:
        raise MeasureError(f"freq has {freq.size} points but response has {response.size}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("response contains zero, NaN or infinite values")
    freq, gain_db = _spectrum(freq, 20 * np.log10(np.abs(response)))
    if not (freq[0] <= ref_freq <= freq[-1]):
        raise MeasureError(f"{ref_freq:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    logf = np.log10(freq)

    # phase lag, the first point taken within half a turn of 0
    lag = -np.degrees(np.unwrap(np.angle(response)))
    past = (lag >= 90.0) & (freq > ref_freq)
    crossings = np.nonzero(past[1:] & ~past[:-1])[0]
    if crossings.size == 0:
        raise MeasureError(f"phase never lags 90 degrees above {ref_freq:g} Hz")
    index = crossings[0]
    fraction = (90.0 - lag[index]) / (lag[index + 1] - lag[index])
    log_f0 = logf[index] + fraction * (logf[index + 1] - logf[index])

    peak = float(np.interp(log_f0, logf, gain_db))
    return float(10.0 ** log_f0), 10.0 ** ((peak - gain_at(freq, gain_db, ref_freq)) / 20.0)


# --------------------------------------------------------------------------------------------------
# Transient records
# --------------------------------------------------------------------------------------------------

def harmonic_dbc(time, signal, f0, harmonic=3, periods=None, skip=0.0):
    """Level of one harmonic of a sine relative to its fundamental, in dBc.

    The last whole periods of the record are used (all of them after skip, or the last
    `periods`), resampled onto a uniform grid and analysed by a single-bin DFT.
    """
    time, signal = _pair("time", time, "signal", signal)
    if not f0 > 0:
        raise MeasureError("f0 must be positive")
    if int(harmonic) != harmonic or harmonic < 2:
        raise MeasureError("harmonic must be an integer of 2 or more")
    harmonic = int(harmonic)

    # window
    # The count is rounded up by 1 ppb so a record of exactly N periods is not read as N - 1.
    start = max(time[0], skip)
    available = math.floor((time[-1] - start) * f0 * (1 + 1e-9))
    if available < 2:
        raise MeasureError(f"record holds {available} whole periods after {start:g} s, needs 2")
    count = available if periods is None else periods
    if count != int(count) or count < 2 or count > available:
        raise MeasureError(f"periods must be 2 to {available}, got {periods}")
    count = int(count)
    span = count / f0

    # resample
    points = max(MIN_POINTS_PER_HARMONIC * harmonic * count, MIN_RECORD_POINTS)
    grid = time[-1] - span + np.arange(points) * (span / points)
    samples = np.interp(grid, time, signal)

    # single-bin DFT
    phase = 2j * np.pi * np.arange(points) / points
    fundamental = abs(np.sum(samples * np.exp(-phase * count)))
    overtone = abs(np.sum(samples * np.exp(-phase * count * harmonic)))
    if fundamental <= 1e-12 * points * np.max(np.abs(samples)):
        raise MeasureError("fundamental is zero")
    if overtone == 0:
        return -math.inf
    return 20.0 * math.log10(overtone / fundamental)


def average_power(time, voltage, current):
    """Trapezoid mean of voltage * current over the record."""
    # Positive current flows into the supply's + terminal from the circuit (ngspice i(vdd)).
    time, voltage = _pair("time", time, "voltage", voltage)
    current = _vector("current", current)
    if current.size != time.size:
        raise MeasureError(f"time has {time.size} points but current has {current.size}")
    product = voltage * current
    area = np.sum(0.5 * (product[1:] + product[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def window_mean(time, signal, start, stop):
    """Trapezoid mean of a signal from start to stop, which must lie inside the record."""
    time, signal = _pair("time", time, "signal", signal)
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s leaves the record ({time[0]:g} to "
                           f"{time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def settle_time(time, signal, t_start, tolerance=0.01):
    """Time from t_start until the signal stays within tolerance * |final| of its last sample.

    Raises when the signal is still outside the band in the last 5 % of the record after t_start.
    """
    time, signal = _pair("time", time, "signal", signal)
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    if t_start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, before t_start {t_start:g} s")
    final = signal[-1]
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is empty")
    band = tolerance * abs(final)

    # last exit from the band
    after = time >= t_start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    error = abs(signal[index] - final)
    next_error = abs(signal[index + 1] - final)
    fraction = (error - band) / (error - next_error)
    settled = time[index] + fraction * (time[index + 1] - time[index])

    if settled > time[-1] - SETTLE_TAIL * (time[-1] - t_start):
        raise MeasureError(f"signal does not settle within {tolerance:g} of {final:g}")
    return float(settled - t_start)


def settle_to(time, signal, t_start, band, final):
    """Time from t_start until the signal stays within an absolute band of a given final value.

    The final value comes from the caller, as the mean of a window well after the deadline, so
    that the last sample's own error does not set it. Raises when the signal leaves the band in
    the last 5 % of the record after t_start.
    """
    time, signal = _pair("time", time, "signal", signal)
    if not band > 0:
        raise MeasureError("band must be positive")
    if not math.isfinite(final):
        raise MeasureError("final value is not finite")
    if t_start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, before t_start {t_start:g} s")

    after = time >= t_start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    if index == time.size - 1:
        raise MeasureError(f"signal ends outside {band:g} of {final:g}")
    error = abs(signal[index] - final)
    next_error = abs(signal[index + 1] - final)
    fraction = (error - band) / (error - next_error)
    settled = time[index] + fraction * (time[index + 1] - time[index])

    if settled > time[-1] - SETTLE_TAIL * (time[-1] - t_start):
        raise MeasureError(f"signal does not settle within {band:g} of {final:g}")
    return float(settled - t_start)


def peak_after(time, signal, t_start):
    """Largest value of the signal from t_start to the end of the record."""
    time, signal = _pair("time", time, "signal", signal)
    if t_start >= time[-1]:
        raise MeasureError(f"record ends at {time[-1]:g} s, before t_start {t_start:g} s")
    return float(np.max(signal[time >= t_start]))


def crossings(time, signal, level, t_start=None):
    """Number of times the signal crosses level, either way, from t_start on."""
    time, signal = _pair("time", time, "signal", signal)
    if not math.isfinite(level):
        raise MeasureError("level is not finite")
    if t_start is not None:
        if t_start >= time[-1]:
            raise MeasureError(f"record ends at {time[-1]:g} s, before t_start {t_start:g} s")
        signal = signal[time >= t_start]
    above = signal > level
    return int(np.count_nonzero(above[1:] != above[:-1]))


# --------------------------------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------------------------------

def worst(values, key="max"):
    """Largest (key "max") or smallest (key "min") of several figures."""
    if key not in ("max", "min"):
        raise MeasureError(f"key must be 'max' or 'min', got {key!r}")
    array = np.asarray(list(values), dtype=float)
    if array.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(array)):
        raise MeasureError("values contain NaN or infinite entries")
    return float(array.max() if key == "max" else array.min())


# --------------------------------------------------------------------------------------------------
# Trim search
# --------------------------------------------------------------------------------------------------

def trim_search(measure, target=1e6, low=0, high=63):
    """Trim code whose cutoff is nearest target, for a cutoff that rises with the code.

    Returns (code, cutoff, {code: cutoff} of every code measured).
    """
    if high - low < 2:
        raise MeasureError(f"code range {low} to {high} is too small")
    measured = {}

    def take(code):
        if code not in measured:
            try:
                value = measure(code)
            except Exception as error:
                raise MeasureError(f"measurement of code {code} failed: {error}") from error
            try:
                value = float(value)
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise MeasureError(f"measurement of code {code} is missing")
            measured[code] = value
        return measured[code]

    # bisection
    lower, upper = low, high
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if take(middle) < target:
            lower = middle
        else:
            upper = middle

    # neighbours of the nearest code
    def distance(code):
        return (abs(measured[code] - target), code)

    centre = min(measured, key=distance)
    for code in (centre - 1, centre + 1):
        if low <= code <= high:
            take(code)
    nearby = [code for code in (centre - 1, centre, centre + 1) if code in measured]
    code = min(nearby, key=distance)

    # checks
    codes = sorted(measured)
    cutoffs = [measured[item] for item in codes]
    if any(later <= earlier for earlier, later in zip(cutoffs, cutoffs[1:])):
        table = ", ".join(f"{item}: {measured[item]:.4g}" for item in codes)
        raise MeasureError(f"cutoff does not rise with code ({table})")
    if code in (low, high):
        raise MeasureError(f"trim range ran out at code {code} ({measured[code]:.4g} Hz "
                           f"for a {target:.4g} Hz target)")
    return code, measured[code], dict(sorted(measured.items()))
