"""Print the figures of the datasheet decks from the waveforms and spectra they write."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (  # noqa: E402
    MeasureError,
    first_crossing,
    read_ascii_raw,
    read_wrdata,
    settling_time,
    time_mean,
    value_at,
)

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

# noise.sp contributors: the datasheet's groups, first match wins
NOISE_GROUPS = (
    ("error amplifier mirror (MN1, MN2)", re.compile(r"\.xea\.xmn\d\.")),
    ("error amplifier pair (M1, M2)", re.compile(r"\.xea\.xm[12]\.")),
    ("output divider (R1, R2)", re.compile(r"\.xpass\.xr[12]\[")),
    ("VREF source, 10 kOhm (testbench)", re.compile(r"^onoise_rref$")),
    ("rest of the error amplifier", re.compile(r"\.xea\.")),
)
OTHER_GROUP = "everything else"
NOISE_SUM_TOLERANCE = 0.01
NOISE_PARTS = re.compile(r"_(thermal|1overf|flicker|shot|id|rs)$")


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


def read_noise_raw(path):
    """Return (frequency, {vector: values}) from the ASCII raw file of one real .noise spectrum."""
    variables, table = read_ascii_raw(path)
    names = [name for name, _ in variables]
    if len(table) < 2 or names[0] != "frequency":
        raise MeasureError(f"{path}: not a spectrum of two points or more against frequency")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names) if index}


def is_noise_source(name):
    """True for a vector that holds one noise source's whole output density, not one of its parts."""
    if name.startswith("onoise.m."):
        return name.rsplit(".", 1)[-1].startswith("m")
    if name.startswith("onoise_r.") and re.search(r"\.x0\.", name):
        return name.endswith((".rbody", ".rhead"))
    return name.startswith("onoise_") and name != "onoise_spectrum" and not NOISE_PARTS.search(name)


def noise_groups(vectors):
    """Return {group: output density} over NOISE_GROUPS and OTHER_GROUP, summed in power.

    The groups must add up to onoise_spectrum, so that no source is lost or counted twice.
    """
    if "onoise_spectrum" not in vectors:
        raise MeasureError("no onoise_spectrum")
    powers = {label: 0.0 for label, _ in NOISE_GROUPS}
    powers[OTHER_GROUP] = 0.0
    found = 0
    for name, density in vectors.items():
        if not is_noise_source(name):
            continue
        found += 1
        label = next((label for label, pattern in NOISE_GROUPS if pattern.search(name)), OTHER_GROUP)
        powers[label] = powers[label] + np.asarray(density, dtype=float) ** 2
    if not found:
        raise MeasureError("no noise sources in the spectrum")
    total = sum(np.broadcast_to(power, np.shape(vectors["onoise_spectrum"])) for power in powers.values())
    expected = np.asarray(vectors["onoise_spectrum"], dtype=float) ** 2
    if np.any(np.abs(total - expected) > NOISE_SUM_TOLERANCE * expected):
        worst = np.max(np.abs(total / expected - 1))
        raise MeasureError(f"the sources add up to the total within {worst:.1%} only")
    return {label: np.sqrt(np.broadcast_to(power, expected.shape)) for label, power in powers.items()}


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
