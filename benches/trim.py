"""Trim bench: code search, supply rejection at the corner with the feed-forward path on and off, trim bank steps."""

import cmath
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure  # noqa: E402
from benches.search import (  # noqa: E402
    LOAD_A,
    RIPPLE_HZ,
    SimulationError,
    bench_deck,
    check_regulation,
    corner_from_environment,
    figure,
    op_check,
    pin_alters,
    run_ngspice,
    search_code,
    warm_start,
)

SWEEP = "ac dec 40 10 10meg"
BAND = (10.0, RIPPLE_HZ)
HIGH_HZ = 10e6
AC_PROBES = ["v(VIN)", "v(VOUT)", "v(xdut.xreg.pg)"]
BANK_PROBES = ["v(xdut.xreg.xcore.ffo)", "v(xdut.xreg.xcore.rb)", "v(xdut.sum)"]

# RG runs from sum to VSS, so (pg - sum) / (sum - ffo) is not RF / Rin. The
# bank and RFF carry the same current, so the gain is read as RFF / Rin =
# (rb - sum) / (ffo - sum), and the fixed RF / RFF drops out of every step and
# span. At 1 Hz the capacitors carry no current worth counting.
BANK_SWEEP = "ac lin 3 1 3"
BANK_PHASE_LIMIT = 1e-3


def ac_file(ff_on):
    return "ac_ff_on.txt" if ff_on else "ac_ff_off.txt"


def bank_file(code):
    return f"bank_{code:02d}.txt"


def op_label(ff_on):
    return "ff_on" if ff_on else "ff_off"


def op_labels():
    return [op_label(True), op_label(False)] + [f"bank{code}" for code in measure.CODES]


def corner_deck(corner, code, nodesets=None):
    """Return the deck of rejection and bank gain at the corner; nodesets from warm_start(corner, at_corner=True)."""
    steps = []
    for ff_on in (True, False):
        steps += [
            pin_alters(ff_on=ff_on),
            op_check(op_label(ff_on)),
            SWEEP,
            f"wrdata {ac_file(ff_on)} {' '.join(AC_PROBES)}",
        ]
    steps.append(pin_alters(ff_on=True))
    for bank_code in measure.CODES:
        steps += [
            pin_alters(bank_code),
            op_check(f"bank{bank_code}"),
            BANK_SWEEP,
            f"wrdata {bank_file(bank_code)} {' '.join(BANK_PROBES)}",
        ]
    return bench_deck(
        corner,
        f"padripple rejection and trim bank at corner {corner.name}, code {code}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 1",
        f"iload VOUT VSS {LOAD_A:g}",
        code,
        True,
        "\n".join(steps),
        warm=nodesets,
    )


def rejection_figures(folder):
    sweeps = {}
    for ff_on in (True, False):
        freq, vectors = measure.read_wrdata(Path(folder) / ac_file(ff_on), AC_PROBES)
        sweeps[ff_on] = (freq, vectors)

    rejection = {}
    for ff_on, (freq, vectors) in sweeps.items():
        rejection[ff_on] = measure.rejection_at_db(freq, vectors["v(VIN)"], vectors["v(VOUT)"], RIPPLE_HZ)
    freq, on = sweeps[True]
    band, _ = measure.worst_rejection_db(freq, on["v(VIN)"], on["v(VOUT)"], *BAND)

    gate = {}
    for ff_on, (freq, vectors) in sweeps.items():
        gate[ff_on] = measure.value_at(freq, vectors["v(xdut.xreg.pg)"] / vectors["v(VIN)"], RIPPLE_HZ)

    return {
        "psrr_1meg_db": rejection[True],
        "psrr_10meg_db": measure.rejection_at_db(freq, on["v(VIN)"], on["v(VOUT)"], HIGH_HZ),
        "psrr_band_db": band,
        "psrr_1meg_ff_off_db": rejection[False],
        "ff_improvement_db": rejection[True] - rejection[False],
        "ff_phase_deg": measure.contribution_phase_deg(gate[True], gate[False]),
    }


def bank_gain(ffo, rb, summing):
    """Return (rb - sum) / (ffo - sum), the summing network gain over RF / RFF, from one AC point."""
    try:
        ffo, rb, summing = (complex(value) for value in (ffo, rb, summing))
    except (TypeError, ValueError):
        raise measure.MeasureError(f"bank probes are not numbers: {ffo!r}, {rb!r}, {summing!r}") from None
    if not all(cmath.isfinite(value) for value in (ffo, rb, summing)):
        raise measure.MeasureError(f"bank probes are not finite: {ffo}, {rb}, {summing}")
    if ffo == summing:
        raise measure.MeasureError("ffo and sum are equal, so the input resistor carries no signal")
    gain = (rb - summing) / (ffo - summing)
    if abs(gain.imag) > BANK_PHASE_LIMIT * abs(gain.real):
        raise measure.MeasureError(f"network gain {gain:.6g} is not real, the probes may be wrong")
    return gain.real


def bank_figures(folder):
    ratios = []
    for code in measure.CODES:
        _, vectors = measure.read_wrdata(Path(folder) / bank_file(code), BANK_PROBES)
        ratios.append(bank_gain(*(vectors[probe][0] for probe in BANK_PROBES)))
    steps, monotonic = measure.steps_pct(ratios)
    middle = ratios[8]
    return {
        "bank_step_max_pct": max(abs(step) for step in steps),
        "bank_monotonic": monotonic,
        "bank_span_low_pct": 100.0 * (ratios[0] / middle - 1.0),
        "bank_span_high_pct": 100.0 * (ratios[15] / middle - 1.0),
    }, ratios


def note(text):
    print(text, file=sys.stderr)


def main():
    try:
        corner = corner_from_environment()
        code, at_end = search_code(corner, note)
        outputs = [ac_file(True), ac_file(False)] + [bank_file(bank_code) for bank_code in measure.CODES]
        nodesets = warm_start(corner, at_corner=True)
        stdout = run_ngspice(corner, "corner", corner_deck(corner, code, nodesets), outputs)
        check_regulation(stdout, op_labels())
        figures = {"trim_code": code, "trim_at_end": at_end}
        figures.update(rejection_figures(corner.directory))
        bank, ratios = bank_figures(corner.directory)
        figures.update(bank)
        lines = [figure(name, value) for name, value in figures.items()]
    except (SimulationError, measure.MeasureError) as err:
        note(f"trim: {err}")
        return 1
    for bank_code, ratio in enumerate(ratios):
        note(f"bank code {bank_code:2d}: gain {ratio:.6f} x RF/RFF")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
