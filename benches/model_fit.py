"""Parameters of padripple_model from the block responses, and the model's own equations in the frequency domain."""

import cmath
import math
from numbers import Real
from pathlib import Path

import numpy as np

from benches.measure import CODES, MeasureError

FIT_HZ = 1e6
C_OUT = 1e-6
ESR = 50e-3

# The feed-forward path and the summing amplifier are first-order sections
# y = (dc + hf s tau) / (1 + s tau) x, with tau from a one-pole fit over
# POLE_BAND and dc, hf solved so that the section meets the block's complex
# response at FIT_HZ exactly.
POLE_BAND = (1e4, 3e6)
TAU_RANGE = (1e-10, 1e-5)

# The sense divider taps VIN/3 and its capacitor sits across the upper leg, so
# its pole lies at 3 times its zero.
TAP = 1.0 / 3.0
LEAD_SPAN = 3.0
LEAD_ZERO_GRID = np.logspace(-9, -5, 401)

# The error amplifier's output is loaded by the summing amplifier's input pair
# and has its mirror beside its own output pole, and VIN reaches it through the
# tail current behind the bias's sink filter, so one pole is too few. Its
# divider and VIN paths share EA_POLES poles, found together over EA_BAND. A
# complex pair takes one mode and leaves one empty. VIN's path is weighted by
# its error in parts of VIN below EA_SUPPLY_FLOOR, because it reaches the
# output by its size next to the feed-forward path's, not by its own shape.
EA_POLES = 4
EA_BAND = (1e4, 1e7)
EA_SUPPLY_FLOOR = 0.01
EA_ITERATIONS = 40
EA_SCALE = 2 * math.pi * 1e6

# The pass device is tabled at these load currents below the operating point
LOAD_POINTS = (0.1e-3, 0.3e-3, 1e-3, 3e-3)

SCALARS = (
    "vin_op", "iload_op", "vout_op", "divider", "r_divider", "c_out", "esr",
    "gm", "gds", "c_gate",
    "ea_hf", "ea_supply_hf",
    "ff_zero_tau", "ff_tau", "ff_dc", "ff_hf",
    "sa_out_ohm",
)
TABLES = ("sa_ea_dc", "sa_ea_hf", "sa_ff_dc", "sa_ff_hf", "sa_supply_dc", "sa_supply_hf")
MODE_TABLES = ("ea_pole_re", "ea_pole_im", "ea_gain_re", "ea_gain_im", "ea_supply_re", "ea_supply_im")
PASS_TABLES = ("pass_current", "pass_gm", "pass_gds")


def table_name(table, code):
    return f"{table}_{code:02d}"


def mode_name(table, mode):
    return f"{table}_{mode}"


def parameter_names():
    names = list(SCALARS) + [table_name(table, code) for table in TABLES for code in CODES]
    names += [mode_name(table, mode) for table in MODE_TABLES for mode in range(EA_POLES)]
    names += [mode_name(table, point) for table in PASS_TABLES for point in range(len(LOAD_POINTS))]
    return names


# Linear algebra of two runs

def split(first, second, basis):
    """Return {node: (per basis[0], per basis[1])} from two runs of different excitation.

    first and second map node names to complex values at one or more
    frequencies. Every node is taken as a linear combination of the two basis
    nodes, which holds for every node that the excitations reach only through
    them.
    """
    a, b = basis
    for run in (first, second):
        missing = [name for name in basis if name not in run]
        if missing:
            raise MeasureError(f"runs lack the basis node {missing[0]}")
    det = first[a] * second[b] - first[b] * second[a]
    scale = np.abs(first[a] * second[b]) + np.abs(first[b] * second[a])
    if np.any(np.abs(det) <= 1e-9 * scale):
        raise MeasureError(f"the two runs move {a} and {b} alike, so they cannot be split")
    parts = {}
    for name in first:
        if name not in second:
            raise MeasureError(f"{name} is in one run only")
        along_a = (first[name] * second[b] - second[name] * first[b]) / det
        along_b = (first[a] * second[name] - second[a] * first[name]) / det
        parts[name] = (along_a, along_b)
    return parts


# First-order sections

def _omega(freq):
    if isinstance(freq, bool) or not isinstance(freq, Real) or not freq > 0:
        raise MeasureError(f"frequency must be positive, got {freq!r}")
    return 2 * math.pi * float(freq)


def one_pole_tau(freq, response, band=POLE_BAND):
    """Return tau of the one pole g / (1 + s tau) that best fits response over band, by Levy's linearisation."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasureError(f"fewer than 2 points from {band[0]:g} to {band[1]:g} Hz")
    s = 2j * math.pi * freq[inside]
    h = response[inside]
    if not np.all(np.isfinite(h)) or np.any(h == 0):
        raise MeasureError("response is zero or not finite inside the band")

    # h (1 + s tau) = g, split into real and imaginary rows
    rows = np.column_stack((np.ones_like(h), -s * h))
    matrix = np.vstack((rows.real, rows.imag))
    target = np.concatenate((h.real, h.imag))
    weight = 1.0 / np.abs(np.concatenate((h, h)))
    (gain, tau), *_ = np.linalg.lstsq(matrix * weight[:, None], target * weight, rcond=None)
    return float(min(max(tau, TAU_RANGE[0]), TAU_RANGE[1]))


def section_at(value, freq, tau):
    """Return (dc, hf) so that (dc + hf s tau) / (1 + s tau) equals value at freq."""
    value = complex(value)
    if not cmath.isfinite(value):
        raise MeasureError(f"response {value!r} is not finite")
    if not TAU_RANGE[0] <= tau <= TAU_RANGE[1]:
        raise MeasureError(f"tau {tau!r} s is outside {TAU_RANGE}")
    turn = _omega(freq) * tau
    product = value * (1 + 1j * turn)
    return product.real, product.imag / turn


def section(freq, tau, dc, hf):
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return (dc + hf * s * tau) / (1 + s * tau)


def lead(freq, zero_tau):
    """The sense divider's VIN/3 tap with its capacitor across the upper leg."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return TAP * (1 + s * zero_tau) / (1 + s * zero_tau / LEAD_SPAN)


def fit_lead(freq, response, band=POLE_BAND):
    """Return (zero_tau, pair_tau) of lead(zero_tau) times one pole that best fit response over band."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    best = None
    for zero_tau in LEAD_ZERO_GRID:
        pair = response / lead(freq, zero_tau)
        tau = one_pole_tau(freq, pair, band)
        inside = (freq >= band[0]) & (freq <= band[1])
        gain = np.mean((pair * (1 + 2j * math.pi * freq * tau))[inside]).real
        error = np.sum(np.abs(lead(freq, zero_tau) * gain / (1 + 2j * math.pi * freq * tau) / response - 1)[inside] ** 2)
        if best is None or error < best[0]:
            best = (error, float(zero_tau), tau)
    return best[1], best[2]


# Shared poles of several responses (vector fitting)

def _pole_columns(s, poles):
    """Columns of 1/(s - p) for real poles, and two real-weighted columns for each pair p, conj(p)."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns += [1 / (s - pole) + 1 / (s - pole.conjugate()), 1j / (s - pole) - 1j / (s - pole.conjugate())]
    return np.column_stack(columns)


def _relocated(poles, weights):
    """Return the zeros of 1 + sum weights * columns, which are the next poles, mirrored into the left half-plane."""
    size = len(weights)
    state = np.zeros((size, size))
    drive = np.zeros(size)
    row = 0
    for pole in poles:
        if pole.imag == 0:
            state[row, row] = pole.real
            drive[row] = 1
            row += 1
        else:
            state[row:row + 2, row:row + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[row] = 2
            row += 2
    moved = []
    for value in np.linalg.eigvals(state - np.outer(drive, weights)):
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= 1e-6 * abs(value):
            moved.append(complex(value.real, 0.0))
        elif value.imag > 0:
            moved.append(value)
    return moved


def _checked_band(freq, responses, band):
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 4 * EA_POLES:
        raise MeasureError(f"fewer than {4 * EA_POLES} points from {band[0]:g} to {band[1]:g} Hz")
    values = [np.asarray(response, dtype=complex)[inside] for response in responses]
    for value in values:
        if not np.all(np.isfinite(value)) or np.any(value == 0):
            raise MeasureError("response is zero or not finite inside the band")
    return freq[inside], values


def shared_poles(freq, responses, weights, count=EA_POLES, band=EA_BAND, iterations=EA_ITERATIONS):
    """Return the count poles (rad/s) that fit every response over band, a complex pair given once with its upper pole.

    weights are functions of a response's values that give each point's weight.
    """
    freq, values = _checked_band(freq, responses, band)
    s = 1j * freq * 2 * math.pi / EA_SCALE
    spread = 2 * math.pi * np.logspace(math.log10(band[0]), math.log10(band[1]), count) / EA_SCALE
    poles = [complex(-height / 100, height) for height in spread[::2]]
    if count % 2:
        poles[-1] = complex(-spread[-1], 0.0)
    point_weights = [np.asarray(weight(value), dtype=float) for weight, value in zip(weights, values)]
    for _ in range(iterations):
        columns = _pole_columns(s, poles)
        width = columns.shape[1]
        rows, target = [], []
        for index, (value, weight) in enumerate(zip(values, point_weights)):
            own = np.zeros((len(s), len(values) * (width + 1)), dtype=complex)
            own[:, index * (width + 1):index * (width + 1) + width] = columns
            own[:, index * (width + 1) + width] = 1
            rows.append(np.hstack((own, -value[:, None] * columns)) * weight[:, None])
            target.append(value * weight)
        matrix, target = np.vstack(rows), np.concatenate(target)
        stacked = np.vstack((matrix.real, matrix.imag))
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)
        poles = _relocated(poles, solution[len(values) * (width + 1):])
        if sum(1 if pole.imag == 0 else 2 for pole in poles) != count:
            raise MeasureError("the pole fit lost a pole")
    return sorted((pole * EA_SCALE for pole in poles), key=lambda pole: abs(pole))


def modes_at(freq, response, weight, poles, band=EA_BAND, anchor=FIT_HZ):
    """Return (hf, gains) of hf + modes(poles, gains) fitted to response over band and meeting it exactly at anchor.

    Each mode is gain / (1 - s / pole), and a pair's mode is the real part of
    that, so gains are complex where poles are.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(response, dtype=complex)
    index = int(np.argmin(np.abs(np.log(freq / anchor))))
    if abs(freq[index] / anchor - 1) > 1e-6:
        raise MeasureError(f"the sweep has no point at {anchor:g} Hz")
    at_anchor = values[index]
    freq, (values,) = _checked_band(freq, [values], band)
    s = 2j * math.pi * freq
    columns = np.column_stack((_pole_columns(s, poles), np.ones_like(s)))
    point = np.column_stack((_pole_columns(np.array([2j * math.pi * anchor]), poles), [1.0]))
    weight = np.asarray(weight(values), dtype=float)
    weighted = columns * weight[:, None]
    matrix = np.vstack((weighted.real, weighted.imag))
    target = np.concatenate(((values * weight).real, (values * weight).imag))
    meet = np.vstack((point.real, point.imag))
    goal = np.array([at_anchor.real, at_anchor.imag])

    # least squares with the anchor as a constraint
    width = columns.shape[1]
    system = np.block([[2 * matrix.T @ matrix, meet.T], [meet, np.zeros((2, 2))]])
    solution = np.linalg.solve(system, np.concatenate((2 * matrix.T @ target, goal)))[:width]

    gains, column = [], 0
    for pole in poles:
        if pole.imag == 0:
            gains.append(complex(-solution[column] / pole.real, 0.0))
            column += 1
        else:
            gains.append(-2 * complex(solution[column], solution[column + 1]) / pole)
            column += 2
    return float(solution[-1]), gains


def modes(freq, poles, gains):
    """Sum of the modes gain / (1 - s / pole), each taken as a real system (its part and its conjugate's, halved)."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    total = np.zeros_like(s)
    for pole, gain in zip(poles, gains):
        pole, gain = complex(pole), complex(gain)
        total = total + 0.5 * (gain / (1 - s / pole) + gain.conjugate() / (1 - s / pole.conjugate()))
    return total


def _mode_params(poles, gains, supply_gains):
    """Parameter values of the error amplifier's mode slots, empty slots with zero gains."""
    params = {}
    for slot in range(EA_POLES):
        pole = poles[slot] if slot < len(poles) else complex(-EA_SCALE, 0.0)
        gain = gains[slot] if slot < len(poles) else 0j
        supply = supply_gains[slot] if slot < len(poles) else 0j
        for table, value in (("ea_pole", pole), ("ea_gain", gain), ("ea_supply", supply)):
            params[mode_name(f"{table}_re", slot)] = float(value.real)
            params[mode_name(f"{table}_im", slot)] = float(value.imag)
    return params


def ea_modes(params):
    """Return (poles, gains per vfb, gains per VIN) of the error amplifier's mode slots."""
    def slot(table, mode):
        return complex(params[mode_name(f"{table}_re", mode)], params[mode_name(f"{table}_im", mode)])

    return tuple([slot(table, mode) for mode in range(EA_POLES)] for table in ("ea_pole", "ea_gain", "ea_supply"))


# Pass device against its current

def conductance_at(currents, values, current):
    """Return a conductance at current, interpolated in log-log between tabled points and held beyond the ends."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.shape != values.shape or len(currents) < 2:
        raise MeasureError("the conductance table needs at least 2 points, one value for each current")
    if not np.all(currents > 0) or not np.all(values > 0) or not np.all(np.diff(currents) > 0):
        raise MeasureError("the conductance table needs positive values at rising positive currents")
    if current <= currents[0]:
        return float(values[0])
    if current >= currents[-1]:
        return float(values[-1])
    index = int(np.searchsorted(currents, current)) - 1
    fraction = math.log(current / currents[index]) / math.log(currents[index + 1] / currents[index])
    return float(values[index] * (values[index + 1] / values[index]) ** fraction)


def pass_table(params):
    """Return (currents, gm, gds) of the pass device, the tabled loads and then the operating point."""
    count = len(LOAD_POINTS)
    currents = [params[mode_name("pass_current", point)] for point in range(count)]
    currents.append(params["iload_op"] + params["vout_op"] / params["r_divider"])
    gm = [params[mode_name("pass_gm", point)] for point in range(count)] + [params["gm"]]
    gds = [params[mode_name("pass_gds", point)] for point in range(count)] + [params["gds"]]
    return currents, gm, gds


# Fit

def fit(op, wide, codes, loads):
    """Return the parameters from the operating point, the trimmed code's sweeps and every code's 1 MHz split.

    op holds vin, vout, vfb, iload, c_gate and r_divider. wide holds 'freq'
    and the split transfers ('ea_v', 'ea_o', 'ffo_v', 'pg_v', 'pg_o'), each
    per VIN with VOUT held and per VOUT with VIN held, with FF_EN high. codes
    maps every code to {'on': split, 'off': split} of complex values at
    FIT_HZ, with 'pg_v', 'pg_o', 'ea_v', 'ea_o' and, for 'on', the pass
    device's 'gm' and 'gds'. loads holds, for every one of LOAD_POINTS, the
    pass device's 'current', 'gm' and 'gds'.
    """
    missing = sorted(set(CODES) - set(codes))
    if missing:
        raise MeasureError(f"no block responses for codes {missing}")
    freq = np.asarray(wide["freq"], dtype=float)
    params = {
        "vin_op": op["vin"], "iload_op": op["iload"], "vout_op": op["vout"],
        "divider": op["vfb"] / op["vout"], "r_divider": op["r_divider"],
        "c_out": C_OUT, "esr": ESR, "c_gate": op["c_gate"],
    }
    divider = params["divider"]

    # Pass device
    params["gm"] = float(np.mean([codes[code]["on"]["gm"] for code in CODES]))
    params["gds"] = float(np.mean([codes[code]["on"]["gds"] for code in CODES]))
    if not params["gm"] > 0 or not params["gds"] > 0:
        raise MeasureError(f"pass device gm {params['gm']!r} and gds {params['gds']!r} must be positive")
    if len(loads) != len(LOAD_POINTS):
        raise MeasureError(f"pass device tabled at {len(loads)} loads, not {len(LOAD_POINTS)}")
    for point, load in enumerate(loads):
        params[mode_name("pass_current", point)] = load["current"]
        params[mode_name("pass_gm", point)] = load["gm"]
        params[mode_name("pass_gds", point)] = load["gds"]
    currents, gm, gds = pass_table(params)
    conductance_at(currents, gm, currents[0])
    conductance_at(currents, gds, currents[0])

    # Error amplifier, its divider and VIN paths on shared modes
    ea = np.asarray(wide["ea_o"]) / divider
    supply = np.asarray(wide["ea_v"])

    def relative(values):
        return 1 / np.abs(values)

    def absolute(values):
        return 1 / np.maximum(np.abs(values), EA_SUPPLY_FLOOR)

    poles = shared_poles(freq, [ea, supply], [relative, absolute])
    params["ea_hf"], gains = modes_at(freq, ea, relative, poles)
    params["ea_supply_hf"], supply_gains = modes_at(freq, supply, absolute, poles)
    params.update(_mode_params(poles, gains, supply_gains))

    # Feed-forward path
    ffo = np.asarray(wide["ffo_v"])
    zero_tau, pair_tau = fit_lead(freq, ffo)
    params["ff_zero_tau"], params["ff_tau"] = zero_tau, pair_tau
    pair = _at(freq, ffo) / complex(lead(FIT_HZ, zero_tau))
    params["ff_dc"], params["ff_hf"] = section_at(pair, FIT_HZ, pair_tau)

    # Summing amplifier: its closed-loop output resistance against the gate
    gain = np.asarray(wide["pg_o"]) / np.asarray(wide["ea_o"])
    sa_tau = one_pole_tau(freq, gain)
    params["sa_out_ohm"] = sa_tau / params["c_gate"]

    # Per-code gains, taken against the model's own blocks at FIT_HZ
    ea_model = complex(params["ea_hf"] + modes(FIT_HZ, poles, gains))
    supply_model = complex(params["ea_supply_hf"] + modes(FIT_HZ, poles, supply_gains))
    ffo_model = complex(lead(FIT_HZ, zero_tau) * section(FIT_HZ, pair_tau, params["ff_dc"], params["ff_hf"]))
    for code in CODES:
        on, off = codes[code]["on"], codes[code]["off"]
        from_ea = on["pg_o"] / (ea_model * divider)
        supply_pg = off["pg_v"] - from_ea * supply_model
        from_ffo = (on["pg_v"] - from_ea * supply_model - supply_pg) / ffo_model
        for table, value in (("sa_ea", from_ea), ("sa_ff", from_ffo), ("sa_supply", supply_pg)):
            dc, hf = section_at(value, FIT_HZ, sa_tau)
            params[table_name(f"{table}_dc", code)] = dc
            params[table_name(f"{table}_hf", code)] = hf

    for name, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"fitted {name} is {value!r}")
    return params


def _at(freq, values):
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(np.log(freq / FIT_HZ))))
    if abs(freq[index] / FIT_HZ - 1) > 1e-6:
        raise MeasureError(f"the sweep has no point at {FIT_HZ:g} Hz")
    return complex(np.asarray(values)[index])


# The model's equations in the frequency domain

def response(params, freq, code, ff_on):
    """Return vout / vin of the model's equations at freq (Hz) about its operating point, as the SystemVerilog
    model states them."""
    _check_params(params)
    if code not in CODES:
        raise MeasureError(f"code must be 0 to 15, got {code!r}")
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    p = params
    sa_tau = p["sa_out_ohm"] * p["c_gate"]

    poles, gains, supply_gains = ea_modes(p)
    ea_per_vfb = p["ea_hf"] + modes(freq, poles, gains)
    ea_per_vin = p["ea_supply_hf"] + modes(freq, poles, supply_gains)
    ffo_per_vin = lead(freq, p["ff_zero_tau"]) * section(freq, p["ff_tau"], p["ff_dc"], p["ff_hf"])
    if not ff_on:
        ffo_per_vin = 0 * ffo_per_vin

    def sa(table):
        return section(freq, sa_tau, p[table_name(f"{table}_dc", code)], p[table_name(f"{table}_hf", code)])

    pg_per_vin = sa("sa_ea") * ea_per_vin + sa("sa_ff") * ffo_per_vin + sa("sa_supply")
    pg_per_vout = sa("sa_ea") * ea_per_vfb * p["divider"]

    load = 1.0 / (p["esr"] + 1.0 / (s * p["c_out"])) + 1.0 / p["r_divider"]
    gm, gds = p["gm"], p["gds"]
    return (gm + gds - gm * pg_per_vin) / (load + gds + gm * pg_per_vout)


def rejection_db(params, freq, code, ff_on):
    return float(-20.0 * np.log10(np.abs(response(params, freq, code, ff_on))))


def _check_params(params):
    missing = [name for name in parameter_names() if name not in params]
    if missing:
        raise MeasureError(f"parameters lack {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    unstable = [mode for mode, pole in enumerate(ea_modes(params)[0]) if not pole.real < 0]
    if unstable:
        raise MeasureError(f"error amplifier pole {unstable[0]} is not in the left half-plane")


# Parameter files

def write_params(path, params, title):
    _check_params(params)
    lines = [f"# {title}"]
    for name in parameter_names():
        lines.append(f"{name} {params[name]:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read 'name value' lines with # comments, as the model does, and refuse what it would refuse."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    known = set(parameter_names())
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, value = fields
        if name not in known:
            raise MeasureError(f"{path}:{number}: unknown parameter {name!r}")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    _check_params(params)
    return params
