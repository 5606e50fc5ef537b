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
        gm=0.1, gds=0.003, c_gate=3e-12, ea_tau=1e-7, ff_zero_tau=3e-8, ff_tau=5e-8, sa_out_ohm=5e3,
    )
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


def test_read_op_takes_the_divider_current_from_the_pass_device():
    stdout = "model_op vin = 1.8\nmodel_op vout = 1.2\nmodel_op vfb = 0.6\n" + SHOW
    op = model.read_op(stdout)
    assert op["r_divider"] == pytest.approx(1.2 / 5e-6, rel=1e-6)
    assert op["c_gate"] == pytest.approx(3e-12)
    with pytest.raises(MeasureError, match="vfb"):
        model.read_op(stdout.replace("model_op vfb = 0.6\n", ""))
    with pytest.raises(MeasureError, match="reads"):
        model.read_op(stdout.replace("vout = 1.2", "vout = nan?"))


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


def _run(icarus, params_file, code=8, ff_on=True, out="run.txt"):
    command = ["vvp", "-n", str(icarus / "model.vvp"), *model.model_plusargs(params_file, code, ff_on, "sine", out)]
    return subprocess.run(command, cwd=icarus, capture_output=True, text=True, check=False)


@pytest.mark.parametrize("code, ff_on", [(8, True), (8, False), (3, True)])
def test_icarus_model_follows_its_equations(icarus, code, ff_on):
    params = model_fit.read_params(PARAMS_TT)
    result = _run(icarus, PARAMS_TT, code, ff_on)
    assert result.returncode == 0, result.stderr
    expected = model_fit.rejection_db(params, 1e6, code, ff_on)
    assert model.sine_rejection_db(icarus / "run.txt", 1e6) == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize(
    "edit",
    [
        lambda lines: lines + ["gain 3"],
        lambda lines: lines + ["gm 0.1 0.2"],
        lambda lines: lines + ["gm abc"],
        lambda lines: [line for line in lines if not line.startswith("sa_ff_dc_15 ")],
    ],
)
def test_icarus_model_stops_on_a_garbled_file(icarus, tmp_path, edit):
    lines = PARAMS_TT.read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(edit(lines)) + "\n")
    result = _run(icarus, tmp_path / "p.txt", out="garbled.txt")
    assert result.returncode != 0


def test_icarus_model_stops_without_its_file(icarus, tmp_path):
    assert _run(icarus, tmp_path / "absent.txt", out="absent.txt").returncode != 0
