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

# Every block is a first-order section y = (dc + hf s tau) / (1 + s tau) x, with
# tau from a one-pole fit over POLE_BAND and dc, hf solved so that the section
# meets the block's complex response at FIT_HZ exactly.
POLE_BAND = (1e4, 3e6)
TAU_RANGE = (1e-10, 1e-5)

# The sense divider taps VIN/3 and its capacitor sits across the upper leg, so
# its pole lies at 3 times its zero.
TAP = 1.0 / 3.0
LEAD_SPAN = 3.0
LEAD_ZERO_GRID = np.logspace(-9, -5, 401)

SCALARS = (
    "vin_op", "iload_op", "vout_op", "divider", "r_divider", "c_out", "esr",
    "gm", "gds", "c_gate",
    "ea_tau", "ea_dc", "ea_hf", "ea_supply_dc", "ea_supply_hf",
    "ff_zero_tau", "ff_tau", "ff_dc", "ff_hf",
    "sa_out_ohm",
)
TABLES = ("sa_ea_dc", "sa_ea_hf", "sa_ff_dc", "sa_ff_hf", "sa_supply_dc", "sa_supply_hf")


def table_name(table, code):
    return f"{table}_{code:02d}"


def parameter_names():
    return list(SCALARS) + [table_name(table, code) for table in TABLES for code in CODES]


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


# Fit

def fit(op, wide, codes):
    """Return the parameters from the operating point, the trimmed code's sweeps and every code's 1 MHz split.

    op holds vin, vout, vfb, iload, c_gate and r_divider. wide holds 'freq'
    and the split transfers ('ea_v', 'ea_o', 'ffo_v', 'pg_v', 'pg_o'), each
    per VIN with VOUT held and per VOUT with VIN held, with FF_EN high. codes
    maps every code to {'on': split, 'off': split} of complex values at
    FIT_HZ, with 'pg_v', 'pg_o', 'ea_v', 'ea_o' and, for 'on', the pass
    device's 'gm' and 'gds'.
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

    # Error amplifier and its supply term, one pole at ea_out
    ea = np.asarray(wide["ea_o"]) / divider
    tau = one_pole_tau(freq, ea)
    params["ea_tau"] = tau
    ea_fit = _at(freq, ea)
    params["ea_dc"], params["ea_hf"] = section_at(ea_fit, FIT_HZ, tau)
    supply = _at(freq, wide["ea_v"])
    params["ea_supply_dc"], params["ea_supply_hf"] = section_at(supply, FIT_HZ, tau)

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
    ea_model = complex(section(FIT_HZ, tau, params["ea_dc"], params["ea_hf"]))
    supply_model = complex(section(FIT_HZ, tau, params["ea_supply_dc"], params["ea_supply_hf"]))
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
    """Return vout / vin of the model's equations at freq (Hz), as the SystemVerilog model states them."""
    _check_params(params)
    if code not in CODES:
        raise MeasureError(f"code must be 0 to 15, got {code!r}")
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    p = params
    sa_tau = p["sa_out_ohm"] * p["c_gate"]

    ea_per_vfb = section(freq, p["ea_tau"], p["ea_dc"], p["ea_hf"])
    ea_per_vin = section(freq, p["ea_tau"], p["ea_supply_dc"], p["ea_supply_hf"])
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
