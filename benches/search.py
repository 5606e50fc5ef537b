"""Testbench decks, ngspice runs and the trim code search shared by the trim and whole benches."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

from benches import measure

ROOT = Path(__file__).resolve().parents[1]
# ffrc_core comes with the cells, as the extraction of its layout
LEVELS = (ROOT / "spice" / "padripple.spice",)

SEARCH_TEMP = 27
SEARCH_VDD = 1.8
RIPPLE_HZ = 1e6
LOAD_A = 10e-3
POWER_ON_CODE = 8
TRIM_PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
PIN_ON = "1k"
PIN_OFF = "1e12"

VOUT_RANGE = (1.1, 1.3)

# An ideal sink holds VOUT at any negative voltage, which gives an operating point a second,
# latched solution with the pass device off. Real loads stop near ground, so every load is
# clamped there by a kit diode.
VOUT_CLAMP = "xclamp VSS VOUT sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40"

NODESET = ".nodeset v(xdut.xreg.xbias.nb)=0.7 v(xdut.xreg.xbias.pb)=0.9"
OP_LINE = re.compile(r"^op_vout (\S+) = (\S*)\s*$")

DONE = "padripple_run_complete"
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# Anything else that ngspice writes to stderr fails the run. A gmin or source
# stepping that fails is followed by the next method, and by an abort message
# when none is left, so those lines alone are not failures. The kit's diodes set IKR to 0,
# which ngspice reports as too small for the clamp before it leaves the knee out, as intended.
QUIET = re.compile(
    r"^\s*$|^Note:|^Warning: (dynamic |true |spice3 )?gmin stepping failed|^Warning: source stepping failed"
    r"|^Warning: xclamp:\w+: IKR too small - model effect disabled!$",
    re.I,
)
ALARM = re.compile(r"\berror\b|abort|too small|singular|fatal|no such|not found", re.I)


class SimulationError(RuntimeError):
    """Raised when a run fails or leaves output that cannot be trusted."""


@dataclass(frozen=True)
class Corner:
    name: str
    directory: Path
    header: Path
    netlist: Path


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    corner = Corner(
        environment["SIGNOFF_CORNER"],
        Path(environment["SIGNOFF_DIR"]).resolve(),
        Path(environment["SIGNOFF_HEADER"]).resolve(),
        Path(environment["SIGNOFF_NETLIST"]).resolve(),
    )
    if not corner.directory.is_dir():
        raise SimulationError(f"{corner.directory}: no such folder")
    for path in (corner.header, corner.netlist, *LEVELS):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    return corner


# Logic pins

def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in measure.CODES:
        raise ValueError(f"trim code must be 0 to 15, got {code!r}")


def pin_levels(code, ff_on):
    """Return {pin: True when tied high} for a trim code and the feed-forward enable."""
    _check_code(code)
    levels = {pin: bool(code >> bit & 1) for bit, pin in enumerate(TRIM_PINS)}
    levels["FF_EN"] = bool(ff_on)
    return levels


def pin_resistors(code, ff_on):
    """Return the pull-up and pull-down resistor of every logic pin, set for code and ff_on."""
    lines = []
    for pin, high in pin_levels(code, ff_on).items():
        name = pin.lower()
        lines.append(f"rup_{name} supply {pin} {PIN_ON if high else PIN_OFF}")
        lines.append(f"rdown_{name} {pin} VSS {PIN_OFF if high else PIN_ON}")
    return "\n".join(lines)


def pin_alters(code=None, ff_on=None):
    """Return alter commands that move the trim pins to code and FF_EN to ff_on (None leaves them)."""
    levels = {}
    if code is not None:
        levels.update(pin_levels(code, False))
        levels.pop("FF_EN")
    if ff_on is not None:
        levels["FF_EN"] = bool(ff_on)
    lines = []
    for pin, high in levels.items():
        name = pin.lower()
        lines.append(f"alter rup_{name} r={PIN_ON if high else PIN_OFF}")
        lines.append(f"alter rdown_{name} r={PIN_OFF if high else PIN_ON}")
    return "\n".join(lines)


# Decks

def bench_deck(corner, title, supply, load, code, ff_on, control, extra="", nodeset=True, pins=None, warm=None):
    """Return a deck of padripple in its bench, with the supply source lines, load and .control body given.

    pins replaces the resistors that tie the logic pins for code and ff_on. warm, the nodeset lines
    of warm_start, replaces the bias core's nodeset and comes with WARM_TOLERANCE.
    """
    # The bias core has a zero-current state, so the operating point is steered off it.
    # A transient with uic would start from the nodeset, so it goes without.
    steering = f"\n{NODESET}\n" if nodeset else ""
    if warm:
        steering = f"\n{warm}\n"
        control = f"{WARM_TOLERANCE}\n{control}"
    return f"""* {title}
.include "{corner.header}"
.include "{corner.netlist}"
.include "{LEVELS[0]}"

* supply and reference
{supply}
rsupply supply VIN 0.1
vss VSS 0 0
vref ref 0 0.6
rref ref VREF 10k
cref VREF VSS 2p

* logic pins
{pin_resistors(code, ff_on) if pins is None else pins}
ren supply EN 1k

* output
cout VOUT esr 1u
resr esr VSS 50m
{load}
{VOUT_CLAMP}

xdut VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 padripple
{steering}{extra}
.control
set num_threads=1
* steps under 10 ps print as repeated times at wrdata's default eight digits
set numdgt=12
{control}
echo {DONE}
.endc

.end
"""


def echo_vout(label):
    """Return control lines that echo VOUT of the operating point just solved under label."""
    return f"let op_vout = v(VOUT)\necho op_vout {label} = $&op_vout"


def op_check(label):
    """Return control lines that solve the operating point and echo VOUT under label."""
    return f"op\n{echo_vout(label)}"


def check_regulation(stdout, labels):
    """Check that every labelled operating point echoed by op_check has VOUT in VOUT_RANGE."""
    found = {}
    for line in stdout.splitlines():
        match = OP_LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise measure.MeasureError(f"operating point {match[1]}: VOUT reads {match[2]!r}") from None
    missing = [label for label in labels if label not in found]
    if missing:
        raise measure.MeasureError(f"no operating point for {', '.join(missing)}")
    low, high = VOUT_RANGE
    for label in labels:
        if not low <= found[label] <= high:
            raise measure.MeasureError(f"VOUT is {found[label]:.4g} V at {label}, so padripple is not regulating")
    return found


def log_problems(stdout, stderr):
    """Return the lines of an ngspice run that show a failure, and a note if the run did not finish."""
    problems = [line.strip() for line in stderr.splitlines() if not QUIET.search(line)]
    problems += [line.strip() for line in stdout.splitlines() if ALARM.search(line)]
    if DONE not in stdout.split():
        problems.append("the run did not reach its end")
    return problems


def run_ngspice(corner, name, deck, outputs):
    """Run deck as NAME.sp in the corner's folder, check the log and outputs, and return stdout."""
    folder = corner.directory
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, check=False
        )
    except OSError as err:
        raise SimulationError(f"cannot start ngspice: {err}") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + "\n--- stderr ---\n" + result.stderr)

    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    problems = log_problems(result.stdout, result.stderr)
    if problems:
        raise SimulationError(f"{name}: {problems[0]!r}, see {log}")
    absent = [output for output in outputs if not (folder / output).is_file()]
    if absent:
        raise SimulationError(f"{name}: no {', '.join(absent)}, see {log}")
    return result.stdout


# Warm start

# Under the kit's ngspice mode every operating point starts cold, from the junctions' initial
# values, and this regulator's cold operating point needs gmin stepping (some 1500 Newton
# iterations, often falling through to true gmin stepping). A deck whose operating points share
# one supply, temperature and load, and differ only in the code or FF_EN, starts instead from
# every node's voltage at one such point, solved once and cold in a run of its own: given as
# nodesets, those reach each point in about a dozen iterations. The nodes are whatever the
# netlist has, so no block's inner names are written here. Nodesets only steer Newton's method;
# every point is still solved to ngspice's tolerances and checked for regulation. Started that
# close, Newton's method stops as soon as the default tolerances are met (reltol 1e-3, vntol
# 1 uV), which left the trim bank's nodes 0.3 mV from the solution at fast and moved a bank gain
# by 0.08 % (1.3e-5 at tt). With reltol 1e-4 and vntol 10 nV it takes an iteration more and
# lands within 1e-7 of the cold path's answer, which gmin stepping leaves that close.

WARM_TOLERANCE = "option reltol=1e-4 vntol=1e-8"


def warm_start_name(at_corner=False):
    """Return the name of the warm start's run and files, one for each place it is solved at."""
    return "warm_start_corner" if at_corner else "warm_start_search"


def warm_start_deck(corner, at_corner=False):
    """Return the deck that solves the operating point at code 8, FF_EN high and 10 mA and writes every node's voltage.

    It runs at 27 C and 1.8 V as the search does, or with at_corner at the corner's own supply and temperature.
    """
    steps = [] if at_corner else [f"option temp={SEARCH_TEMP}", f"alter vsupply dc={SEARCH_VDD}"]
    where = "the corner's supply and temperature" if at_corner else f"{SEARCH_TEMP} C and {SEARCH_VDD} V"
    # written before echo_vout adds its own vector to the plot
    steps += ["op", "set filetype=ascii", f"write {warm_start_name(at_corner)}.raw all", echo_vout("warm_start")]
    return bench_deck(
        corner,
        f"padripple warm start at {where}, code {POWER_ON_CODE}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 1",
        f"iload VOUT VSS {LOAD_A:g}",
        POWER_ON_CODE,
        True,
        "\n".join(steps),
    )


def read_operating_point(path):
    """Return {node: voltage} from an ngspice ASCII raw file of one operating point.

    Branch currents and the devices' own inner nodes (names with #) are left out.
    """
    variables, table = measure.read_ascii_raw(path)
    if len(table) != 1:
        raise measure.MeasureError(f"{path}: {len(table)} points, not one operating point")
    voltages = {}
    for (name, kind), value in zip(variables, table[0]):
        if kind != "voltage" or "#" in name:
            continue
        if not (name.startswith("v(") and name.endswith(")")):
            raise measure.MeasureError(f"{path}: voltage named {name!r}")
        voltages[name[2:-1]] = float(value)
    if not voltages:
        raise measure.MeasureError(f"{path}: no node voltages")
    return voltages


def nodeset_lines(voltages):
    """Return .nodeset lines that start every node in voltages at its value."""
    return "\n".join(f".nodeset v({node})={value:.12g}" for node, value in voltages.items())


def warm_start(corner, at_corner=False):
    """Solve the warm start point (see warm_start_deck) and return its nodeset lines."""
    name = warm_start_name(at_corner)
    stdout = run_ngspice(corner, name, warm_start_deck(corner, at_corner), [f"{name}.raw"])
    check_regulation(stdout, ["warm_start"])
    return nodeset_lines(read_operating_point(corner.directory / f"{name}.raw"))


# Trim code search

def search_file(code):
    return f"search_{code:02d}.txt"


def search_deck(corner, at_corner=False, nodesets=None):
    """Return the deck that sweeps every trim code at 1 MHz, at 27 C and 1.8 V whatever the corner.

    With at_corner, the sweep runs at the corner's own supply and temperature. nodesets (from
    warm_start at the same place) replace the bias core's nodeset.
    """
    steps = [] if at_corner else [f"option temp={SEARCH_TEMP}", f"alter vsupply dc={SEARCH_VDD}"]
    where = "the corner's supply and temperature" if at_corner else f"{SEARCH_TEMP} C and {SEARCH_VDD} V"
    for code in measure.CODES:
        steps += [
            f"* code {code}",
            pin_alters(code),
            op_check(f"code{code}"),
            f"ac lin 3 {RIPPLE_HZ / 2:g} {RIPPLE_HZ * 1.5:g}",
            f"wrdata {search_file(code)} v(VIN) v(VOUT)",
        ]
    return bench_deck(
        corner,
        f"padripple trim code search at {where}, {LOAD_A * 1e3:g} mA",
        "vsupply supply 0 dc {vdd} ac 1",
        f"iload VOUT VSS {LOAD_A:g}",
        POWER_ON_CODE,
        True,
        "\n".join(steps),
        warm=nodesets,
    )


def read_search(folder):
    """Return {code: rejection in dB at 1 MHz} from the search files in folder."""
    rejection = {}
    for code in measure.CODES:
        freq, vectors = measure.read_wrdata(Path(folder) / search_file(code), ["v(VIN)", "v(VOUT)"])
        rejection[code] = measure.rejection_at_db(freq, vectors["v(VIN)"], vectors["v(VOUT)"], RIPPLE_HZ)
    return rejection


def search_code(corner, report, at_corner=False):
    """Run the search and return (code, at_end) from measure.best_code; report(text) takes the table."""
    code, at_end, _ = search_rejection(corner, report, at_corner)
    return code, at_end


def search_rejection(corner, report, at_corner=False):
    """Run the search and return (code, at_end, {code: rejection in dB})."""
    deck = search_deck(corner, at_corner, warm_start(corner, at_corner))
    stdout = run_ngspice(corner, "search", deck, [search_file(code) for code in measure.CODES])
    check_regulation(stdout, [f"code{code}" for code in measure.CODES])
    rejection = read_search(corner.directory)
    code, at_end = measure.best_code(rejection)
    for candidate, value in rejection.items():
        mark = " <" if candidate == code else ""
        report(f"search code {candidate:2d}: {value:8.3f} dB{mark}")
    return code, at_end, rejection


def figure(name, value):
    """Return a 'name = number' line, refusing a value that is not a finite number."""
    if isinstance(value, (bool, np.bool_)):
        return f"{name} = {int(value)}"
    if isinstance(value, Integral):
        return f"{name} = {int(value)}"
    if not isinstance(value, Real) or not math.isfinite(value):
        raise measure.MeasureError(f"{name} is {value!r}, not a finite number")
    return f"{name} = {float(value):.6g}"
