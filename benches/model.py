"""Model bench: block responses fit padripple_model, which runs in Icarus and Verilator against the transistors."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import measure, model_fit  # noqa: E402
from benches.search import (  # noqa: E402
    LOAD_A,
    RIPPLE_HZ,
    ROOT,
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

MODEL_SOURCES = [ROOT / "model" / "timescale.sv", ROOT / "model" / "padripple_model.sv", ROOT / "model" / "padripple_tb.sv"]
PARAMS_FILE = "model_params.txt"
SIMULATORS = ("icarus", "verilator")

NODES = {
    "vin": "v(VIN)",
    "vout": "v(VOUT)",
    "vfb": "v(xdut.vfb)",
    "ea": "v(xdut.xreg.ea_out)",
    "ffo": "v(xdut.xreg.xcore.ffo)",
    "pg": "v(xdut.xreg.pg)",
}
PROBES = " ".join(NODES.values())
WIDE_SWEEP = "ac dec 10 1k 100meg"
CODE_SWEEP = "ac dec 1 100k 1meg"
REFERENCE_SWEEP = "ac dec 10 100k 10meg"
PASS_PREFIX = "xdut.xreg.xpass."
OP_ECHO = re.compile(r"^model_op (\w+) = (\S+)\s*$")
SHOW_MARK = re.compile(r"^model_show (begin (\w+)|end)\s*$")

# The model meets the transistors' rejection at 1 MHz by construction; at these points it is only compared
JUDGED_HZ = (1e5, 3e6)
# ngspice's "ac lin 2" gives its first point alone, so three
JUDGED_SWEEP = f"ac lin 3 {JUDGED_HZ[0]:g} {JUDGED_HZ[1]:g}"

# Pass device at lower loads, solved at 100 kHz where its capacitances carry
# less of the terminal currents than at 1 MHz
LOAD_HZ = 1e5

# Load step as in the step bench, 0.1 to 10 mA in 1 us, with the window cut to the dip
STEP_LOAD = "pwl(0 0.1m 20u 0.1m 21u 10m)"
STEP_TRAN = "tran 10n 60u 0 50n"
STEP_BEFORE = (15e-6, 20e-6)
STEP_AFTER = (20e-6, 60e-6)

# Model runs: sine on vin, then a Fourier sum over whole periods once settled
SINE_AMPLITUDE = 10e-3
SETTLE_US = 20
PERIODS = 10

# The model starts at its 10 mA operating point, and at 0.1 mA its loop is
# about 50 times slower, so the load is held low this long before the step.
STEP_SETTLE_US = 60

# Below 1 MHz a sine runs fewer periods, to keep Icarus runs short
LOW_PERIODS = 4


# Decks

def excitation(source, on):
    return f"alter {source} ac={1 if on else 0}"


def run_pair(tag):
    """Control lines for a VIN run and a load run, written to TAG_supply.txt and TAG_load.txt."""
    return [
        excitation("vsupply", True), excitation("iload", False), "{sweep}", f"wrdata {tag}_supply.txt {PROBES}",
        excitation("vsupply", False), excitation("iload", True), "{sweep}", f"wrdata {tag}_load.txt {PROBES}",
    ]


def pair_lines(tag, sweep):
    return [line.replace("{sweep}", sweep) for line in run_pair(tag)]


def load_tag(point):
    return f"load{point}"


def blocks_files():
    files = []
    tags = ["wide"] + [f"code{other:02d}_{mode}" for other in measure.CODES for mode in ("on", "off")]
    for tag in tags + [load_tag(point) for point in range(len(model_fit.LOAD_POINTS))]:
        files += [f"{tag}_supply.txt", f"{tag}_load.txt"]
    return files


def show_pass(label):
    return [f"echo model_show begin {label}", "show m : gm gds cgg id", "echo model_show end"]


def load_labels():
    return [load_tag(point) for point in range(len(model_fit.LOAD_POINTS))]


def blocks_deck(corner, code, nodesets=None):
    """Operating point, then VIN and load-current runs: a wide sweep at code, 1 MHz at every code, FF_EN high and
    low, and the pass device at lower loads. nodesets come from warm_start(corner, at_corner=True)."""
    steps = [
        op_check("blocks"),
        "let model_vin = v(VIN)",
        "let model_vout = v(VOUT)",
        "let model_vfb = v(xdut.vfb)",
        "echo model_op vin = $&model_vin",
        "echo model_op vout = $&model_vout",
        "echo model_op vfb = $&model_vfb",
        *show_pass("blocks"),
    ]
    steps += pair_lines("wide", WIDE_SWEEP)
    for other in measure.CODES:
        steps.append(pin_alters(other))
        steps += pair_lines(f"code{other:02d}_on", CODE_SWEEP)
        steps.append(pin_alters(ff_on=False))
        steps += pair_lines(f"code{other:02d}_off", CODE_SWEEP)
        steps.append(pin_alters(ff_on=True))

    # pass device at lower loads, trimmed code
    steps.append(pin_alters(code))
    for label, current in zip(load_labels(), model_fit.LOAD_POINTS):
        steps += [f"alter iload dc={current:g}", op_check(label), *show_pass(label)]
        steps += pair_lines(label, CODE_SWEEP)
    return bench_deck(
        corner,
        f"padripple block responses at corner {corner.name}, code {code}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 0",
        f"iload VOUT VSS dc {LOAD_A:g} ac 0",
        code,
        True,
        "\n".join(steps),
        warm=nodesets,
    )


def reference_deck(corner, code, nodesets=None):
    steps = []
    for ff_on in (True, False):
        label = "ff_on" if ff_on else "ff_off"
        steps += [pin_alters(ff_on=ff_on), op_check(label), REFERENCE_SWEEP, f"wrdata reference_{label}.txt v(VIN) v(VOUT)"]
        if ff_on:
            steps += [JUDGED_SWEEP, "wrdata reference_judged.txt v(VIN) v(VOUT)"]
    return bench_deck(
        corner,
        f"padripple rejection at corner {corner.name}, code {code}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 1",
        f"iload VOUT VSS {LOAD_A:g}",
        code,
        True,
        "\n".join(steps),
        warm=nodesets,
    )


def step_deck(corner, code):
    return bench_deck(
        corner,
        f"padripple load step 0.1 to {LOAD_A * 1e3:g} mA in 1 us at corner {corner.name}, code {code}",
        "vsupply supply 0 {vdd}",
        f"iload VOUT VSS {STEP_LOAD}",
        code,
        True,
        "\n".join(["save VOUT", STEP_TRAN, "wrdata step.txt v(VOUT)"]),
    )


# Read-out of the block runs

def show_sections(stdout):
    """Return {label: text} of the 'show' tables between the deck's model_show marks."""
    sections = {}
    label = None
    lines = []
    for line in stdout.splitlines():
        match = SHOW_MARK.match(line.strip())
        if not match:
            if label is not None:
                lines.append(line)
            continue
        if match[2]:
            if label is not None:
                raise measure.MeasureError(f"'show' tables of {label} have no end")
            label, lines = match[2], []
        else:
            if label is None:
                raise measure.MeasureError("an end of 'show' tables without a beginning")
            if label in sections:
                raise measure.MeasureError(f"'show' tables of {label} appear twice")
            sections[label] = "\n".join(lines)
            label = None
    if label is not None:
        raise measure.MeasureError(f"'show' tables of {label} have no end")
    return sections


def show_section(stdout, label):
    sections = show_sections(stdout)
    if label not in sections:
        raise measure.MeasureError(f"no 'show' tables for {label}")
    return sections[label]


def read_op(stdout):
    """Return the operating point echoed by the blocks deck and the pass device's summed gm, gds, cgg and id."""
    values = {}
    for line in stdout.splitlines():
        match = OP_ECHO.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasureError(f"operating point {match[1]} reads {match[2]!r}") from None
    device = pass_device(show_section(stdout, "blocks"))
    op = {name: values.get(name) for name in ("vin", "vout", "vfb")}
    missing = [name for name, value in op.items() if value is None]
    if missing:
        raise measure.MeasureError(f"no operating point for {', '.join(missing)}")
    op["iload"] = LOAD_A
    op["c_gate"] = device["cgg"]
    op["gm_device"] = device["gm"]
    op["gds_device"] = device["gds"]
    divider_current = device["id"] - LOAD_A
    if not divider_current > 0:
        raise measure.MeasureError(f"pass device carries {device['id']:.6g} A, not more than the {LOAD_A:g} A load")
    op["r_divider"] = op["vout"] / divider_current
    return op


def pass_device(stdout):
    """Sum gm, gds, cgg and id over the pass device's instances in the tables of 'show m'."""
    totals = {"gm": 0.0, "gds": 0.0, "cgg": 0.0, "id": 0.0}
    found = 0
    models = None
    for line in stdout.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "model":
            models = fields[1:]
            continue
        if models is not None and fields[0] in totals:
            values = fields[1:]
            if len(values) != len(models):
                raise measure.MeasureError(f"'show' row {fields[0]} has {len(values)} values for {len(models)} devices")
            for model, value in zip(models, values):
                if model.startswith(PASS_PREFIX):
                    try:
                        totals[fields[0]] += float(value)
                    except ValueError:
                        raise measure.MeasureError(f"pass device {fields[0]} reads {value!r}") from None
                    if fields[0] == "gm":
                        found += 1
    if found == 0:
        raise measure.MeasureError("no pass device in the 'show' tables")
    if totals["id"] < 0:
        totals["id"] = -totals["id"]
    return totals


def read_run(folder, name):
    freq, vectors = measure.read_wrdata(Path(folder) / name, list(NODES.values()))
    return freq, {key: vectors[probe] for key, probe in NODES.items()}


def pass_conductances(supply, load, freq, r_divider):
    """Solve the pass device's gm and gds from the VIN run and the load run at one frequency.

    The load run drives 1 A out of VOUT, so in both runs the device current
    gm (vin - pg) + gds (vin - vout) equals what the output capacitor, its ESR,
    the divider and the load source take.
    """
    s = 2j * math.pi * freq
    output = 1.0 / (model_fit.ESR + 1.0 / (s * model_fit.C_OUT)) + 1.0 / r_divider
    rows = []
    currents = []
    for run, drive in ((supply, 0.0), (load, 1.0)):
        rows.append([run["vin"] - run["pg"], run["vin"] - run["vout"]])
        currents.append(output * run["vout"] + drive)
    gm, gds = np.linalg.solve(np.array(rows), np.array(currents))
    return gm.real, gds.real


def split_runs(folder, tag, r_divider):
    """Return (freq, transfers) of a VIN run and a load run split per VIN and per VOUT."""
    freq, supply = read_run(folder, f"{tag}_supply.txt")
    freq_load, load = read_run(folder, f"{tag}_load.txt")
    if freq.shape != freq_load.shape or np.any(np.abs(freq / freq_load - 1) > 1e-9):
        raise measure.MeasureError(f"{tag}: the two runs have different frequencies")
    parts = model_fit.split(supply, load, ("vin", "vout"))
    transfers = {"freq": freq}
    for node in ("ea", "ffo", "pg"):
        transfers[f"{node}_v"], transfers[f"{node}_o"] = parts[node]
    index = int(np.argmin(np.abs(np.log(freq / model_fit.FIT_HZ))))
    at = {key: {name: value[index] for name, value in run.items()} for key, run in (("supply", supply), ("load", load))}
    transfers["gm"], transfers["gds"] = pass_conductances(at["supply"], at["load"], freq[index], r_divider)
    return freq, transfers


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(np.log(freq / target))))
    if abs(freq[index] / target - 1) > 1e-6:
        raise measure.MeasureError(f"the sweep has no point at {target:g} Hz")
    return {name: value[index] for name, value in values.items()}


def read_loads(folder, stdout, r_divider):
    """Return the pass device's current, gm and gds at every one of LOAD_POINTS, gm and gds solved at LOAD_HZ."""
    loads = []
    for label, current in zip(load_labels(), model_fit.LOAD_POINTS):
        device = pass_device(show_section(stdout, label))
        if not device["id"] > current:
            raise measure.MeasureError(
                f"{label}: pass device carries {device['id']:.6g} A, not more than the {current:g} A load"
            )
        freq, supply = read_run(folder, f"{label}_supply.txt")
        freq_load, load = read_run(folder, f"{label}_load.txt")
        if freq.shape != freq_load.shape or np.any(np.abs(freq / freq_load - 1) > 1e-9):
            raise measure.MeasureError(f"{label}: the two runs have different frequencies")
        gm, gds = pass_conductances(
            at_frequency(freq, supply, LOAD_HZ), at_frequency(freq, load, LOAD_HZ), LOAD_HZ, r_divider
        )
        if not gm > 0 or not gds > 0:
            raise measure.MeasureError(f"{label}: pass device gm {gm!r} and gds {gds!r} must be positive")
        loads.append({"current": device["id"], "gm": gm, "gds": gds})
    return loads


def fit_blocks(folder, op, loads):
    _, wide = split_runs(folder, "wide", op["r_divider"])
    codes = {}
    for code in measure.CODES:
        codes[code] = {}
        for mode in ("on", "off"):
            freq, transfers = split_runs(folder, f"code{code:02d}_{mode}", op["r_divider"])
            index = int(np.argmin(np.abs(np.log(freq / model_fit.FIT_HZ))))
            codes[code][mode] = {
                key: (value[index] if isinstance(value, np.ndarray) else value)
                for key, value in transfers.items()
                if key != "freq"
            }
    return model_fit.fit(op, wide, codes, loads)


# Transistor references

def reference_figures(folder):
    rejection = {}
    for label in ("ff_on", "ff_off"):
        freq, vectors = measure.read_wrdata(Path(folder) / f"reference_{label}.txt", ["v(VIN)", "v(VOUT)"])
        rejection[label] = measure.rejection_at_db(freq, vectors["v(VIN)"], vectors["v(VOUT)"], RIPPLE_HZ)
    return rejection["ff_on"], rejection["ff_off"]


def judged_figures(folder):
    """Return {frequency: rejection} of the transistors at JUDGED_HZ, FF_EN high."""
    freq, vectors = measure.read_wrdata(Path(folder) / "reference_judged.txt", ["v(VIN)", "v(VOUT)"])
    return {target: measure.rejection_at_db(freq, vectors["v(VIN)"], vectors["v(VOUT)"], target) for target in JUDGED_HZ}


def dip_mv(t, vout):
    before = measure.time_mean(t, vout, *STEP_BEFORE)
    inside = (t >= STEP_AFTER[0]) & (t <= STEP_AFTER[1])
    if not inside.any():
        raise measure.MeasureError("no samples after the load step")
    return 1e3 * (before - float(np.min(vout[inside])))


# Model runs

def run_tool(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, check=False)
    except OSError as err:
        raise SimulationError(f"cannot start {command[0]}: {err}") from None
    log = Path(folder) / log_name
    log.write_text(" ".join(str(part) for part in command) + "\n" + result.stdout + "\n--- stderr ---\n" + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def build_models(folder):
    """Build the testbench in Icarus and in Verilator inside folder, and return the command that runs each."""
    folder = Path(folder).resolve()
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise SimulationError(f"{source}: no such file")
    sources = [str(source) for source in MODEL_SOURCES]
    run_tool(["iverilog", "-g2012", "-o", "model.vvp", *sources], folder, "icarus_build.log")
    build = folder / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run_tool(
        ["verilator", "--binary", "-j", "1", "-Wall", "--timescale", "1ns/1ps", "--top-module", "TB",
         "-Mdir", str(build), "-o", "model_tb", *sources],
        folder,
        "verilator_build.log",
    )
    return {"icarus": ["vvp", "-n", "model.vvp"], "verilator": [str(build / "model_tb")]}


def settle_us(freq):
    """Settling before a sine is read: SETTLE_US, or four periods where those are longer."""
    return max(SETTLE_US, 4e6 / freq)


def model_plusargs(params_file, code, ff_on, mode, out, freq=RIPPLE_HZ, periods=PERIODS):
    return [
        f"+model_params={params_file}",
        f"+code={code}",
        f"+ff_en={int(bool(ff_on))}",
        f"+mode={mode}",
        f"+freq={freq:.9g}",
        f"+amplitude={SINE_AMPLITUDE:g}",
        f"+settle_us={STEP_SETTLE_US if mode == 'step' else settle_us(freq):g}",
        f"+periods={periods}",
        f"+out={out}",
    ]


def periods_at(freq):
    return PERIODS if freq >= RIPPLE_HZ else LOW_PERIODS


def model_rejection_db(runner, folder, params_file, code, ff_on, tag, freq=RIPPLE_HZ):
    out = f"{tag}.txt"
    (Path(folder) / out).unlink(missing_ok=True)
    run_tool(runner + model_plusargs(params_file, code, ff_on, "sine", out, freq, periods_at(freq)), folder, f"{tag}.log")
    return sine_rejection_db(Path(folder) / out, freq)


def hertz_name(freq):
    return f"{freq / 1e6:g}meg" if freq >= 1e6 else f"{freq / 1e3:g}k"


def read_samples(path):
    t, vectors = measure.read_wrdata(path, ["vin", "vout"])
    return t, vectors["vin"], vectors["vout"]


def sine_rejection_db(path, freq):
    """Return the rejection of a model run from Fourier sums over its whole periods."""
    t, vin, vout = read_samples(path)
    periods = int(math.floor((t[-1] - t[0]) * freq * (1 + 1e-9)))
    if periods < 1:
        raise measure.MeasureError(f"{path}: the record holds less than one period")
    start = t[-1] - periods / freq
    vin_amplitude, _, _ = measure.fourier(t, vin, freq, max(start, t[0]), periods)
    vout_amplitude, _, _ = measure.fourier(t, vout, freq, max(start, t[0]), periods)
    return measure.rejection_db(vin_amplitude, vout_amplitude)


def model_dip_mv(runner, folder, params_file, code, tag):
    out = f"{tag}.txt"
    (Path(folder) / out).unlink(missing_ok=True)
    run_tool(runner + model_plusargs(params_file, code, True, "step", out), folder, f"{tag}.log")
    t, _, vout = read_samples(Path(folder) / out)
    return dip_mv(t, vout)


def worst_difference(model_by_simulator, reference):
    """Return the largest |model - reference| over the simulators."""
    if not model_by_simulator:
        raise measure.MeasureError("no model figures to compare")
    differences = []
    for simulator, value in model_by_simulator.items():
        for name, number in ((simulator, value), ("reference", reference)):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise measure.MeasureError(f"{name} figure is {number!r}")
        differences.append(abs(value - reference))
    return max(differences)


def worst_judged_difference(model, reference):
    """Return the largest |model - transistors| over JUDGED_HZ and the simulators.

    model maps each simulator to {frequency: rejection}; reference maps each
    frequency to the transistors' rejection.
    """
    if not model:
        raise measure.MeasureError("no model figures to compare")
    differences = []
    for target in JUDGED_HZ:
        if target not in reference:
            raise measure.MeasureError(f"no transistor figure at {target:g} Hz")
        by_simulator = {}
        for simulator, values in model.items():
            if target not in values:
                raise measure.MeasureError(f"no {simulator} figure at {target:g} Hz")
            by_simulator[simulator] = values[target]
        differences.append(worst_difference(by_simulator, reference[target]))
    return max(differences)


def worst_ratio(model_by_simulator, reference):
    """Return the model's figure over the reference for the simulator farthest from it (by the log of the ratio)."""
    if not model_by_simulator:
        raise measure.MeasureError("no model figures to compare")
    reference = _finite(reference)
    if not reference > 0:
        raise measure.MeasureError(f"reference figure is {reference!r}, not positive")
    ratios = []
    for value in model_by_simulator.values():
        value = _finite(value)
        if not value > 0:
            raise measure.MeasureError(f"model figure is {value!r}, not positive")
        ratios.append(value / reference)
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def least_improvement(model):
    """Return the smaller feed-forward improvement (FF_EN high less low, dB) of the simulators' runs."""
    return min(_finite(runs["on"]) - _finite(runs["off"]) for runs in _runs(model))


def least_ff_off(model):
    return min(_finite(runs["off"]) for runs in _runs(model))


def largest_dip(model):
    return max(_finite(runs["dip"]) for runs in _runs(model))


def _runs(model):
    if not model:
        raise measure.MeasureError("no model runs")
    return model.values()


def _finite(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise measure.MeasureError(f"model figure is {value!r}")
    return value


def note(text):
    print(text, file=sys.stderr)


def main():
    try:
        corner = corner_from_environment()
        folder = corner.directory
        code, _ = search_code(corner, note)

        # the block and reference runs share the corner's supply, temperature and 10 mA
        nodesets = warm_start(corner, at_corner=True)
        stdout = run_ngspice(corner, "blocks", blocks_deck(corner, code, nodesets), blocks_files())
        check_regulation(stdout, ["blocks"] + load_labels())
        op = read_op(stdout)
        loads = read_loads(folder, stdout, op["r_divider"])
        params = fit_blocks(folder, op, loads)
        params_file = folder / PARAMS_FILE
        model_fit.write_params(
            params_file, params, f"padripple_model parameters at corner {corner.name}, fitted by benches/model.py"
        )
        equations = {ff_on: model_fit.rejection_db(params, RIPPLE_HZ, code, ff_on) for ff_on in (True, False)}
        equations_judged = {target: model_fit.rejection_db(params, target, code, True) for target in JUDGED_HZ}

        references = ["reference_ff_on.txt", "reference_ff_off.txt", "reference_judged.txt"]
        stdout = run_ngspice(corner, "reference", reference_deck(corner, code, nodesets), references)
        check_regulation(stdout, ["ff_on", "ff_off"])
        psrr, psrr_ff_off = reference_figures(folder)
        judged = judged_figures(folder)

        stdout = run_ngspice(corner, "step", step_deck(corner, code), ["step.txt"])
        t, vectors = measure.read_wrdata(folder / "step.txt", ["v(VOUT)"])
        transistor_dip = dip_mv(t, vectors["v(VOUT)"])

        runners = build_models(folder)
        model = {}
        for simulator in SIMULATORS:
            runner = runners[simulator]
            model[simulator] = {
                "on": model_rejection_db(runner, folder, params_file, code, True, f"{simulator}_ff_on"),
                "off": model_rejection_db(runner, folder, params_file, code, False, f"{simulator}_ff_off"),
                "dip": model_dip_mv(runner, folder, params_file, code, f"{simulator}_step"),
                "judged": {
                    target: model_rejection_db(
                        runner, folder, params_file, code, True, f"{simulator}_{hertz_name(target)}", target
                    )
                    for target in JUDGED_HZ
                },
            }

        judged_by_simulator = {name: model[name]["judged"] for name in SIMULATORS}
        figures = {
            "psrr_error_db": worst_difference({name: model[name]["on"] for name in SIMULATORS}, psrr),
            "model_psrr_1meg_icarus_db": model["icarus"]["on"],
            "model_psrr_1meg_verilator_db": model["verilator"]["on"],
            "psrr_1meg_db": psrr,
            "ff_improvement_db": least_improvement(model),
            "model_psrr_1meg_ff_off_db": least_ff_off(model),
            "psrr_1meg_ff_off_db": psrr_ff_off,
            "model_dip_mv": largest_dip(model),
            "dip_mv": transistor_dip,
            "dip_ratio": worst_ratio({name: model[name]["dip"] for name in SIMULATORS}, transistor_dip),
            "psrr_judged_error_db": worst_judged_difference(judged_by_simulator, judged),
        }
        for target in JUDGED_HZ:
            for simulator in SIMULATORS:
                figures[f"model_psrr_{hertz_name(target)}_{simulator}_db"] = model[simulator]["judged"][target]
            figures[f"psrr_{hertz_name(target)}_db"] = judged[target]
        figures["trim_code"] = code
        lines = [figure(name, value) for name, value in figures.items()]
    except (SimulationError, measure.MeasureError) as err:
        note(f"model: {err}")
        return 1

    note(f"corner {corner.name}, code {code}, {LOAD_A * 1e3:g} mA; fitted at 1 MHz, judged at 100 kHz and 3 MHz")
    note(f"{'':26}{'1 MHz':>11}{'FF_EN low':>12}{'100 kHz':>12}{'3 MHz':>12}{'dip':>10}")
    note(
        f"transistors               {psrr:8.2f} dB {psrr_ff_off:8.2f} dB {judged[JUDGED_HZ[0]]:8.2f} dB "
        f"{judged[JUDGED_HZ[1]]:8.2f} dB {transistor_dip:6.2f} mV"
    )
    note(
        f"model equations (Python)  {equations[True]:8.2f} dB {equations[False]:8.2f} dB "
        f"{equations_judged[JUDGED_HZ[0]]:8.2f} dB {equations_judged[JUDGED_HZ[1]]:8.2f} dB"
    )
    for simulator in SIMULATORS:
        values = model[simulator]
        note(
            f"model, {simulator:<18} {values['on']:8.2f} dB {values['off']:8.2f} dB "
            f"{values['judged'][JUDGED_HZ[0]]:8.2f} dB {values['judged'][JUDGED_HZ[1]]:8.2f} dB {values['dip']:6.2f} mV"
        )
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
