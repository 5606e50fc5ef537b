import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from datasheet import line_figures, noise_figures, startup_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

T = np.linspace(0, 220e-6, 22001)


def line_step(shift=80e-6, spike=0.3e-3):
    vin = np.interp(T, [0, 20e-6, 21e-6, 120e-6, 121e-6, 220e-6], [1.62, 1.62, 1.98, 1.98, 1.62, 1.62])
    rise = np.where(T >= 21e-6, spike * np.exp(-(T - 21e-6) / 5e-6), 0)
    fall = np.where(T >= 121e-6, -spike * 0.5 * np.exp(-(T - 121e-6) / 5e-6), 0)
    level = 1.2 + np.where((T >= 21e-6) & (T < 121e-6), shift, 0)
    return vin, level + rise + fall


def test_line_step_figures():
    vin, vout = line_step()
    figures = line_figures(T, vin, vout)
    assert figures["line_rise_peak_mv"] == pytest.approx(0.38, abs=1e-3)
    assert figures["line_fall_peak_mv"] == pytest.approx(0.23, abs=1e-3)
    assert figures["line_peak_mv"] == figures["line_rise_peak_mv"]
    assert figures["line_regulation_mv"] == pytest.approx(0.08, abs=1e-6)


def test_line_step_without_regulation_fails():
    vin, vout = line_step()
    with pytest.raises(MeasureError, match="not regulating"):
        line_figures(T, vin, vout - 1.0)


def test_startup_figures():
    t = np.linspace(0, 200e-6, 20001)
    vin = np.minimum(t / 20e-6, 1.0) * 1.8
    vout = np.clip((t - 15e-6) / 10e-6, 0, 1) * 1.2
    supply = vin + np.where((t > 15e-6) & (t < 25e-6), 0.016, 0)
    figures = startup_figures(t, supply, vin, vout)
    ready = 1.62 / 1.8 * 20e-6
    assert figures["startup_us"] == pytest.approx((25e-6 - 0.1e-6 - ready) * 1e6, abs=0.02)
    assert figures["inrush_ma"] == pytest.approx(160, rel=1e-6)
    assert figures["startup_overshoot_mv"] == pytest.approx(0, abs=1e-9)


def write_spectrum(path, freq, density):
    path.write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(freq, density)))


def test_noise_figures(tmp_path):
    freq = np.logspace(1, 7, 121)
    write_spectrum(tmp_path / "noise_ff_on.txt", freq, 100e-9 * np.sqrt(1 + 1e4 / freq))
    write_spectrum(tmp_path / "noise_ff_off.txt", freq, 200e-9 * np.ones_like(freq))
    figures = noise_figures(tmp_path)
    assert figures["noise_1k_ff_on_nv"] == pytest.approx(100 * np.sqrt(11), rel=1e-6)
    assert figures["noise_1meg_ff_off_nv"] == pytest.approx(200, rel=1e-6)


def test_noise_without_a_spectrum_fails(tmp_path):
    freq = np.logspace(1, 7, 121)
    write_spectrum(tmp_path / "noise_ff_on.txt", freq, np.ones_like(freq))
    with pytest.raises(MeasureError, match="no such file"):
        noise_figures(tmp_path)
