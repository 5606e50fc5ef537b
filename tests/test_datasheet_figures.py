import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from datasheet import (  # noqa: E402
    OTHER_GROUP,
    line_figures,
    noise_figures,
    noise_groups,
    read_noise_raw,
    startup_figures,
)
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


# noise contributors

MIRROR = "onoise.m.xdut.xreg.xea.xmn1.msky130_fd_pr__nfet_01v8"
DIVIDER = "onoise_r.xdut.xreg.xpass.xr1[0].x0.rbody"
SOURCE = "onoise_rref"


def noise_raw(path, names, rows, flags="real"):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def spectrum(mirror, divider, source):
    total = np.sqrt(np.square(mirror) + np.square(divider) + np.square(source))
    names = ["frequency", "onoise_spectrum", MIRROR, MIRROR + ".1overf", DIVIDER, DIVIDER + "_thermal",
             SOURCE, SOURCE + "_thermal"]
    rows = [[freq, t, m, m, d, d, r, r] for freq, t, m, d, r in zip((10.0, 1e3), total, mirror, divider, source)]
    return names, rows


def test_noise_groups_add_in_power(tmp_path):
    names, rows = spectrum([40e-9, 4e-9], [30e-9, 30e-9], [1e-9, 2e-9])
    freq, vectors = read_noise_raw(noise_raw(tmp_path / "noise.raw", names, rows))
    assert list(freq) == [10.0, 1e3]
    groups = noise_groups(vectors)
    assert groups["error amplifier mirror (MN1, MN2)"] == pytest.approx([40e-9, 4e-9])
    assert groups["output divider (R1, R2)"] == pytest.approx([30e-9, 30e-9])
    assert groups["VREF source, 10 kOhm (testbench)"] == pytest.approx([1e-9, 2e-9])
    assert groups[OTHER_GROUP] == pytest.approx([0, 0])


def test_noise_groups_refuse_a_lost_or_doubled_source(tmp_path):
    names, rows = spectrum([40e-9, 4e-9], [30e-9, 30e-9], [1e-9, 2e-9])
    for row in rows:
        row[1] *= 1.1
    _, vectors = read_noise_raw(noise_raw(tmp_path / "high.raw", names, rows))
    with pytest.raises(MeasureError):
        noise_groups(vectors)
    with pytest.raises(MeasureError):
        noise_groups({"onoise_spectrum": np.ones(2)})
    with pytest.raises(MeasureError):
        noise_groups({MIRROR: np.ones(2)})


def test_noise_raw_refuses_a_garbled_file(tmp_path):
    names, rows = spectrum([40e-9, 4e-9], [30e-9, 30e-9], [1e-9, 2e-9])
    with pytest.raises(MeasureError):
        read_noise_raw(tmp_path / "missing.raw")
    with pytest.raises(MeasureError):
        read_noise_raw(noise_raw(tmp_path / "complex.raw", names, rows, flags="complex"))
    short = noise_raw(tmp_path / "short.raw", names, rows)
    short.write_text(short.read_text().rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        read_noise_raw(short)
    text = noise_raw(tmp_path / "word.raw", names, rows).read_text()
    (tmp_path / "word.raw").write_text(text.replace("3.000000000000000e-08", "x", 1))
    with pytest.raises(MeasureError):
        read_noise_raw(tmp_path / "word.raw")
