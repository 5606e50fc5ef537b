"""Whole-circuit bench: code search, then start-up and 1 MHz ripple rejection in one transient at the corner."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure  # noqa: E402
from benches.search import (  # noqa: E402
    LOAD_A,
    RIPPLE_HZ,
    VOUT_RANGE,
    SimulationError,
    bench_deck,
    corner_from_environment,
    figure,
    run_ngspice,
    search_code,
)

RAMP_S = 20e-6
RIPPLE_V = 10e-3
STOP_S = 150e-6
PERIODS = 10
WINDOW_START_S = STOP_S - PERIODS / RIPPLE_HZ
VIN_READY_V = 1.62
SETTLE_FRACTION = 0.01
DRIFT_LIMIT_UV = 50.0
CALIBRATION_LIMIT_DB = 0.5

# One maximum step for the whole run keeps the deck simple, and at 2 ns
# it gives 500 samples a ripple period in the fit window.
OPTIONS = ".options reltol=1e-5 vntol=1e-9 abstol=1e-12"
TRAN = f"tran 1n {STOP_S:g} 0 2n uic"
OUTPUT = "tran.txt"
PROBES = ["v(VIN)", "v(VOUT)", "v(cal)"]

# Calibration divider of 20 series units over 16 parallel units
DIVIDER_TOP = 20
DIVIDER_BOTTOM = 16
DIVIDER_DB = 20.0 * math.log10(DIVIDER_TOP * DIVIDER_BOTTOM + 1)
UNIT = "sky130_fd_pr__res_high_po_1p41 l=7.5 mult=1"


def divider_lines():
    nodes = ["VIN"] + [f"cal_top{index}" for index in range(1, DIVIDER_TOP)] + ["cal"]
    lines = [f"xcal_top{index} {nodes[index]} {nodes[index + 1]} VSS {UNIT}" for index in range(DIVIDER_TOP)]
    lines += [f"xcal_bottom{index} cal VSS VSS {UNIT}" for index in range(DIVIDER_BOTTOM)]
    return "\n".join(lines)


def transient_deck(corner, code, ff_on):
    # The ripple source sits under the ramp, so the logic pins tied to supply see it too
    supply = "\n".join(
        [
            f"vsupply supply ripple pwl(0 0 {RAMP_S:g} {{vdd}})",
            f"vripple ripple 0 sin(0 {RIPPLE_V:g} {RIPPLE_HZ:g})",
        ]
    )
    # A resistor draws LOAD_A at 1.2 V and cannot pull VOUT below ground while the soft start
    # holds the pass device off
    load = f"rload VOUT VSS {1.2 / LOAD_A:g}"
    extra = f"\n* calibration divider\n{divider_lines()}\n\n{OPTIONS}\n"
    control = f"{TRAN}\nwrdata {OUTPUT} {' '.join(PROBES)}"
    return bench_deck(
        corner,
        f"padripple start-up and ripple rejection at corner {corner.name}, code {code}, "
        f"feed-forward {'on' if ff_on else 'off'}",
        supply,
        load,
        code,
        ff_on,
        control,
        extra,
        nodeset=False,
    )


def transient_figures(t, vin, vout, cal):
    """Return the figures of one transient: startup_us, rejection_db, calibration_db and drift_uv."""
    final = measure.time_mean(t, vout, WINDOW_START_S, STOP_S)
    low, high = VOUT_RANGE
    if not low <= final <= high:
        raise measure.MeasureError(f"VOUT ends at {final:.4g} V, so padripple did not start")
    ready = measure.first_crossing(t, vin, VIN_READY_V)
    settled = measure.settling_time(t, vout, final, SETTLE_FRACTION)
    if settled >= WINDOW_START_S:
        raise measure.MeasureError(
            f"VOUT settles at {settled * 1e6:.3g} us, inside the fit window from {WINDOW_START_S * 1e6:.3g} us"
        )

    ripple_in, _, _ = measure.fourier(t, vin, RIPPLE_HZ, WINDOW_START_S, PERIODS)
    ripple_out, _, drift = measure.fourier(t, vout, RIPPLE_HZ, WINDOW_START_S, PERIODS)
    ripple_cal, _, _ = measure.fourier(t, cal, RIPPLE_HZ, WINDOW_START_S, PERIODS)
    return {
        "startup_us": max(0.0, settled - ready) * 1e6,
        "rejection_db": measure.rejection_db(ripple_in, ripple_out),
        "calibration_db": measure.rejection_db(ripple_in, ripple_cal) - DIVIDER_DB,
        "drift_uv": drift * 1e6,
    }


def trust_problems(figures):
    """Return why the transient cannot be trusted, if it cannot."""
    problems = []
    if abs(figures["drift_uv"]) > DRIFT_LIMIT_UV:
        problems.append(f"VOUT drifts {figures['drift_uv']:.3g} uV over the window (limit {DRIFT_LIMIT_UV:g})")
    if abs(figures["calibration_db"]) > CALIBRATION_LIMIT_DB:
        problems.append(
            f"calibration divider reads {figures['calibration_db']:+.3g} dB off (limit {CALIBRATION_LIMIT_DB:g})"
        )
    return problems


def note(text):
    print(text, file=sys.stderr)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "--ff-off", action="store_true", help="run the transient with FF_EN low, for comparison with the AC figure"
    )
    options = parser.parse_args(arguments)

    try:
        corner = corner_from_environment()
        code, at_end = search_code(corner, note)
        if at_end:
            note(f"code {code} is at the end of the trim range")
        run_ngspice(corner, "transient", transient_deck(corner, code, not options.ff_off), [OUTPUT])
        t, vectors = measure.read_wrdata(corner.directory / OUTPUT, PROBES)
        figures = {"trim_code": code}
        figures.update(transient_figures(t, vectors["v(VIN)"], vectors["v(VOUT)"], vectors["v(cal)"]))
        lines = [figure(name, value) for name, value in figures.items()]
    except (SimulationError, measure.MeasureError) as err:
        note(f"whole: {err}")
        return 1

    problems = trust_problems(figures)
    if problems:
        for line in lines:
            note(f"not trusted: {line}")
        note(f"whole: {'; '.join(problems)}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
