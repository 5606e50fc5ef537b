"""Print the figures of the datasheet decks from the waveforms and spectra they write."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, first_crossing, read_wrdata, settling_time, time_mean, value_at  # noqa: E402

VOUT_RANGE = (1.1, 1.3)
LEVEL_WINDOW_S = 5e-6

# line_step.sp
LINE_RISE_S = 20e-6
LINE_FALL_S = 120e-6
LINE_STOP_S = 220e-6

# startup.sp
SUPPLY_OHM = 0.1
VIN_READY_V = 1.62
STARTUP_STOP_S = 200e-6
SETTLE_FRACTION = 0.01

# noise.sp
NOISE_POINTS_HZ = {"1k": 1e3, "100k": 1e5, "1meg": 1e6}


def regulating(level, where):
    low, high = VOUT_RANGE
    if not low <= level <= high:
        raise MeasureError(f"VOUT is {level:.4g} V {where}, so padripple is not regulating")
    return level


def line_figures(t, vin, vout):
    """Peak deviation of VOUT after each edge of the line step, and the shift between the two levels."""
    low_line = regulating(time_mean(t, vout, LINE_RISE_S - LEVEL_WINDOW_S, LINE_RISE_S), "before the step")
    high_line = regulating(time_mean(t, vout, LINE_FALL_S - LEVEL_WINDOW_S, LINE_FALL_S), "at the high line")
    vin_step = time_mean(t, vin, LINE_FALL_S - LEVEL_WINDOW_S, LINE_FALL_S) - time_mean(
        t, vin, LINE_RISE_S - LEVEL_WINDOW_S, LINE_RISE_S
    )
    if not 0.3 < vin_step < 0.4:
        raise MeasureError(f"VIN steps by {vin_step:.4g} V, not by 0.36 V")
    rising = (t >= LINE_RISE_S) & (t <= LINE_FALL_S)
    falling = t >= LINE_FALL_S
    rise_peak = np.max(np.abs(vout[rising] - low_line))
    fall_peak = np.max(np.abs(vout[falling] - high_line))
    return {
        "line_rise_peak_mv": rise_peak * 1e3,
        "line_fall_peak_mv": fall_peak * 1e3,
        "line_peak_mv": max(rise_peak, fall_peak) * 1e3,
        "line_regulation_mv": (high_line - low_line) * 1e3,
    }


def startup_figures(t, supply, vin, vout):
    """Time from VIN reaching 1.62 V until VOUT stays within 1 % of its final value, overshoot and inrush."""
    final = regulating(time_mean(t, vout, STARTUP_STOP_S - 2 * LEVEL_WINDOW_S, STARTUP_STOP_S), "at the end")
    ready = first_crossing(t, vin, VIN_READY_V)
    settled = settling_time(t, vout, final, SETTLE_FRACTION)
    return {
        "startup_us": max(0.0, settled - ready) * 1e6,
        "startup_overshoot_mv": max(0.0, float(np.max(vout)) - final) * 1e3,
        "inrush_ma": float(np.max(supply - vin)) / SUPPLY_OHM * 1e3,
        "vout_final_v": final,
    }


def noise_figures(folder):
    """Noise density at 1 kHz, 100 kHz and 1 MHz with the feed-forward path on and off, in nV/rtHz."""
    figures = {}
    for state in ("on", "off"):
        freq, vectors = read_wrdata(Path(folder) / f"noise_ff_{state}.txt", ["onoise_spectrum"])
        density = vectors["onoise_spectrum"]
        if np.any(density <= 0):
            raise MeasureError(f"the ff_{state} spectrum is not positive everywhere")
        for label, hertz in NOISE_POINTS_HZ.items():
            figures[f"noise_{label}_ff_{state}_nv"] = abs(value_at(freq, density, hertz)) * 1e9
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("line", "startup", "noise"):
        print("usage: datasheet.py line|startup|noise (in $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] == "noise":
            figures = noise_figures(folder)
        elif argv[1] == "line":
            t, vectors = read_wrdata(folder / "line_step.txt", ["v(VIN)", "v(VOUT)"])
            figures = line_figures(t, vectors["v(VIN)"], vectors["v(VOUT)"])
        else:
            t, vectors = read_wrdata(folder / "startup.txt", ["v(supply)", "v(VIN)", "v(VOUT)"])
            figures = startup_figures(t, vectors["v(supply)"], vectors["v(VIN)"], vectors["v(VOUT)"])
    except MeasureError as err:
        print(f"datasheet.py: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
