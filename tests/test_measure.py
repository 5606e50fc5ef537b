import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.measure import (  # noqa: E402
    MeasureError,
    best_code,
    contribution_phase_deg,
    first_crossing,
    fourier,
    loop_margins,
    read_wrdata,
    rejection_at_db,
    rejection_db,
    settling_time,
    steps_pct,
    time_mean,
    value_at,
    worst_rejection_db,
)

# tran_divider.txt, ac_divider.txt and ac_mixed.txt were written by ngspice 45
# running cases/divider.cir. tran_divider_garbled.txt is tran_divider.txt with
# one digit of line 20 replaced by a letter.
CASES = ROOT / "tests" / "cases"


# read_wrdata

def test_wrdata_tran_columns_pair_up():
    scale, vectors = read_wrdata(CASES / "tran_divider.txt", ["v(in)", "v(out)"])
    assert scale.size == 59 and scale[0] == 0.0 and scale[-1] == pytest.approx(1e-3, rel=1e-9)
    assert vectors["v(in)"] == pytest.approx(1 + 0.1 * np.sin(2e3 * np.pi * scale), abs=2e-8)
    assert vectors["v(out)"][0] == 0.5
    assert not np.iscomplexobj(vectors["v(out)"])


def test_wrdata_ac_is_complex_with_imaginary_last():
    freq, vectors = read_wrdata(CASES / "ac_divider.txt", ["v(in)", "v(out)"])
    expected = 0.5 / (1 + 2j * np.pi * freq * 500 * 100e-9)
    assert freq[0] == 100.0 and freq.size == 16
    assert vectors["v(out)"] / vectors["v(in)"] == pytest.approx(expected, rel=1e-7)


def test_wrdata_ac_mixed_real_and_complex():
    _, vectors = read_wrdata(CASES / "ac_mixed.txt", ["v(out)", "db(v(out))"])
    assert np.iscomplexobj(vectors["v(out)"]) and not np.iscomplexobj(vectors["db(v(out))"])
    assert vectors["db(v(out))"] == pytest.approx(20 * np.log10(np.abs(vectors["v(out)"])), abs=1e-6)


@pytest.mark.parametrize("names", [["v(in)"], ["v(in)", "v(out)", "v(x)"], []])
def test_wrdata_wrong_vector_count(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "tran_divider.txt", names)


def test_wrdata_garbled_line():
    with pytest.raises(MeasureError, match=r":20: non-numeric"):
        read_wrdata(CASES / "tran_divider_garbled.txt", ["v(in)", "v(out)"])


def _edited(tmp_path, edit):
    lines = (CASES / "tran_divider.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: [],
        lambda lines: lines[:1],
        lambda lines: lines[:-1] + [lines[-1].rsplit(None, 1)[0]],
        lambda lines: lines[:5] + [lines[5].replace("e-01", "e-01 nan", 1)] + lines[6:],
        lambda lines: lines[:5] + [lines[5].replace("e-01", "e+400", 1)] + lines[6:],
        lambda lines: [" time v(in) time v(out)"] + lines,
        lambda lines: lines[:5] + [lines[7]] + lines[6:],
    ],
    ids=["empty", "one line", "short line", "nan", "overflow", "header", "time goes back"],
)
def test_wrdata_rejects_bad_file(tmp_path, edit):
    with pytest.raises(MeasureError):
        read_wrdata(_edited(tmp_path, edit), ["v(in)", "v(out)"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


# fourier

FREQ = 1e6
START = 2e-6


def _steps(stop=14e-6, per_period=60, seed=1):
    """Uneven time steps like those of an ngspice transient."""
    rng = np.random.default_rng(seed)
    count = int(stop * FREQ * per_period * 1.2)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5, 1.5, count) / (FREQ * per_period))))
    return t[t <= stop]


def test_fourier_sine_on_drifting_level():
    t = _steps()
    drift = 1e-3 * (t - START) / 10e-6
    v = 1.2 + drift + 10e-6 * np.cos(2 * np.pi * FREQ * t + math.radians(30))
    amplitude, phase, fitted_drift = fourier(t, v, FREQ, START, 10)
    assert amplitude == pytest.approx(10e-6, rel=0.01)
    assert phase == pytest.approx(30, abs=0.5)
    assert fitted_drift == pytest.approx(1e-3, rel=0.01)

    _, _, falling = fourier(t, 1.2 - drift, FREQ, START, 10)
    assert falling == pytest.approx(-1e-3, rel=0.01)


def test_fourier_sine_on_bare_line_reads_sine_phase():
    t = _steps()
    v = 1.2 + 100e-6 * np.sin(2 * np.pi * FREQ * t)
    amplitude, phase, drift = fourier(t, v, FREQ, START, 10)
    assert amplitude == pytest.approx(100e-6, rel=0.005)
    assert phase == pytest.approx(-90, abs=0.5)
    assert abs(drift) < 1e-7


def test_fourier_half_amplitude_reads_half():
    t = _steps()
    full = fourier(t, 1.2 + 40e-6 * np.cos(2 * np.pi * FREQ * t), FREQ, START, 10)[0]
    half = fourier(t, 1.2 + 20e-6 * np.cos(2 * np.pi * FREQ * t), FREQ, START, 10)[0]
    assert half / full == pytest.approx(0.5, rel=1e-3)


def test_fourier_uses_only_the_window():
    # 20 uV before the window, 10 uV inside it, and a harmonic throughout
    t = _steps()
    amplitude = np.where(t < START, 20e-6, 10e-6)
    v = 1.2 + amplitude * np.cos(2 * np.pi * FREQ * t) + 50e-6 * np.cos(4 * np.pi * FREQ * t)
    assert fourier(t, v, FREQ, START, 10)[0] == pytest.approx(10e-6, rel=0.01)
    assert fourier(t, v, FREQ, 0.0, 2)[0] == pytest.approx(20e-6, rel=0.01)


@pytest.mark.parametrize(
    "start, periods",
    [(5e-6, 10), (-1e-6, 10), (START, 2.5), (START, 0), (START, -3), (START, True), (START, "10")],
)
def test_fourier_rejects_bad_window(start, periods):
    t = _steps()
    with pytest.raises(MeasureError):
        fourier(t, np.cos(2 * np.pi * FREQ * t), FREQ, start, periods)


def test_fourier_rejects_sparse_or_bad_samples():
    t = _steps(per_period=60)
    v = np.cos(2 * np.pi * FREQ * t)
    sparse = np.linspace(0, 14e-6, 14 * 15 + 1)
    cases = [
        (sparse, np.cos(2 * np.pi * FREQ * sparse), FREQ),
        (t, v[:-1], FREQ),
        (t, np.where(t > 5e-6, np.nan, v), FREQ),
        (t[::-1], v, FREQ),
        (t, v.astype(complex), FREQ),
        (t, v, 0.0),
    ]
    for times, values, freq in cases:
        with pytest.raises(MeasureError):
            fourier(times, values, freq, START, 10)


# rejection_db

def test_rejection_sign():
    assert rejection_db(1e-3, 1e-5) == pytest.approx(40.0, abs=1e-12)
    assert rejection_db(1e-5, 1e-3) == pytest.approx(-40.0, abs=1e-12)
    assert rejection_db(2e-3, 1e-3) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("vin, vout", [(1e-3, 0.0), (0.0, 1e-3), (-1e-3, 1e-5), (1e-3, math.nan), ("1", 1)])
def test_rejection_rejects_bad_amplitude(vin, vout):
    with pytest.raises(MeasureError):
        rejection_db(vin, vout)


# best_code

def _sweep(**overrides):
    rejection = {code: 40.0 + 0.1 * code for code in range(16)}
    rejection.update({int(code[1:]): value for code, value in overrides.items()})
    return rejection


def test_best_code_low_and_high():
    assert best_code(_sweep(c2=60.0)) == (2, False)
    assert best_code(_sweep(c13=60.0)) == (13, False)
    assert best_code(_sweep(c3=55.0, c12=56.0)) == (12, False)
    assert best_code(_sweep(c3=56.0, c12=55.0)) == (3, False)


def test_best_code_at_ends():
    assert best_code(_sweep(c0=60.0)) == (0, True)
    assert best_code(_sweep()) == (15, True)


def test_best_code_ties():
    assert best_code(_sweep(c7=60.0, c9=60.0)) == (7, False)
    assert best_code(_sweep(c6=60.0, c9=60.0)) == (9, False)
    assert best_code(_sweep(c5=60.0, c10=60.0 + 5e-10)) == (10, False)
    assert best_code(_sweep(c5=60.0 + 5e-10, c10=60.0)) == (10, False)
    assert best_code(_sweep(c5=60.0 + 1e-6, c10=60.0)) == (5, False)


@pytest.mark.parametrize(
    "rejection",
    [
        {code: 40.0 for code in range(15)},
        {code: 40.0 for code in range(17)},
        _sweep(c4=math.nan),
        _sweep(c4=math.inf),
        _sweep(c4="50"),
        [40.0] * 16,
    ],
    ids=["missing", "extra", "nan", "inf", "text", "list"],
)
def test_best_code_rejects_bad_sweep(rejection):
    with pytest.raises(MeasureError):
        best_code(rejection)


# loop_margins

def _sweep_hz(low=10.0, high=1e9, per_decade=50):
    return np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_margins_single_pole():
    freq = _sweep_hz()
    margins = loop_margins(freq, 100 / (1 + 1j * freq / 1e3))
    assert margins.phase_margin_deg == pytest.approx(180 - math.degrees(math.atan(math.sqrt(9999))), abs=0.5)
    assert margins.crossover_hz == pytest.approx(1e3 * math.sqrt(9999), rel=0.01)
    assert margins.gain_margin_db is None and margins.phase_crossover_hz is None


def test_margins_two_poles():
    freq = _sweep_hz()
    low, high = 1e3, 1e6
    margins = loop_margins(freq, 100 / ((1 + 1j * freq / low) * (1 + 1j * freq / high)))

    # |T| = 1 where u = f**2 solves u**2 / (low high)**2 + u (1/low**2 + 1/high**2) - 9999 = 0
    a, b = 1 / (low * high) ** 2, 1 / low**2 + 1 / high**2
    crossover = math.sqrt((-b + math.sqrt(b * b + 4 * a * 9999)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / low) + math.atan(crossover / high))
    assert margins.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert margins.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert margins.gain_margin_db is None


def test_margins_three_poles_gain_margin():
    freq = _sweep_hz()
    margins = loop_margins(freq, 4 / (1 + 1j * freq / 1e4) ** 3)
    crossing = math.sqrt(4 ** (2 / 3) - 1)
    assert margins.phase_margin_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.5)
    assert margins.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.05)
    assert margins.phase_crossover_hz == pytest.approx(1e4 * math.sqrt(3), rel=0.01)


@pytest.mark.parametrize("first, second, expected_log_hz", [(-120, -150, 14 / 3), (-150, -120, 2.4)])
def test_margins_several_crossovers(first, second, expected_log_hz):
    # |T| crosses 0 dB at 10**2.4 Hz and 10**(14/3) Hz with a flat phase around each
    log_hz = np.linspace(0, 6, 601)
    gain_db = np.interp(log_hz, [0, 3, 4, 6], [40, -10, 10, -20])
    phase = np.interp(log_hz, [0, 1, 3.5, 4, 6], [0, first, first, second, second])
    margins = loop_margins(10**log_hz, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase)))
    assert margins.phase_margin_deg == pytest.approx(30, abs=1e-6)
    assert math.log10(margins.crossover_hz) == pytest.approx(expected_log_hz, abs=1e-6)


def test_margins_unwraps_past_minus_180():
    freq = _sweep_hz()
    margins = loop_margins(freq, 1e4 / (1 + 1j * freq / 1e2) ** 4)
    crossing = math.sqrt(1e4 ** (2 / 4) - 1)
    assert margins.phase_margin_deg == pytest.approx(180 - 4 * math.degrees(math.atan(crossing)), abs=0.5)
    assert margins.phase_margin_deg < 0


@pytest.mark.parametrize(
    "gain",
    [
        lambda f: -100 / (1 + 1j * f / 1e3),
        lambda f: 100 * np.exp(1j * np.radians(100)) / (1 + 1j * f / 1e3),
        lambda f: 0.5 / (1 + 1j * f / 1e3),
        lambda f: 1e9 / (1 + 1j * f / 1e3),
        lambda f: np.where(f > 1e5, np.nan, 100 / (1 + 1j * f / 1e3)),
        lambda f: (100 / (1 + 1j * f / 1e3))[:-1],
        lambda f: np.abs(100 / (1 + 1j * f / 1e3)) * 0,
    ],
    ids=["swapped sign", "lead of 100 deg", "never 1", "always above 1", "nan", "short", "zero"],
)
def test_margins_reject_bad_sweep(gain):
    freq = _sweep_hz()
    with pytest.raises(MeasureError):
        loop_margins(freq, gain(freq))


def test_margins_reject_bad_frequency():
    freq = _sweep_hz()
    gain = 100 / (1 + 1j * freq / 1e3)
    for bad in (freq[::-1], np.concatenate(([0.0], freq[1:]))):
        with pytest.raises(MeasureError):
            loop_margins(bad, gain)


# contribution_phase_deg

def test_contribution_phase_quadrants():
    assert contribution_phase_deg(0.3 + 0.4j, 0.3) == pytest.approx(90.0)
    assert contribution_phase_deg(0.3, 0.3 + 0.4j) == pytest.approx(-90.0)
    assert contribution_phase_deg(0.2 - 0.1j + (1 + 1j), 0.2 - 0.1j) == pytest.approx(45.0)
    assert contribution_phase_deg(0.2 - 0.1j + (-1 - 1j), 0.2 - 0.1j) == pytest.approx(-135.0)


def test_contribution_phase_negative_real_is_plus_180():
    assert contribution_phase_deg(complex(0.1, -0.0), complex(0.5, 0.0)) == 180.0


@pytest.mark.parametrize("h_on, h_off", [(0.3 + 0.4j, 0.3 + 0.4j), (0, 0), (complex(math.nan, 0), 1), ("1", 0)])
def test_contribution_phase_rejects(h_on, h_off):
    with pytest.raises(MeasureError):
        contribution_phase_deg(h_on, h_off)


# steps_pct

def test_steps_rising_and_falling():
    rising = [1e-3 * 1.02**code for code in range(16)]
    steps, monotonic = steps_pct(rising)
    assert steps == pytest.approx([2.0] * 15, abs=1e-9) and monotonic

    steps, monotonic = steps_pct(rising[::-1])
    assert steps == pytest.approx([100 * (1 / 1.02 - 1)] * 15, abs=1e-9) and monotonic


def test_steps_not_monotonic():
    flat = [1.0 + 0.1 * code for code in range(16)]
    flat[9] = flat[8]
    steps, monotonic = steps_pct(flat)
    assert steps[8] == 0.0 and not monotonic

    dip = [1.0 + 0.1 * code for code in range(16)]
    dip[4] = 1.0
    steps, monotonic = steps_pct(dip)
    assert steps[3] == pytest.approx(100 * (1.0 / 1.3 - 1)) and not monotonic


@pytest.mark.parametrize(
    "values",
    [[1.0] * 15, [1.0] * 17, [1.0] * 15 + [0.0], [-1.0] + [1.0] * 15, [1.0] * 15 + [math.nan], "1" * 16],
)
def test_steps_reject(values):
    with pytest.raises(MeasureError):
        steps_pct(values)


# value_at

def _pole(freq, corner=1e5, gain=1.0):
    return gain / (1 + 1j * freq / corner)


def test_value_at_between_points_follows_a_pole():
    freq = _sweep_hz(10.0, 1e7, 40)
    assert not np.any(np.isclose(freq, 3.3e5, rtol=1e-6))
    value = value_at(freq, _pole(freq), 3.3e5)
    assert value == pytest.approx(_pole(3.3e5), rel=2e-4)
    assert value_at(freq, _pole(freq, gain=2.0), 3.3e5) == pytest.approx(2 * value, rel=1e-12)


def test_value_at_takes_a_point_as_it_is():
    freq = np.array([1e5, 1e6 * (1 + 1e-8), 1e7])
    values = np.array([1.0, 0.5 - 0.25j, 2.0])
    assert value_at(freq, values, 1e6) == 0.5 - 0.25j


def test_value_at_turns_the_short_way_round():
    freq = np.array([1e5, 1e6])
    values = np.exp(1j * np.radians([179.0, -179.0]))
    middle = value_at(freq, values, math.sqrt(1e5 * 1e6))
    assert middle == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize(
    "freq, values, target",
    [
        ([1e5, 1e6], [1.0, 1.0], 2e6),
        ([1e5, 1e6], [1.0, 1.0], 5e4),
        ([1e5, 1e6], [0.0, 1.0], 3e5),
        ([0.0, 1e6], [1.0, 1.0], 3e5),
        ([1e5, 1e6], [1.0, math.nan], 3e5),
        ([1e6, 1e5], [1.0, 1.0], 3e5),
        ([1e5, 1e6], [1.0], 3e5),
        ([1e5, 1e6], [1.0, 1.0], -1.0),
    ],
    ids=["above", "below", "zero", "zero freq", "nan", "falling freq", "short", "negative target"],
)
def test_value_at_rejects(freq, values, target):
    with pytest.raises(MeasureError):
        value_at(freq, values, target)


# rejection_at_db and worst_rejection_db

def test_rejection_at_sign_and_scale():
    freq = _sweep_hz(1e5, 1e7, 20)
    vin = np.full(freq.size, 0.9 + 0.1j)
    assert rejection_at_db(freq, vin, vin / 100, 1e6) == pytest.approx(40.0, abs=1e-9)
    assert rejection_at_db(freq, vin, vin / 200, 1e6) == pytest.approx(46.0206, abs=1e-4)
    assert rejection_at_db(freq, vin / 100, vin, 1e6) == pytest.approx(-40.0, abs=1e-9)


def _dips(freq, first_hz, first_db, second_hz, second_db):
    """Output 1e-3 of the input, rising to the given rejection at two narrow dips."""
    gain = np.full(freq.size, 1e-3 + 0j)
    for at, level in ((first_hz, first_db), (second_hz, second_db)):
        gain[np.argmin(np.abs(freq - at))] = 10 ** (-level / 20)
    return gain


def test_worst_rejection_unequal_dips_both_orders():
    freq = _sweep_hz(1.0, 1e7, 20)
    vin = np.ones(freq.size, complex)
    rejection, at = worst_rejection_db(freq, vin, _dips(freq, 100.0, 35.0, 1e5, 45.0), 10.0, 1e6)
    assert rejection == pytest.approx(35.0) and at == pytest.approx(100.0)
    rejection, at = worst_rejection_db(freq, vin, _dips(freq, 100.0, 45.0, 1e5, 35.0), 10.0, 1e6)
    assert rejection == pytest.approx(35.0) and at == pytest.approx(1e5)


def test_worst_rejection_ignores_points_outside_the_band():
    freq = _sweep_hz(1.0, 1e7, 20)
    vin = np.ones(freq.size, complex)
    rejection, at = worst_rejection_db(freq, vin, _dips(freq, 2.0, 20.0, 5e6, 20.0), 10.0, 1e6)
    assert rejection == pytest.approx(60.0) and 10.0 <= at <= 1e6


def test_worst_rejection_reads_the_band_end_between_points():
    freq = np.array([1.0, 100.0, 1e4])
    vin = np.ones(3, complex)
    vout = np.array([1e-3, 1e-3, 1e-1], complex)
    rejection, at = worst_rejection_db(freq, vin, vout, 10.0, 1e3)
    assert rejection == pytest.approx(40.0, abs=1e-9) and at == pytest.approx(1e3)


@pytest.mark.parametrize(
    "vin, vout, low, high",
    [
        ([1.0, 1.0, 1.0], [0.1, 0.1, 0.1], 100.0, 10.0),
        ([1.0, 1.0, 1.0], [0.1, 0.1, 0.1], 10.0, 1e5),
        ([1.0, 0.0, 1.0], [0.1, 0.1, 0.1], 10.0, 1e3),
        ([1.0, 1.0, 1.0], [0.1, 0.0, 0.1], 10.0, 1e3),
        ([1.0, 1.0], [0.1, 0.1, 0.1], 10.0, 1e3),
    ],
    ids=["empty band", "past the sweep", "zero vin", "zero vout", "short vin"],
)
def test_worst_rejection_rejects(vin, vout, low, high):
    with pytest.raises(MeasureError):
        worst_rejection_db([1.0, 100.0, 1e4], vin, vout, low, high)


# first_crossing, settling_time and time_mean

def test_first_crossing_of_a_ramp():
    t = np.linspace(0, 20e-6, 101)
    vin = 1.8 * t / 20e-6
    assert first_crossing(t, vin, 1.62) == pytest.approx(18e-6, rel=1e-9)
    assert first_crossing([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 3.0, 0.0, 3.0], 2.0) == pytest.approx(1.5)


@pytest.mark.parametrize("v", [[1.7, 1.8, 1.9], [0.0, 1.0, 1.5]], ids=["starts above", "never reaches"])
def test_first_crossing_rejects(v):
    with pytest.raises(MeasureError):
        first_crossing([0.0, 1.0, 2.0], v, 1.62)


def test_settling_of_an_exponential_from_below_and_above():
    t = np.linspace(0, 100e-6, 20001)
    rising = 1.2 * (1 - np.exp(-t / 5e-6))
    assert settling_time(t, rising, 1.2, 0.01) == pytest.approx(5e-6 * math.log(100), rel=1e-4)
    falling = 1.2 + 2.4 * np.exp(-t / 5e-6)
    assert settling_time(t, falling, 1.2, 0.01) == pytest.approx(5e-6 * math.log(200), rel=1e-4)


def test_settling_last_exit_counts():
    t = np.linspace(0, 10.0, 11)
    v = np.array([0.0, 1.0, 1.0, 1.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settling_time(t, v, 1.0, 0.1) == pytest.approx(3.8)
    assert settling_time(t, np.ones(11), 1.0, 0.1) == 0.0


@pytest.mark.parametrize(
    "v, final, fraction",
    [([0.0, 1.0, 1.2], 1.0, 0.1), ([0.0, 1.0, 1.0], 0.0, 0.1), ([0.0, 1.0, 1.0], 1.0, -0.1)],
    ids=["ends outside", "zero final", "negative fraction"],
)
def test_settling_rejects(v, final, fraction):
    with pytest.raises(MeasureError):
        settling_time([0.0, 1.0, 2.0], v, final, fraction)


def test_time_mean_of_sine_on_level_and_of_a_line():
    t = _steps()
    v = 1.2 + 0.1 * np.sin(2 * np.pi * FREQ * t)
    assert time_mean(t, v, START, START + 10 / FREQ) == pytest.approx(1.2, abs=1e-5)
    assert time_mean(t, 3 * t, 1e-6, 3e-6) == pytest.approx(6e-6, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(5e-6, 5e-6), (6e-6, 5e-6), (-1e-6, 5e-6), (10e-6, 15e-6)])
def test_time_mean_rejects_bad_window(start, stop):
    with pytest.raises(MeasureError):
        time_mean(_steps(), np.ones(_steps().size), start, stop)


# read_wrdata with repeated time points

def test_repeated_time_keeps_the_last_row():
    scale, vectors = read_wrdata(CASES / "tran_repeated.txt", ["v(a)"], repeated_times=True)
    assert list(scale) == [0.0, 1e-9, 2e-9]
    assert list(vectors["v(a)"]) == [1.0, 3.0, 4.0]


def test_repeated_time_refused_by_default():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        read_wrdata(CASES / "tran_repeated.txt", ["v(a)"])


def test_time_going_back_refused_even_with_repeats_allowed():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        read_wrdata(CASES / "tran_backwards.txt", ["v(a)"], repeated_times=True)
