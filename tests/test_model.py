import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model, model_fit  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.search import SimulationError  # noqa: E402

PARAMS_TT = ROOT / "model" / "params_tt.txt"


def _params(**changes):
    """A small regulator whose equations can be followed by hand: no amplifiers unless changed."""
    params = {name: 0.0 for name in model_fit.parameter_names()}
    params.update(
        vin_op=1.8, iload_op=0.01, vout_op=1.2, divider=0.5, r_divider=240e3, c_out=1e-6, esr=0.05,
        gm=0.1, gds=0.003, c_gate=3e-12, ff_zero_tau=3e-8, ff_tau=5e-8, sa_out_ohm=5e3,
    )
    for mode in range(model_fit.EA_POLES):
        params[f"ea_pole_re_{mode}"] = -1e7
    for point, current in enumerate(model_fit.LOAD_POINTS):
        params[f"pass_current_{point}"] = current * 1.0005
        params[f"pass_gm_{point}"] = 16 * current
        params[f"pass_gds_{point}"] = 0.5 * current
    params.update(changes)
    return params


# Split of two runs

def test_split_recovers_known_transfers():
    ea_v, ea_o = 0.02 + 0.01j, 40 - 20j
    first = {"vin": np.array([1.0 + 0j]), "vout": np.array([1e-3 + 2e-3j])}
    second = {"vin": np.array([0.1 - 0.05j]), "vout": np.array([0.3 + 0.1j])}
    for run in (first, second):
        run["ea"] = ea_v * run["vin"] + ea_o * run["vout"]
    parts = model_fit.split(first, second, ("vin", "vout"))
    assert parts["ea"][0][0] == pytest.approx(ea_v, rel=1e-12)
    assert parts["ea"][1][0] == pytest.approx(ea_o, rel=1e-12)
    assert parts["vin"][0][0] == pytest.approx(1.0) and abs(parts["vin"][1][0]) < 1e-12


def test_split_refuses_runs_that_move_the_basis_alike():
    first = {"vin": np.array([1.0 + 0j]), "vout": np.array([0.5 + 0j]), "ea": np.array([1.0 + 0j])}
    second = {"vin": np.array([2.0 + 0j]), "vout": np.array([1.0 + 0j]), "ea": np.array([3.0 + 0j])}
    with pytest.raises(MeasureError, match="cannot be split"):
        model_fit.split(first, second, ("vin", "vout"))


def test_split_needs_the_basis_and_every_node_in_both_runs():
    first = {"vin": np.array([1.0 + 0j]), "vout": np.array([0.5j])}
    with pytest.raises(MeasureError, match="basis"):
        model_fit.split(first, {"vin": np.array([1.0 + 0j])}, ("vin", "vout"))
    second = {"vin": np.array([0.1 + 0j]), "vout": np.array([1.0 + 0j])}
    with pytest.raises(MeasureError, match="one run only"):
        model_fit.split({**first, "ea": np.array([1.0 + 0j])}, second, ("vin", "vout"))


# Sections

def test_one_pole_tau_of_a_known_pole():
    freq = np.logspace(3, 8, 51)
    response = -5.0 / (1 + 2j * math.pi * freq * 7e-8)
    assert model_fit.one_pole_tau(freq, response) == pytest.approx(7e-8, rel=1e-6)


def test_one_pole_tau_needs_points_in_band():
    with pytest.raises(MeasureError, match="fewer than 2"):
        model_fit.one_pole_tau([1e2, 1e8], [1.0, 0.5])


@pytest.mark.parametrize("value", [3.4 - 0.4j, -0.5 + 0.08j, 0.01 + 0.9j])
def test_section_meets_the_value_at_its_frequency(value):
    dc, hf = model_fit.section_at(value, 1e6, 5e-8)
    assert complex(model_fit.section(1e6, 5e-8, dc, hf)) == pytest.approx(value, rel=1e-12)


def test_section_of_a_pure_pole_has_no_high_frequency_share():
    tau = 8e-8
    value = 2.0 / (1 + 2j * math.pi * 1e6 * tau)
    dc, hf = model_fit.section_at(value, 1e6, tau)
    assert dc == pytest.approx(2.0, rel=1e-12) and abs(hf) < 1e-12


@pytest.mark.parametrize("value, tau", [(complex("nan"), 1e-7), (1.0, 0.0), (1.0, 1.0)])
def test_section_refuses_bad_input(value, tau):
    with pytest.raises(MeasureError):
        model_fit.section_at(value, 1e6, tau)


def test_fit_lead_recovers_the_divider_and_the_pair():
    freq = np.logspace(3, 8, 51)
    response = model_fit.lead(freq, 3.5e-8) * -1.6 / (1 + 2j * math.pi * freq * 5e-8)
    zero_tau, pair_tau = model_fit.fit_lead(freq, response)
    assert zero_tau == pytest.approx(3.5e-8, rel=0.03)
    assert pair_tau == pytest.approx(5e-8, rel=0.03)


# Shared poles and modes

POLES = [complex(-2 * math.pi * 5e4, 0), complex(-2 * math.pi * 2e6, 0), complex(-2 * math.pi * 3e6, 2 * math.pi * 1.5e6)]
DIVIDER_GAINS = [complex(2.0, 0), complex(45.0, 0), complex(-6.0, 3.0)]
SUPPLY_GAINS = [complex(-0.004, 0), complex(0.01, 0), complex(0.02, -0.03)]
FREQ = np.logspace(3, 8, 51)


def _relative(values):
    return 1 / np.abs(values)


def _absolute(values):
    return 1 / np.maximum(np.abs(values), model_fit.EA_SUPPLY_FLOOR)


def test_modes_of_a_real_pole_and_a_pair():
    # a real mode g / (1 + s tau), and a pair's mode as the real system of its complex one
    pole = complex(-1e6, 0)
    assert complex(model_fit.modes(1e6 / (2 * math.pi), [pole], [3.0])) == pytest.approx(3.0 / (1 + 1j), rel=1e-12)
    pair, gain = complex(-1e6, 2e6), complex(1.0, 0.5)
    s = 1j * 1e6
    expected = 0.5 * (gain / (1 - s / pair) + gain.conjugate() / (1 - s / pair.conjugate()))
    assert complex(model_fit.modes(1e6 / (2 * math.pi), [pair], [gain])) == pytest.approx(expected, rel=1e-12)
    assert complex(model_fit.modes(0.0 + 1e-9, [pair], [gain])) == pytest.approx(1.0, rel=1e-6)


def test_shared_poles_recover_a_real_pole_a_pair_and_another_real_pole():
    divider = 0.3 + model_fit.modes(FREQ, POLES, DIVIDER_GAINS)
    supply = 0.05 + model_fit.modes(FREQ, POLES, SUPPLY_GAINS)
    poles = model_fit.shared_poles(FREQ, [divider, supply], [_relative, _absolute])
    assert sorted(poles, key=abs) == pytest.approx(sorted(POLES, key=abs), rel=1e-4)


def test_modes_at_recovers_the_gains_and_meets_the_anchor():
    supply = 0.05 + model_fit.modes(FREQ, POLES, SUPPLY_GAINS)
    hf, gains = model_fit.modes_at(FREQ, supply, _absolute, POLES)
    assert hf == pytest.approx(0.05, rel=1e-6)
    assert gains == pytest.approx(SUPPLY_GAINS, rel=1e-6)

    # a response the modes cannot follow is still met at the anchor
    bent = supply * (1 + 0.2j * FREQ / 1e7)
    hf, gains = model_fit.modes_at(FREQ, bent, _absolute, POLES)
    index = int(np.argmin(np.abs(FREQ - 1e6)))
    assert complex(hf + model_fit.modes(1e6, POLES, gains)) == pytest.approx(bent[index], rel=1e-9)


def test_shared_poles_refuse_short_or_broken_sweeps():
    divider = model_fit.modes(FREQ, POLES, DIVIDER_GAINS)
    with pytest.raises(MeasureError, match="fewer than"):
        model_fit.shared_poles(FREQ[::4], [divider[::4]], [_relative])
    broken = divider.copy()
    broken[20] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model_fit.shared_poles(FREQ, [broken], [_relative])
    with pytest.raises(MeasureError, match="no point at"):
        model_fit.modes_at(FREQ[FREQ != 1e6] * 1.01, divider[FREQ != 1e6], _relative, POLES)


def test_parameters_refuse_an_unstable_pole():
    with pytest.raises(MeasureError, match="left half-plane"):
        model_fit.response(_params(ea_pole_re_2=1e5), 1e6, 8, True)


# Pass device against its current

def test_conductance_follows_a_power_law_between_points_and_holds_beyond():
    currents, values = [1e-4, 1e-3, 1e-2], [2e-3, 1.6e-2, 0.1]
    assert model_fit.conductance_at(currents, values, 1e-3) == pytest.approx(1.6e-2)
    assert model_fit.conductance_at(currents, values, math.sqrt(1e-4 * 1e-3)) == pytest.approx(math.sqrt(2e-3 * 1.6e-2))
    assert model_fit.conductance_at(currents, values, 1e-5) == pytest.approx(2e-3)
    assert model_fit.conductance_at(currents, values, 0.05) == pytest.approx(0.1)


@pytest.mark.parametrize(
    "currents, values",
    [([1e-3, 1e-4], [1e-2, 1e-3]), ([1e-4, 1e-3], [1e-3, -1e-2]), ([1e-4, 1e-3], [1e-3]), ([1e-4], [1e-3])],
)
def test_conductance_refuses_a_bad_table(currents, values):
    with pytest.raises(MeasureError):
        model_fit.conductance_at(currents, values, 5e-4)


def test_pass_table_ends_at_the_operating_point():
    currents, gm, gds = model_fit.pass_table(_params())
    assert currents[-1] == pytest.approx(0.01 + 1.2 / 240e3)
    assert gm[-1] == 0.1 and gds[-1] == 0.003
    assert currents[0] == pytest.approx(1e-4 * 1.0005) and gm[0] == pytest.approx(1.6e-3)


# The model's equations

def test_response_without_amplifiers_is_the_pass_device_into_the_output():
    params = _params()
    s = 2j * math.pi * 1e6
    load = 1 / (0.05 + 1 / (s * 1e-6)) + 1 / 240e3
    expected = (0.1 + 0.003) / (load + 0.003)
    assert complex(model_fit.response(params, 1e6, 8, True)) == pytest.approx(expected, rel=1e-12)


def test_feed_forward_cancels_only_with_the_right_sign_and_gain():
    # ffo is -VIN with a lead of a few hundredths of a degree, and the summing amplifier passes -(1 + gds/gm) of it
    lead_free = dict(ff_zero_tau=1e-10, ff_dc=-3.0, ff_hf=-3.0)
    cancel = 1 + 0.003 / 0.1
    params = _params(**lead_free, sa_ff_dc_08=-cancel, sa_ff_hf_08=-cancel)
    assert model_fit.rejection_db(params, 1e6, 8, True) > 90
    assert model_fit.rejection_db(params, 1e6, 8, False) < 40
    swapped = _params(**lead_free, sa_ff_dc_08=cancel, sa_ff_hf_08=cancel)
    assert model_fit.rejection_db(swapped, 1e6, 8, True) < model_fit.rejection_db(params, 1e6, 8, False)
    double = _params(**lead_free, sa_ff_dc_08=-2 * cancel, sa_ff_hf_08=-2 * cancel)
    assert model_fit.rejection_db(double, 1e6, 8, True) < 60


def test_response_reads_the_table_of_its_own_code():
    params = _params(sa_supply_dc_03=1.0301, sa_supply_hf_03=1.0301)
    assert model_fit.rejection_db(params, 1e6, 3, True) > 100
    assert model_fit.rejection_db(params, 1e6, 4, True) < 60


def test_response_needs_every_parameter():
    params = _params()
    del params["sa_ff_hf_15"]
    with pytest.raises(MeasureError, match="sa_ff_hf_15"):
        model_fit.response(params, 1e6, 8, True)


# Parameter files

def test_params_round_trip(tmp_path):
    params = _params(sa_ea_dc_08=3.4, gm=0.0959)
    model_fit.write_params(tmp_path / "p.txt", params, "test")
    assert model_fit.read_params(tmp_path / "p.txt") == pytest.approx(params, rel=1e-11)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda lines: lines + ["gain 3"], "unknown parameter"),
        (lambda lines: lines + ["gm"], "expected 'name value'"),
        (lambda lines: lines + ["gm 0.1 0.2"], "expected 'name value'"),
        (lambda lines: lines + ["gm 0.1x"], "not a number"),
        (lambda lines: lines + ["gm inf"], "not finite"),
        (lambda lines: [line for line in lines if not line.startswith("esr ")], "lack esr"),
    ],
)
def test_params_refuse_garbled_files(tmp_path, edit, message):
    model_fit.write_params(tmp_path / "p.txt", _params(), "test")
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(MeasureError, match=message):
        model_fit.read_params(tmp_path / "p.txt")


def test_params_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_fit.read_params(tmp_path / "absent.txt")


# Bench read-out

SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xreg.xpass.xmp m.xdut.xreg.xpass.xmp m.xdut.xreg.xea.xm1
      model xdut.xreg.xpass.xmp[0 xdut.xreg.xpass.xmp[1 xdut.xreg.xea.xm1
         gm             0.03              0.04              0.5
        gds           0.001             0.002             0.7
        cgg           1e-12             2e-12             9e-12
         id            0.004             0.006005          0.1
"""


def test_pass_device_sums_its_instances_only():
    totals = model.pass_device(SHOW)
    assert totals["gm"] == pytest.approx(0.07) and totals["gds"] == pytest.approx(0.003)
    assert totals["cgg"] == pytest.approx(3e-12) and totals["id"] == pytest.approx(0.010005)


def test_pass_device_refuses_a_missing_device_or_a_short_row():
    with pytest.raises(MeasureError, match="no pass device"):
        model.pass_device(SHOW.replace("xpass", "xother"))
    with pytest.raises(MeasureError, match="values for"):
        model.pass_device(SHOW.replace("0.04              0.5", "0.04"))


def _shown(label, text=SHOW):
    return f"model_show begin {label}\n{text}model_show end\n"


def test_read_op_takes_the_divider_current_from_the_pass_device():
    lighter = SHOW.replace("0.004             0.006005", "0.00004             0.00006")
    stdout = "model_op vin = 1.8\nmodel_op vout = 1.2\nmodel_op vfb = 0.6\n" + _shown("blocks") + _shown("load0", lighter)
    op = model.read_op(stdout)
    assert op["r_divider"] == pytest.approx(1.2 / 5e-6, rel=1e-6)
    assert op["c_gate"] == pytest.approx(3e-12)
    with pytest.raises(MeasureError, match="vfb"):
        model.read_op(stdout.replace("model_op vfb = 0.6\n", ""))
    with pytest.raises(MeasureError, match="reads"):
        model.read_op(stdout.replace("vout = 1.2", "vout = nan?"))


@pytest.mark.parametrize(
    "text, message",
    [
        (_shown("blocks") + _shown("blocks"), "twice"),
        ("model_show begin blocks\n" + SHOW, "no end"),
        ("model_show begin blocks\n" + _shown("load0"), "no end"),
        (SHOW + "model_show end\n", "without a beginning"),
    ],
)
def test_show_sections_refuse_broken_marks(text, message):
    with pytest.raises(MeasureError, match=message):
        model.show_sections(text)


def test_show_section_must_be_there():
    with pytest.raises(MeasureError, match="no 'show' tables for load2"):
        model.show_section(_shown("blocks"), "load2")


def _ac_file(path, freq, values):
    """Write complex vectors as ngspice's wrdata does, 'x re im' for each."""
    lines = []
    for index, point in enumerate(freq):
        lines.append(" ".join(f"{point:.9e} {value[index].real:.12e} {value[index].imag:.12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def _load_runs(folder, label, gm, gds, r_divider):
    """VIN and load runs of a pass device of known gm and gds, as the blocks deck writes them."""
    freq = np.array([1e5, 1e6])
    s = 2j * math.pi * freq
    output = 1 / (model_fit.ESR + 1 / (s * model_fit.C_OUT)) + 1 / r_divider
    runs = (("supply", 1.0 + 0 * s, 0.98 - 0.01j + 0 * s, 0.0), ("load", 0.02j + 0 * s, 0.3 + 0.2j + 0 * s, 1.0))
    for name, vin, pg, drive in runs:
        vout = (gm * (vin - pg) + gds * vin - drive) / (output + gds)
        columns = [vin, vout, vout / 2, 0.1 * vin, -0.5 * vin, pg]
        _ac_file(folder / f"{label}_{name}.txt", freq, columns)


def test_read_loads_solves_every_load(tmp_path):
    r_divider = 240e3
    stdout = ""
    for point, current in enumerate(model_fit.LOAD_POINTS):
        _load_runs(tmp_path, f"load{point}", 16 * current, 0.6 * current, r_divider)
        table = SHOW.replace("0.004             0.006005", f"{current / 2:.6g}             {current / 2 + 5e-6:.6g}")
        stdout += _shown(f"load{point}", table)
    loads = model.read_loads(tmp_path, stdout, r_divider)
    assert [load["gm"] for load in loads] == pytest.approx([16 * current for current in model_fit.LOAD_POINTS], rel=1e-9)
    assert [load["gds"] for load in loads] == pytest.approx([0.6 * current for current in model_fit.LOAD_POINTS], rel=1e-9)
    assert [load["current"] for load in loads] == pytest.approx([current + 5e-6 for current in model_fit.LOAD_POINTS])

    # a load whose device carries less than the load, or whose runs are missing, fails
    with pytest.raises(MeasureError, match="not more than"):
        model.read_loads(tmp_path, stdout.replace(f"{0.3e-3 / 2 + 5e-6:.6g}", "1e-6"), r_divider)
    (tmp_path / "load3_load.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        model.read_loads(tmp_path, stdout, r_divider)


def test_pass_conductances_from_two_runs():
    gm, gds, r_divider, freq = 0.0959, 0.00288, 240e3, 1e6
    s = 2j * math.pi * freq
    output = 1 / (model_fit.ESR + 1 / (s * model_fit.C_OUT)) + 1 / r_divider
    runs = []
    for vin, pg, drive in ((1.0, 0.98 - 0.01j, 0.0), (0.02j, 0.3 + 0.2j, 1.0)):
        vout = (gm * (vin - pg) + gds * vin - drive) / (output + gds)
        runs.append({"vin": vin, "pg": pg, "vout": vout})
    assert model.pass_conductances(runs[0], runs[1], freq, r_divider) == pytest.approx((gm, gds), rel=1e-9)


@pytest.mark.parametrize(
    "values, difference",
    [({"icarus": 80.0, "verilator": 77.0}, 2.0), ({"icarus": 77.0, "verilator": 80.0}, 2.0),
     ({"icarus": 79.5, "verilator": 83.0}, 4.0), ({"icarus": 83.0, "verilator": 79.5}, 4.0)],
)
def test_worst_difference_takes_the_larger_in_either_order(values, difference):
    assert model.worst_difference(values, 79.0) == pytest.approx(difference)


@pytest.mark.parametrize("values, reference", [({}, 79.0), ({"icarus": float("nan")}, 79.0), ({"icarus": 80.0}, None)])
def test_worst_difference_refuses_missing_figures(values, reference):
    with pytest.raises(MeasureError):
        model.worst_difference(values, reference)


@pytest.mark.parametrize(
    "values, ratio",
    [({"icarus": 2.0, "verilator": 3.0}, 0.8), ({"icarus": 3.0, "verilator": 2.0}, 0.8),
     ({"icarus": 2.6, "verilator": 3.0}, 1.2), ({"icarus": 3.0, "verilator": 2.6}, 1.2)],
)
def test_worst_ratio_takes_the_farther_from_one_in_either_order(values, ratio):
    # over a reference of 2.5 mV: 0.8 lies farther from 1 than 1.2, and 1.2 farther than 1.04
    assert model.worst_ratio(values, 2.5) == pytest.approx(ratio)


@pytest.mark.parametrize(
    "values, reference",
    [({}, 2.5), ({"icarus": float("nan")}, 2.5), ({"icarus": 2.0}, 0.0), ({"icarus": -2.0}, 2.5), ({"icarus": 2.0}, None)],
)
def test_worst_ratio_refuses_missing_or_meaningless_figures(values, reference):
    with pytest.raises(MeasureError):
        model.worst_ratio(values, reference)


def test_judged_difference_takes_the_worst_frequency_and_simulator():
    low, high = model.JUDGED_HZ
    reference = {low: 58.0, high: 47.0}
    runs = {"icarus": {low: 58.5, high: 45.5}, "verilator": {low: 59.0, high: 47.2}}
    assert model.worst_judged_difference(runs, reference) == pytest.approx(1.5)
    swapped = {"icarus": runs["verilator"], "verilator": runs["icarus"]}
    assert model.worst_judged_difference(swapped, reference) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="no transistor figure"):
        model.worst_judged_difference(runs, {low: 58.0})
    with pytest.raises(MeasureError, match="no verilator figure"):
        model.worst_judged_difference({**runs, "verilator": {low: 59.0}}, reference)


def test_sine_runs_settle_longer_at_low_frequency():
    assert model.settle_us(1e6) == model.SETTLE_US
    assert model.settle_us(1e5) == pytest.approx(40.0)
    assert model.periods_at(1e5) == model.LOW_PERIODS and model.periods_at(3e6) == model.PERIODS


@pytest.mark.parametrize("first, second", [("icarus", "verilator"), ("verilator", "icarus")])
def test_model_figures_take_the_worse_simulator_in_either_order(first, second):
    runs = {first: {"on": 80.0, "off": 43.0, "dip": 0.7}, second: {"on": 78.0, "off": 44.0, "dip": 0.9}}
    assert model.least_improvement(runs) == pytest.approx(34.0)
    assert model.least_ff_off(runs) == pytest.approx(43.0)
    assert model.largest_dip(runs) == pytest.approx(0.9)


@pytest.mark.parametrize("runs", [{}, {"icarus": {"on": float("nan"), "off": 43.0, "dip": 0.7}}])
def test_model_figures_refuse_missing_runs(runs):
    with pytest.raises(MeasureError):
        model.least_improvement(runs)


def _samples(path, t, vin, vout):
    path.write_text("".join(f"{a:.9e} {b:.15e} {a:.9e} {c:.15e}\n" for a, b, c in zip(t, vin, vout)))


def test_sine_rejection_of_a_known_record(tmp_path):
    t = np.arange(0, 10e-6 + 1e-12, 2e-9)
    vin = 1.8 + 0.01 * np.sin(2 * np.pi * 1e6 * t)
    vout = 1.2 + 1e-6 * np.cos(2 * np.pi * 1e6 * t) + 1e-4 * t / 10e-6
    _samples(tmp_path / "run.txt", t, vin, vout)
    assert model.sine_rejection_db(tmp_path / "run.txt", 1e6) == pytest.approx(80.0, abs=0.01)


def test_sine_rejection_refuses_a_garbled_record(tmp_path):
    t = np.arange(0, 10e-6 + 1e-12, 2e-9)
    _samples(tmp_path / "run.txt", t, 1.8 + 0 * t, 1.2 + 0 * t)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (tmp_path / "run.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.sine_rejection_db(tmp_path / "run.txt", 1e6)
    with pytest.raises(MeasureError, match="no such file"):
        model.sine_rejection_db(tmp_path / "absent.txt", 1e6)


def test_dip_of_a_known_step():
    t = np.linspace(0, 60e-6, 6001)
    vout = 1.2 - 2.5e-3 * np.exp(-((t - 23e-6) / 0.5e-6) ** 2)
    assert model.dip_mv(t, vout) == pytest.approx(2.5, rel=1e-4)


def test_a_tool_that_fails_fails_the_bench(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        model.run_tool(["false"], tmp_path, "false.log")
    with pytest.raises(SimulationError, match="cannot start"):
        model.run_tool(["no-such-simulator-here"], tmp_path, "absent.log")


def test_bench_exits_non_zero_without_its_corner(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "psrr_error_db" not in capsys.readouterr().out


# The SystemVerilog model in Icarus

@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    folder = tmp_path_factory.mktemp("icarus")
    sources = [str(source) for source in model.MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp"), *sources], check=True)
    return folder


def _run(icarus, params_file, code=8, ff_on=True, out="run.txt", freq=1e6):
    command = ["vvp", "-n", str(icarus / "model.vvp"), *model.model_plusargs(params_file, code, ff_on, "sine", out, freq)]
    return subprocess.run(command, cwd=icarus, capture_output=True, text=True, check=False)


@pytest.mark.parametrize("code, ff_on, freq", [(8, True, 1e6), (8, False, 1e6), (3, True, 1e6), (8, True, 3e6)])
def test_icarus_model_follows_its_equations(icarus, code, ff_on, freq):
    params = model_fit.read_params(PARAMS_TT)
    result = _run(icarus, PARAMS_TT, code, ff_on, freq=freq)
    assert result.returncode == 0, result.stderr
    expected = model_fit.rejection_db(params, freq, code, ff_on)
    assert model.sine_rejection_db(icarus / "run.txt", freq) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines + ["gain 3"],
        lambda lines: lines + ["gm 0.1 0.2"],
        lambda lines: lines + ["gm abc"],
        lambda lines: [line for line in lines if not line.startswith("sa_ff_dc_15 ")],
        lambda lines: [line for line in lines if not line.startswith("pass_gds_2 ")],
        lambda lines: [line if not line.startswith("ea_pole_re_1 ") else "ea_pole_re_1 1e5" for line in lines],
        lambda lines: [line if not line.startswith("pass_current_3 ") else "pass_current_3 0.5" for line in lines],
    ],
)
def test_icarus_model_stops_on_a_garbled_file(icarus, tmp_path, edit):
    lines = PARAMS_TT.read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(edit(lines)) + "\n")
    result = _run(icarus, tmp_path / "p.txt", out="garbled.txt")
    assert result.returncode != 0


def test_icarus_model_stops_without_its_file(icarus, tmp_path):
    assert _run(icarus, tmp_path / "absent.txt", out="absent.txt").returncode != 0
