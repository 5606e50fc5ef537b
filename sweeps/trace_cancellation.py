"""Trace of the cancelling path at 1 MHz, with each part added for EN and the soft start taken out in turn."""

import argparse
import cmath
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.search import (  # noqa: E402
    LOAD_A,
    RIPPLE_HZ,
    Corner,
    SimulationError,
    bench_deck,
    check_regulation,
    op_check,
    pin_alters,
    run_ngspice,
)

CORE = "xdut.xreg.xcore"
AC_PROBES = ["v(VIN)", "v(VOUT)", "v(xdut.xreg.pg)", "v(VREF)"]
METER_PROBES = [f"v({CORE}.ffo)", "v(xdut.sum)", f"i(v.{CORE}.vtrace)"]
SHORT = "1m"
LEVEL_SHIFT = ("XMD1", "XMD2", "XMI1", "XMI2", "XMS")
CODE_TOLERANCE = 0.02
ROUNDS = 6


class TraceError(ValueError):
    """Raised when a variant cannot be built from the cells netlist."""


# Netlist edits

@dataclass(frozen=True)
class Change:
    cell: str
    rewrite: object
    added: tuple = ()
    what: str = ""


def _names(names):
    return re.compile(rf"(?:{'|'.join(map(re.escape, names))})(?:\[\d+\])?")


def remove(cell, *names, added=()):
    pattern = _names(names)
    return Change(cell, lambda words: [] if pattern.fullmatch(words[0]) else None, tuple(added), f"{cell} {'/'.join(names)}")


def short_switches(cell, gate):
    def rewrite(words):
        if len(words) > 5 and words[2] == gate and "nfet" in words[5]:
            return [f"rshort_{words[0]} {words[1]} {words[3]} {SHORT}"]
        return None

    return Change(cell, rewrite, (), f"{cell} nfet switches on {gate}")


def quiet_gates(cell, *names):
    pattern = _names(names)

    def rewrite(words):
        if pattern.fullmatch(words[0]) and words[2] == "VREF":
            return [" ".join(words[:2] + ["vref_quiet"] + words[3:])]
        return None

    return Change(cell, rewrite, ("vquiet vref_quiet VSS 0.6",), f"{cell} {'/'.join(names)} gates on VREF")


def meter():
    """Put a current meter and an alterable series resistor between R_ff and the summing node."""
    def rewrite(words):
        if len(words) > 4 and "res_high_po_1p41" in words[4] and "sum" in words[1:3]:
            return [" ".join("ff_meter" if word == "sum" else word for word in words)]
        return None

    return Change("ffrc_core", rewrite, ("vtrace ff_meter ff_trace 0", f"rtrace ff_trace sum {SHORT}"), "R_ff at sum")


def apply(text, change, exactly_one=False):
    lines, cell, hits = [], None, 0
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
        elif head == ".ends" and cell == change.cell:
            lines += change.added
            cell = None
        elif cell == change.cell and head[:1] in ("x", "m", "r", "c"):
            replaced = change.rewrite(words)
            if replaced is not None:
                hits += 1
                lines += replaced
                continue
        lines.append(line)
    if hits == 0 or (exactly_one and hits != 1):
        raise TraceError(f"{change.what}: {hits} instances found")
    return "\n".join(lines) + "\n"


PARTS = {
    "ramp": [remove("error_amp", "XM3")],
    "shift_sources": [remove("error_amp", "XMI1", "XMI2", added=("ishift_gn VIN gn dc 2u", "ishift_out VIN ea_out dc 2u"))],
    "shift": [remove("error_amp", *LEVEL_SHIFT, added=(f"rshift_join gn d1 {SHORT}", f"rshift_out x2 ea_out {SHORT}"))],
    "clamp": [remove("soft_start", "XMOK")],
    "switches": [short_switches("ffrc_core", "enable")],
    "guard": [remove("pass_stage", "XMPU", "XMDS")],
    "reference": [quiet_gates("soft_start", "XM2", "XMCL")],
}
CASES = {
    "as_is": ("as is", []),
    "ramp": ("1 ramp input out", PARTS["ramp"]),
    "shift_sources": ("2a MI1, MI2 ideal 2 uA", PARTS["shift_sources"]),
    "shift": ("2b level shift out", PARTS["shift"]),
    "clamp": ("3 start clamp sinks out", PARTS["clamp"]),
    "switches": ("4 core switches shorted", PARTS["switches"]),
    "guard": ("5 pull-up, discharge out", PARTS["guard"]),
    "all": ("6 all out (2b)", sum((PARTS[name] for name in ("ramp", "shift", "clamp", "switches", "guard")), [])),
    "reference": ("7 soft-start gates off VREF", PARTS["reference"]),
    "all_reference": ("6 and 7 out", sum((PARTS[name] for name in ("ramp", "shift", "clamp", "switches", "guard",
                                                                    "reference")), [])),
}


def variant(text, changes):
    text = apply(text, meter(), exactly_one=True)
    for change in changes:
        text = apply(text, change)
    return text


# Measurements

def input_resistance(ffo, summing, current):
    """Return the real resistance from ffo to sum, given the 1 Hz phasors of both nodes and of the path's current."""
    ffo, summing, current = (measure._complex(value, label) for value, label in
                             ((ffo, "ffo"), (summing, "sum"), (current, "current")))
    if current == 0:
        raise measure.MeasureError("no current in the feed-forward input path")
    resistance = (ffo - summing) / current
    if resistance.real <= 0 or abs(resistance.imag) > 1e-3 * resistance.real:
        raise measure.MeasureError(f"input path reads {resistance:.6g} Ohm, not a positive resistance")
    return resistance.real


def cancellation_miss_deg(h_on, h_off):
    """Return the angle in degrees by which the feed-forward part of h_on misses the antiphase of h_off."""
    on = measure._complex(h_on, "h_on")
    off = measure._complex(h_off, "h_off")
    if off == 0 or on == off:
        raise measure.MeasureError(f"no direct or no feed-forward part (h_on {on}, h_off {off})")
    return math.degrees(cmath.phase((on - off) / -off))


def null_estimate(codes, transfers):
    """Fit transfer = a + b code to the points and return (code, |transfer|) where that line passes nearest zero."""
    codes = measure._vector(codes, "codes")
    transfers = measure._vector(transfers, "transfers", complex_ok=True)
    if codes.size != transfers.size or codes.size < 2 or np.ptp(codes) == 0:
        raise measure.MeasureError(f"need two or more distinct codes with one transfer each, got {codes.size}")
    design = np.column_stack([np.ones(codes.size), codes])
    (offset, slope), *_ = np.linalg.lstsq(design.astype(complex), transfers, rcond=None)
    if slope == 0:
        raise measure.MeasureError("the transfer does not change with the code")
    code = -(offset * slope.conjugate()).real / abs(slope) ** 2
    return float(code), float(abs(offset + slope * code))


def degrees(value):
    return math.degrees(cmath.phase(value))


def rejection(value):
    return -20.0 * math.log10(abs(value))


# Runs

@dataclass(frozen=True)
class Point:
    label: str
    code: int
    ff_on: bool = True
    series: float = 1e-3


@dataclass(frozen=True)
class Reading:
    vout: complex
    gate: complex
    reference: complex
    rin: float


class NotRegulating(RuntimeError):
    """Raised when an operating point leaves VOUT outside its range."""


def run_points(corner, name, points):
    control = []
    for point in points:
        control += [
            pin_alters(point.code, point.ff_on),
            f"alter @r.{CORE}.rtrace[resistance]={point.series:.9g}",
            op_check(point.label),
            f"ac lin 3 {RIPPLE_HZ / 2:g} {RIPPLE_HZ * 1.5:g}",
            f"wrdata {point.label}_ac.txt {' '.join(AC_PROBES)}",
            "ac lin 3 1 3",
            f"wrdata {point.label}_rin.txt {' '.join(METER_PROBES)}",
        ]
    deck = bench_deck(
        corner,
        f"padripple cancellation trace {name} at corner {corner.name}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 1",
        f"iload VOUT VSS {LOAD_A:g}",
        points[0].code,
        points[0].ff_on,
        "\n".join(control),
    )
    outputs = [f"{point.label}_{kind}.txt" for point in points for kind in ("ac", "rin")]
    stdout = run_ngspice(corner, name, deck, outputs)
    try:
        check_regulation(stdout, [point.label for point in points])
    except measure.MeasureError as err:
        raise NotRegulating(str(err)) from None

    readings = {}
    for point in points:
        freq, ac = measure.read_wrdata(corner.directory / f"{point.label}_ac.txt", AC_PROBES)
        _, meter_values = measure.read_wrdata(corner.directory / f"{point.label}_rin.txt", METER_PROBES)
        readings[point.label] = Reading(
            measure.value_at(freq, ac["v(VOUT)"] / ac["v(VIN)"], RIPPLE_HZ),
            measure.value_at(freq, ac["v(xdut.xreg.pg)"] / ac["v(VIN)"], RIPPLE_HZ),
            measure.value_at(freq, ac["v(VREF)"] / ac["v(VIN)"], RIPPLE_HZ),
            input_resistance(*(meter_values[probe][0] for probe in METER_PROBES)),
        )
    return readings


def fine_null(corner, bank, code):
    """Find the null near code with an ideal resistor in series with R_ff, and return (equivalent code, reading, ohms)."""
    slope, intercept = np.polyfit(list(measure.CODES), [bank[each].rin for each in measure.CODES], 1)
    tried = {(reading.rin - intercept) / slope: (reading, 0.0) for reading in bank.values()}
    limit = 0.8 * bank[code].rin / abs(slope)

    def nearest_null():
        nearest = sorted(tried, key=lambda each: abs(tried[each][0].vout))[:3]
        return null_estimate(nearest, [tried[each][0].vout for each in nearest])[0]

    # A series resistor below zero ohms is fine in ngspice and reaches past code 15
    target = nearest_null()
    batch = [target, target + math.copysign(0.5, target - code)]
    for round_number in range(ROUNDS):
        batch = [code + max(-limit, min(limit, each - code)) for each in batch]
        points = [Point(f"fine{round_number}_{index}", code, True, intercept + slope * each - bank[code].rin)
                  for index, each in enumerate(batch)]
        try:
            readings = run_points(corner, f"fine{round_number}", points)
        except NotRegulating:
            break
        for point in points:
            reading = readings[point.label]
            tried[(reading.rin - intercept) / slope] = (reading, point.series)
        target = nearest_null()
        if min(abs(target - each) for each in tried) < CODE_TOLERANCE:
            break
        batch = [target]

    best = min(tried, key=lambda each: abs(tried[each][0].vout))
    return (best, *tried[best])


def trace(name, cells, header, spiceinit, out):
    label, changes = CASES[name]
    folder = out / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if spiceinit.is_file():
        shutil.copy(spiceinit, folder / ".spiceinit")
    netlist = folder / "cells.spice"
    netlist.write_text(variant(cells.read_text(), changes))
    corner = Corner(header.parent.name, folder, header, netlist)

    bank = run_points(corner, "codes", [Point(f"code{code}", code) for code in measure.CODES])
    bank = {code: bank[f"code{code}"] for code in measure.CODES}
    code, _ = measure.best_code({code: rejection(reading.vout) for code, reading in bank.items()})
    off = run_points(corner, "ff_off", [Point("ff_off", code, False)])["ff_off"]
    return {"label": label, "code": code, "on": bank[code], "off": off, "fine": fine_null(corner, bank, code)}


# Table

COLUMNS = ("case", "code", "|pg/VIN|", "pg deg", "VOUT/VIN dB", "VOUT deg", "FF deg", "miss deg",
           "FF off dB", "VREF/VIN dB", "bank best", "fine null")


def row(result):
    if "problem" in result:
        return [result["label"], result["problem"]] + [""] * (len(COLUMNS) - 2)
    on, off = result["on"], result["off"]
    cells = [
        result["label"],
        f"{result['code']}",
        f"{abs(on.gate):.4f}",
        f"{degrees(on.gate):.2f}",
        f"{-rejection(on.vout):.2f}",
        f"{degrees(on.vout):.1f}",
        f"{measure.contribution_phase_deg(on.gate, off.gate):.2f}",
        f"{cancellation_miss_deg(on.vout, off.vout):.2f}",
        f"{rejection(off.vout):.2f}",
        f"{-rejection(on.reference):.1f}",
        f"{rejection(on.vout):.2f} @ {result['code']}",
    ]
    code, reading, series = result["fine"]
    cells.append(f"{rejection(reading.vout):.2f} @ {code:.2f} ({series / 1e3:+.2f} kOhm)")
    return cells


def render(results):
    rows = [list(COLUMNS)] + [row(result) for result in results]
    widths = [max(len(cells[index]) for cells in rows if len(cells) > index) for index in range(len(COLUMNS))]
    lines = [" | ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in rows]
    lines.insert(1, "-+-".join("-" * width for width in widths))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of a signoff run of the trim bench (its --out)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, required=True, help="folder for the variant decks and runs")
    parser.add_argument("--cases", default=",".join(CASES), help=f"comma-separated, from {', '.join(CASES)}")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    names = args.cases.split(",")
    unknown = [name for name in names if name not in CASES]
    if unknown:
        parser.error(f"unknown cases: {', '.join(unknown)}")
    source = args.run / "spec" / "trim" / args.corner
    cells, header = source / "cells.spice", source / "header.spice"
    for path in (cells, header):
        if not path.is_file():
            parser.error(f"{path}: no such file")

    def attempt(name):
        try:
            result = trace(name, cells, header, args.run / "spice" / ".spiceinit", args.out.resolve())
        except NotRegulating as err:
            result = {"label": CASES[name][0], "problem": f"not regulating: {err}"}
        except (TraceError, SimulationError, measure.MeasureError) as err:
            result = {"label": CASES[name][0], "problem": f"failed: {err}"}
        print(f"{name} done", file=sys.stderr)
        return result

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(attempt, names))
    print(f"corner {args.corner} at its own supply and temperature, {LOAD_A * 1e3:g} mA, {RIPPLE_HZ / 1e6:g} MHz")
    print(render(results))
    return 1 if any("problem" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
