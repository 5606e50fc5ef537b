"""Measurements that turn the padripple ngspice outputs into figures."""

import math
from dataclasses import dataclass
from numbers import Integral, Number, Real
from pathlib import Path

import numpy as np

CODES = range(16)
MIN_SAMPLES_PER_PERIOD = 20
TIE_DB = 1e-9


class MeasureError(ValueError):
    """Raised when an input cannot give a trustworthy figure."""


def read_ascii_raw(path):
    """Return ([(name, kind)], values) from an ngspice ASCII raw file of real vectors, values by point and variable."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read ({err})") from None
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        name, _, value = line.partition(":")
        header[name.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:", start)
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file with its counts and sections") from None
    if header.get("Flags") != "real" or count < 1 or points < 1:
        raise MeasureError(f"{path}: not real vectors ({count} variables, {points} points, {header.get('Flags')!r})")
    variables = [line.split() for line in lines[start:values_at]]
    fields = " ".join(lines[values_at + 1:]).split()
    if len(variables) != count or any(len(entry) < 3 for entry in variables) or len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(variables)} variables and {len(fields)} fields for {count} by {points}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return [(entry[1], entry[2]) for entry in variables], table


# Input checks

def _vector(values, label, complex_ok=False):
    try:
        raw = np.asarray(values)
    except (TypeError, ValueError) as err:
        raise MeasureError(f"{label}: not an array of numbers ({err})") from None
    kinds = "iufc" if complex_ok else "iuf"
    if raw.dtype.kind not in kinds:
        what = "complex numbers" if raw.dtype.kind == "c" else f"dtype {raw.dtype}"
        raise MeasureError(f"{label}: expected real numbers, got {what}")
    if raw.ndim != 1:
        raise MeasureError(f"{label}: expected a 1-D array, got shape {raw.shape}")
    array = raw.astype(complex if complex_ok else float)
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{label}[{bad[0]}] is {array[bad[0]]}, not a finite number")
    return array


def _pair(x, y, x_label, y_label, complex_y=False, min_points=2):
    x = _vector(x, x_label)
    y = _vector(y, y_label, complex_ok=complex_y)
    if x.size != y.size:
        raise MeasureError(f"{x_label} has {x.size} points but {y_label} has {y.size}")
    if x.size < min_points:
        raise MeasureError(f"{x_label}: {x.size} points, at least {min_points} are needed")
    steps = np.diff(x)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(
            f"{x_label} is not strictly increasing at index {index + 1} "
            f"({x[index]!r} then {x[index + 1]!r})"
        )
    return x, y


def _real(value, label):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasureError(f"{label}: expected a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{label} is {value}, not a finite number")
    return value


def _positive(value, label):
    value = _real(value, label)
    if value <= 0:
        raise MeasureError(f"{label} must be positive, got {value!r}")
    return value


def _complex(value, label):
    if isinstance(value, bool) or not isinstance(value, Number):
        raise MeasureError(f"{label}: expected a complex number, got {value!r}")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise MeasureError(f"{label} is {value}, not a finite number")
    return value


# ngspice wrdata files
#
# We read the default form only, with wr_singlescale and wr_vecnames unset.
# Every vector is written as its own group of columns that starts with the
# scale: "x value" for a real vector and "x re im" for a complex one, so an AC
# file holds x re im per node voltage and x value for a real expression such
# as db(v(out)). Real and complex groups can be mixed in one file. A header
# line from wr_vecnames is rejected as non-numeric text.

def _group_widths(is_scale, start, remaining):
    """Every split of the columns from start into groups of 2 or 3 that begin on a scale column."""
    if remaining == 0:
        return [[]] if start == len(is_scale) else []
    splits = []
    if start < len(is_scale) and is_scale[start]:
        for width in (2, 3):
            for rest in _group_widths(is_scale, start + width, remaining - 1):
                splits.append([width] + rest)
    return splits


def read_wrdata(path, names, repeated_times=False):
    """Read a wrdata file of len(names) vectors and return (scale, {name: array}).

    The scale must be strictly increasing (time or frequency). Complex
    vectors come back as complex arrays. With repeated_times, a time point
    written twice in a row, as ngspice does where logic events fall on one
    step, keeps its last row; a scale that goes back is still refused.
    """
    if isinstance(names, str):
        raise MeasureError("names must be a list of vector names, not one string")
    names = list(names)
    if not names or any(not isinstance(name, str) or not name for name in names):
        raise MeasureError(f"names must be non-empty strings, got {names!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"names repeat: {names!r}")

    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"{path}: cannot read ({err})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric text {line.strip()[:60]!r}") from None
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, earlier lines have {len(rows[0])}")
        if not all(math.isfinite(field) for field in row):
            raise MeasureError(f"{path}:{number}: value is not finite: {line.strip()[:60]!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no data")
    if len(rows) < 2:
        raise MeasureError(f"{path}: a single line of data, at least 2 are needed")

    # Group columns by vector
    table = np.array(rows)
    scale = table[:, 0]
    is_scale = np.all(table == scale[:, None], axis=0)
    splits = _group_widths(is_scale, 0, len(names))
    if len(splits) != 1:
        problem = "do not fit" if not splits else "fit more than one way to"
        raise MeasureError(
            f"{path}: {table.shape[1]} columns {problem} {len(names)} vectors "
            "written as 'x value' or 'x re im'"
        )
    if repeated_times:
        keep = np.append(np.diff(scale) != 0, True)
        table = table[keep]
        scale = table[:, 0]
        if len(scale) < 2:
            raise MeasureError(f"{path}: a single time point, at least 2 are needed")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasureError(f"{path}: scale is not strictly increasing after {scale[index]!r}")

    vectors = {}
    column = 0
    for name, width in zip(names, splits[0]):
        if width == 2:
            vectors[name] = table[:, column + 1].copy()
        else:
            vectors[name] = table[:, column + 1] + 1j * table[:, column + 2]
        column += width
    return scale, vectors


# Single-frequency component

def fourier(t, v, freq, start, periods):
    """Return (amplitude, phase_deg, drift) of v at freq over [start, start + periods/freq].

    The model is v = level + drift * (t - mid) / window + amplitude * cos(2 pi freq t + phase),
    with t the absolute simulation time. The amplitude is the peak value and
    the drift is the change of the fitted line across the window, both in the
    unit of v. The phase is in degrees within (-180, 180]. Curvature of the
    level is not removed and leaks into the result, so the window should start
    once the settling has become close to a straight line.
    """
    t, v = _pair(t, v, "t", "v")
    freq = _positive(freq, "freq")
    start = _real(start, "start")
    if isinstance(periods, bool) or not isinstance(periods, Real) or not float(periods).is_integer():
        raise MeasureError(f"periods must be a whole number, got {periods!r}")
    count = int(periods)
    if count < 1:
        raise MeasureError(f"periods must be positive, got {periods!r}")

    # Window coverage
    period = 1.0 / freq
    window = count * period
    stop = start + window
    slack = 1e-6 * period
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is not covered by t ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    edges = start + period * np.arange(count + 1)
    per_period = np.diff(np.searchsorted(t, edges))
    if per_period.min() < MIN_SAMPLES_PER_PERIOD:
        worst = int(np.argmin(per_period))
        raise MeasureError(
            f"period {worst} of the window holds {per_period[worst]} samples, "
            f"at least {MIN_SAMPLES_PER_PERIOD} are needed"
        )

    # Window samples with interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((np.interp([start], t, v), v[inside], np.interp([stop], t, v)))
    gaps = np.diff(times)
    weights = np.concatenate(([gaps[0]], gaps[:-1] + gaps[1:], [gaps[-1]])) / 2

    # The line is fitted together with the sinusoid. A line fitted alone
    # takes up part of the sine and lowers the amplitude by 0.6 % / periods**2.
    angle = 2 * np.pi * freq * times
    basis = np.column_stack(
        (np.ones_like(times), (times - (start + stop) / 2) / window, np.cos(angle), np.sin(angle))
    )
    root = np.sqrt(weights)
    solution = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)[0]
    _, drift, cosine, sine = solution

    amplitude = math.hypot(cosine, sine)
    phase = math.degrees(math.atan2(-sine, cosine))
    if phase <= -180.0:
        phase += 360.0
    return amplitude, phase, float(drift)


def rejection_db(vin_amplitude, vout_amplitude):
    """Return 20 log10(vin / vout) in dB, positive when the ripple is rejected."""
    vin = _positive(vin_amplitude, "vin_amplitude")
    vout = _positive(vout_amplitude, "vout_amplitude")
    return 20.0 * math.log10(vin / vout)


# Trim code choice

def best_code(rejection_by_code):
    """Return (code, at_end) for the code of greatest rejection among 0 to 15.

    Codes within TIE_DB of the best go to the code nearest 8, then the lower
    one. at_end is True for code 0 or 15, where the trim range may be short.
    """
    if not hasattr(rejection_by_code, "items"):
        raise MeasureError(f"expected a dict of code to dB, got {type(rejection_by_code).__name__}")
    rejection = {}
    for code, value in rejection_by_code.items():
        if isinstance(code, bool) or not isinstance(code, Integral) or int(code) not in CODES:
            raise MeasureError(f"unexpected code {code!r}, codes are 0 to 15")
        rejection[int(code)] = _real(value, f"rejection of code {code}")
    missing = sorted(set(CODES) - set(rejection))
    if missing:
        raise MeasureError(f"no rejection for codes {missing}")

    top = max(rejection.values())
    leaders = [code for code, value in rejection.items() if value >= top - TIE_DB]
    code = min(leaders, key=lambda candidate: (abs(candidate - 8), candidate))
    return code, code in (CODES[0], CODES[-1])


# Loop stability

@dataclass(frozen=True)
class LoopMargins:
    phase_margin_deg: float
    crossover_hz: float
    gain_margin_db: float | None
    phase_crossover_hz: float | None


def loop_margins(freq, loop_gain):
    """Return the LoopMargins of the return ratio T(f) from a voltage-injection AC sweep.

    T must be large and near 0 degrees at the lowest frequency. The phase is
    unwrapped from there, so the sweep must be dense enough that the phase
    moves less than 180 degrees between points. With several 0 dB crossings
    the smallest phase margin is returned with its own crossover. The gain
    margin is -|T| in dB where the phase first reaches -180 degrees, or None.
    """
    freq, gain = _pair(freq, loop_gain, "freq", "loop_gain", complex_y=True)
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, starts at {freq[0]!r}")
    if np.any(gain == 0):
        raise MeasureError(f"loop_gain is zero at {freq[np.flatnonzero(gain == 0)[0]]:.6g} Hz")

    log_freq = np.log10(freq)
    gain_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90.0:
        raise MeasureError(
            f"loop gain phase is {phase[0]:.1f} deg at {freq[0]:.6g} Hz, "
            "expected within 90 deg of 0 (is the injection sign swapped?)"
        )

    # Gain crossovers
    falls = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if falls.size == 0:
        if gain_db.min() > 0:
            how = "stays above 1 across the sweep"
        elif gain_db.max() <= 0:
            how = "stays at or below 1 across the sweep"
        else:
            how = "only rises through 1"
        raise MeasureError(f"|loop_gain| never falls through 1, it {how}")
    crossings = []
    for index in falls:
        fraction = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        at_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        at_log_freq = log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index])
        crossings.append((180.0 + at_phase, 10.0**at_log_freq))
    phase_margin, crossover = min(crossings, key=lambda crossing: crossing[0])

    # First phase crossing of -180
    gain_margin = None
    phase_crossover = None
    reached = np.flatnonzero(phase <= -180.0)
    if reached.size:
        index = reached[0] - 1
        fraction = (phase[index] + 180.0) / (phase[index] - phase[index + 1])
        gain_margin = -(gain_db[index] + fraction * (gain_db[index + 1] - gain_db[index]))
        phase_crossover = 10.0 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    return LoopMargins(float(phase_margin), float(crossover), gain_margin, phase_crossover)


# Feed-forward path

def contribution_phase_deg(h_on, h_off):
    """Return the phase in degrees within (-180, 180] of h_on - h_off.

    h_on and h_off are the same complex transfer (such as v(pg)/v(VIN)) with
    the feed-forward path enabled and disabled.
    """
    on = _complex(h_on, "h_on")
    off = _complex(h_off, "h_off")
    contribution = on - off

    # wrdata prints 9 significant digits, so a difference below 1e-8 of the
    # larger value is rounding and carries no phase.
    if abs(contribution) <= 1e-8 * max(abs(on), abs(off)) or contribution == 0:
        raise MeasureError(f"feed-forward contribution is zero (h_on {on}, h_off {off})")
    phase = math.degrees(math.atan2(contribution.imag, contribution.real))
    if phase <= -180.0:
        phase += 360.0
    return phase


# Trim steps

def steps_pct(values):
    """Return (steps, monotonic) for 16 positive values ordered by code.

    steps[i] is 100 * (values[i + 1] / values[i] - 1) in percent, and
    monotonic is True when the values strictly rise or strictly fall.
    """
    if isinstance(values, (str, bytes)) or not hasattr(values, "__len__"):
        raise MeasureError(f"expected a sequence of 16 values, got {type(values).__name__}")
    if len(values) != len(CODES):
        raise MeasureError(f"expected {len(CODES)} values, one per code, got {len(values)}")
    levels = np.array([_positive(value, f"value of code {code}") for code, value in enumerate(values)])
    steps = 100.0 * (levels[1:] / levels[:-1] - 1.0)
    changes = np.diff(levels)
    monotonic = bool(np.all(changes > 0) or np.all(changes < 0))
    return steps, monotonic


# AC sweep read-out

SAME_FREQUENCY = 1e-6


def value_at(freq, values, target):
    """Return the complex value of a sweep at target Hz.

    A sweep point within SAME_FREQUENCY (relative) of target is taken as it
    is. Between points the magnitude is interpolated in dB and the phase
    linearly, both against log frequency, with the phase turning the short
    way round. A target outside the sweep is an error.
    """
    freq, values = _pair(freq, values, "freq", "values", complex_y=True)
    if freq[0] <= 0:
        raise MeasureError(f"freq must be positive, starts at {freq[0]!r}")
    target = _positive(target, "target")

    nearest = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(freq[nearest] / target - 1.0) <= SAME_FREQUENCY:
        return complex(values[nearest])
    if target < freq[0] or target > freq[-1]:
        raise MeasureError(f"{target:.6g} Hz is outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    index = int(np.searchsorted(freq, target)) - 1
    low, high = values[index], values[index + 1]
    if low == 0 or high == 0:
        raise MeasureError(f"values are zero next to {target:.6g} Hz, so the phase is undefined")
    fraction = math.log(target / freq[index]) / math.log(freq[index + 1] / freq[index])
    magnitude = abs(low) ** (1.0 - fraction) * abs(high) ** fraction
    phase = np.angle(low) + fraction * np.angle(high / low)
    return complex(magnitude * np.exp(1j * phase))


def _transfer(freq, vin, vout):
    freq, vin = _pair(freq, vin, "freq", "vin", complex_y=True)
    _, vout = _pair(freq, vout, "freq", "vout", complex_y=True)
    if np.any(vin == 0):
        raise MeasureError(f"vin is zero at {freq[np.flatnonzero(vin == 0)[0]]:.6g} Hz")
    if np.any(vout == 0):
        raise MeasureError(f"vout is zero at {freq[np.flatnonzero(vout == 0)[0]]:.6g} Hz")
    return freq, vout / vin


def rejection_at_db(freq, vin, vout, target):
    """Return -20 log10 |vout / vin| in dB at target Hz, read as value_at does."""
    freq, transfer = _transfer(freq, vin, vout)
    return -20.0 * math.log10(abs(value_at(freq, transfer, target)))


def worst_rejection_db(freq, vin, vout, low, high):
    """Return (rejection_db, freq_hz) of the least rejection from low to high Hz, both ends included."""
    freq, transfer = _transfer(freq, vin, vout)
    low = _positive(low, "low")
    high = _positive(high, "high")
    if low >= high:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is empty")

    # Band ends as value_at reads them, then the points between
    inside = (freq > low * (1 + SAME_FREQUENCY)) & (freq < high * (1 - SAME_FREQUENCY))
    points = np.concatenate(([low], freq[inside], [high]))
    gains = np.concatenate(([value_at(freq, transfer, low)], transfer[inside], [value_at(freq, transfer, high)]))
    rejection = -20.0 * np.log10(np.abs(gains))
    worst = int(np.argmin(rejection))
    return float(rejection[worst]), float(points[worst])


# Transient read-out

def first_crossing(t, v, level):
    """Return the time at which v first reaches level from below, interpolated between samples."""
    t, v = _pair(t, v, "t", "v")
    level = _real(level, "level")
    if v[0] >= level:
        raise MeasureError(f"v starts at {v[0]:.6g}, already at or above {level:.6g}")
    above = np.flatnonzero(v >= level)
    if above.size == 0:
        raise MeasureError(f"v never reaches {level:.6g} (highest {v.max():.6g})")
    index = int(above[0])
    fraction = (level - v[index - 1]) / (v[index] - v[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def settling_time(t, v, final, fraction):
    """Return the time from which v stays within fraction * |final| of final.

    The exit from the band is interpolated between samples, and t[0] is
    returned when v never leaves it. A last sample outside the band is an
    error.
    """
    t, v = _pair(t, v, "t", "v")
    final = _real(final, "final")
    band = _positive(fraction, "fraction") * abs(final)
    if band == 0:
        raise MeasureError("final is zero, so the band has no width")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise MeasureError(f"v ends at {v[-1]:.6g}, outside {final:.6g} +- {band:.3g}")
    if not outside.any():
        return float(t[0])
    index = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(band, v[index] - final)
    step = (edge - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + step * (t[index + 1] - t[index]))


def time_mean(t, v, start, stop):
    """Return the time average of v from start to stop, with the ends interpolated."""
    t, v = _pair(t, v, "t", "v")
    start = _real(start, "start")
    stop = _real(stop, "stop")
    if stop <= start:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is not covered by t ({t[0]:.6g} to {t[-1]:.6g} s)"
        )
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate((np.interp([start], t, v), v[inside], np.interp([stop], t, v)))
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (stop - start))
