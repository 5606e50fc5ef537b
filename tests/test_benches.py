import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model, search, trim, whole  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.search import Corner, SimulationError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def _write_wrdata(path, scale, vectors):
    """Write vectors as ngspice's wrdata does: x value per real vector, x re im per complex one."""
    rows = []
    for index, x in enumerate(scale):
        fields = []
        for vector in vectors:
            value = vector[index]
            fields.append(x)
            if np.iscomplexobj(vector):
                fields += [value.real, value.imag]
            else:
                fields.append(value)
        rows.append("".join(f" {field: .8e}" for field in fields))
    Path(path).write_text("\n".join(rows) + "\n")


# Corner from the environment

def _environment(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return {
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
    }


def test_corner_from_environment(tmp_path):
    corner = search.corner_from_environment(_environment(tmp_path))
    assert corner.name == "tt" and corner.directory == tmp_path.resolve()
    assert corner.netlist == (tmp_path / "cells.spice").resolve()


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"])
def test_corner_needs_every_variable(tmp_path, name):
    environment = _environment(tmp_path)
    del environment[name]
    with pytest.raises(SimulationError, match=name):
        search.corner_from_environment(environment)


def test_corner_needs_the_files(tmp_path):
    environment = _environment(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(SimulationError, match="no such file"):
        search.corner_from_environment(environment)


# Logic pins

def test_pin_levels_follow_the_code():
    assert search.pin_levels(8, True) == {"TRIM0": False, "TRIM1": False, "TRIM2": False, "TRIM3": True, "FF_EN": True}
    assert search.pin_levels(5, False) == {"TRIM0": True, "TRIM1": False, "TRIM2": True, "TRIM3": False, "FF_EN": False}


@pytest.mark.parametrize("code", [-1, 16, 8.0, True, "8"])
def test_pin_levels_reject_bad_code(code):
    with pytest.raises(ValueError):
        search.pin_levels(code, True)


def test_pin_resistors_tie_each_pin_one_way():
    lines = search.pin_resistors(1, False).splitlines()
    assert "rup_trim0 supply TRIM0 1k" in lines and "rdown_trim0 TRIM0 VSS 1e12" in lines
    assert "rup_trim3 supply TRIM3 1e12" in lines and "rdown_trim3 TRIM3 VSS 1k" in lines
    assert "rup_ff_en supply FF_EN 1e12" in lines and "rdown_ff_en FF_EN VSS 1k" in lines
    assert sum(line.endswith(" 1k") for line in lines) == 5 and len(lines) == 10


def test_pin_alters_move_only_what_is_given():
    assert search.pin_alters(ff_on=False).splitlines() == ["alter rup_ff_en r=1e12", "alter rdown_ff_en r=1k"]
    lines = search.pin_alters(6).splitlines()
    assert len(lines) == 8 and not any("ff_en" in line for line in lines)
    assert "alter rup_trim1 r=1k" in lines and "alter rdown_trim0 r=1k" in lines


# Decks

CORNER = Corner("tt", Path("/run"), Path("/run/header.spice"), Path("/run/cells.spice"))


def test_search_deck_runs_every_code_at_27_c_and_1v8():
    deck = search.search_deck(CORNER)
    assert '.include "/run/header.spice"\n.include "/run/cells.spice"\n' in deck
    for level in search.LEVELS:
        assert f'.include "{level}"\n' in deck and level.is_absolute()
    assert "option temp=27\nalter vsupply dc=1.8\n" in deck
    assert deck.count("ac lin 3 500000 1.5e+06") == 16
    assert all(f"wrdata search_{code:02d}.txt v(VIN) v(VOUT)" in deck for code in range(16))
    assert "set num_threads=1" in deck and f"echo {search.DONE}" in deck
    assert "rsupply supply VIN 0.1" in deck and "iload VOUT VSS 0.01" in deck


def test_operating_points_are_steered_and_checked_except_in_the_transient():
    assert search.NODESET in search.search_deck(CORNER) and search.NODESET in trim.corner_deck(CORNER, 8)
    assert ".nodeset" not in whole.transient_deck(CORNER, 8, True)
    deck = search.search_deck(CORNER)
    assert deck.index("echo op_vout code3 = $&op_vout") < deck.index("wrdata search_03.txt")
    assert trim.corner_deck(CORNER, 8).count("\nop\n") == len(trim.op_labels()) == 18


def test_corner_deck_keeps_the_corner_and_restores_ff():
    deck = trim.corner_deck(CORNER, 11)
    assert "option temp" not in deck and "alter vsupply" not in deck
    assert "rup_trim0 supply TRIM0 1k" in deck and "rup_trim2 supply TRIM2 1e12" in deck
    control = deck[deck.index(".control") :]
    off = control.index("wrdata ac_ff_off.txt")
    assert control.index("alter rup_ff_en r=1k", off) < control.index("wrdata bank_00.txt")
    assert control.count(trim.SWEEP) == 2 and control.count(trim.BANK_SWEEP) == 16


def test_transient_deck_has_ramp_ripple_load_and_divider():
    deck = whole.transient_deck(CORNER, 15, True)
    assert "vsupply supply ripple pwl(0 0 2e-05 {vdd})" in deck
    assert "vripple ripple 0 sin(0 0.01 1e+06)" in deck
    assert "rload VOUT VSS 120" in deck
    assert search.VOUT_CLAMP in deck
    assert "rup_ff_en supply FF_EN 1k" in deck
    assert "rup_ff_en supply FF_EN 1e12" in whole.transient_deck(CORNER, 15, False)


def test_divider_is_20_in_series_over_16_in_parallel():
    lines = [line.split() for line in whole.divider_lines().splitlines()]
    top = [line for line in lines if line[0].startswith("xcal_top")]
    bottom = [line for line in lines if line[0].startswith("xcal_bottom")]
    assert len(top) == 20 and len(bottom) == 16
    chain = [top[0][1]] + [line[2] for line in top]
    assert chain[0] == "VIN" and chain[-1] == "cal" and all(a[2] == b[1] for a, b in zip(top, top[1:]))
    assert all(line[1:4] == ["cal", "VSS", "VSS"] for line in bottom)
    assert whole.DIVIDER_DB == pytest.approx(50.1301, abs=1e-4)


# Warm start

def test_warm_start_deck_solves_and_writes_the_search_point():
    deck = search.warm_start_deck(CORNER)
    control = deck[deck.index(".control") :]
    assert "option temp=27\nalter vsupply dc=1.8\nop\nset filetype=ascii\nwrite warm_start_search.raw all\n" in control
    # VOUT is echoed after the write, so its vector is not taken for a node
    assert control.index("write warm_start_search.raw") < control.index("echo op_vout warm_start = $&op_vout")
    assert "iload VOUT VSS 0.01" in deck and "rup_trim3 supply TRIM3 1k" in deck and search.NODESET in deck
    at_corner = search.warm_start_deck(CORNER, at_corner=True)
    assert "option temp" not in at_corner and "alter vsupply" not in at_corner
    assert "write warm_start_corner.raw all" in at_corner


def test_decks_take_warm_start_nodesets_in_place_of_the_bias_nodeset():
    nodesets = ".nodeset v(vout)=1.2\n.nodeset v(xdut.xreg.pg)=1.1"
    warm = (search.search_deck(CORNER, nodesets=nodesets), trim.corner_deck(CORNER, 8, nodesets),
            model.blocks_deck(CORNER, 8, nodesets), model.reference_deck(CORNER, 8, nodesets))
    for deck in warm:
        assert nodesets in deck and search.NODESET not in deck
        assert deck.index(nodesets) < deck.index(".control")
        # started warm, Newton's method is held to a tighter reltol before the first operating point
        assert deck.index("option reltol=1e-4 vntol=1e-8\n") < deck.index("\nop\n")
    for deck in (search.search_deck(CORNER), trim.corner_deck(CORNER, 8), model.blocks_deck(CORNER, 8)):
        assert "reltol" not in deck and search.NODESET in deck
    assert search.search_deck(CORNER, True, nodesets).count("option temp") == 0


RAW_OP = """Title: * tiny
Date: Thu Dec 24 00:47:17  2026
Command: ngspice-45
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
	0	v(a)	voltage
	1	v(x1.n[0])	voltage
	2	i(v1)	current
	3	v(m.x1.m1#body)	voltage
	4	v(neg)	voltage
	5	v(tiny)	voltage
Values:
 0	1.800000000000000e+00
	6.000000000000001e-01
	-6.000000000000001e-04
	2.5e-01
	-3.500000000000000e-01
	1.5e-13
"""


def test_read_operating_point_keeps_node_voltages_only(tmp_path):
    (tmp_path / "op.raw").write_text(RAW_OP)
    voltages = search.read_operating_point(tmp_path / "op.raw")
    assert voltages == {"a": 1.8, "x1.n[0]": pytest.approx(0.6, abs=1e-15), "neg": -0.35, "tiny": 1.5e-13}
    assert list(voltages) == ["a", "x1.n[0]", "neg", "tiny"]


@pytest.mark.parametrize(
    "change",
    [
        ("Values:\n", ""),
        ("No. Variables: 6", "No. Variables: 7"),
        ("No. Points: 1", "No. Points: 2"),
        ("Flags: real", "Flags: complex"),
        ("\t-3.500000000000000e-01", "\tnan"),
        ("\t-3.500000000000000e-01", "\t-3.5e-01x"),
        ("\t1.5e-13\n", ""),
        ("\tv(neg)\tvoltage", "\tneg\tvoltage"),
        ("\tv(tiny)\tvoltage", "\tv(tiny)"),
        ("Variables:\n", ""),
    ],
)
def test_read_operating_point_refuses_a_garbled_file(tmp_path, change):
    (tmp_path / "op.raw").write_text(RAW_OP.replace(*change))
    with pytest.raises(MeasureError):
        search.read_operating_point(tmp_path / "op.raw")


def test_read_operating_point_needs_the_file_and_a_node(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        search.read_operating_point(tmp_path / "absent.raw")
    only_currents = RAW_OP.replace("No. Variables: 6", "No. Variables: 1").replace("\t0\tv(a)\tvoltage", "\t0\ti(v0)\tcurrent")
    only_currents = only_currents[: only_currents.index("\t1\tv(x1")] + "Values:\n 0\t1e-3\n"
    (tmp_path / "op.raw").write_text(only_currents)
    with pytest.raises(MeasureError, match="no node voltages"):
        search.read_operating_point(tmp_path / "op.raw")


def test_nodeset_lines():
    assert search.nodeset_lines({"vout": 1.2, "x1.n[0]": -0.35, "tiny": 1.5e-13}) == (
        ".nodeset v(vout)=1.2\n.nodeset v(x1.n[0])=-0.35\n.nodeset v(tiny)=1.5e-13"
    )
    assert search.nodeset_lines({"a": 0.123456789012345}) == ".nodeset v(a)=0.123456789012"


WARM_DECK = """* warm start of a diode string
v1 in 0 1.8
r1 in a 1k
d1 a b dmod
d2 b 0 dmod
.model dmod d is=1e-14
{nodesets}
.control
set num_threads=1
op
set filetype=ascii
write warm.raw all
echo padripple_run_complete
.endc
.end
"""


def test_warm_start_round_trip_through_ngspice(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n")
    search.run_ngspice(corner, "cold", WARM_DECK.format(nodesets=""), ["warm.raw"])
    cold = search.read_operating_point(tmp_path / "warm.raw")
    assert set(cold) == {"in", "a", "b"}
    assert cold["in"] == pytest.approx(1.8) and 0.55 < cold["b"] < 0.8 and cold["a"] == pytest.approx(2 * cold["b"], rel=0.02)
    # started from its own solution, the same circuit lands on the same point
    stdout = search.run_ngspice(corner, "warm", WARM_DECK.format(nodesets=search.nodeset_lines(cold)), ["warm.raw"])
    assert "Nodeset" not in stdout
    warm = search.read_operating_point(tmp_path / "warm.raw")
    assert warm == pytest.approx(cold, rel=1e-6)


# ngspice logs

# Regulation check

def test_check_regulation_reads_every_label():
    stdout = "Doing analysis\nop_vout code0 = 1.19549\nop_vout ff_on = 1.2013\n"
    assert search.check_regulation(stdout, ["code0", "ff_on"]) == {"code0": 1.19549, "ff_on": 1.2013}


@pytest.mark.parametrize(
    "stdout",
    [
        "op_vout code0 = 1.19549\n",
        "op_vout code0 = 1.19549\nop_vout ff_on = 0.0012\n",
        "op_vout code0 = 1.19549\nop_vout ff_on = 1.45\n",
        "op_vout code0 = 1.19549\nop_vout ff_on = 1.2x\n",
        "op_vout code0 = 1.19549\nop_vout ff_on = nan\n",
    ],
    ids=["missing", "dead bias", "too high", "garbled", "nan"],
)
def test_check_regulation_fails(stdout):
    with pytest.raises(MeasureError):
        search.check_regulation(stdout, ["code0", "ff_on"])


CLEAN_STDOUT = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 3\npadripple_run_complete\n"


def test_clean_log_has_no_problem():
    stderr = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
    assert search.log_problems(CLEAN_STDOUT, stderr) == []
    assert search.log_problems(CLEAN_STDOUT, "Warning: Dynamic gmin stepping failed\n") == []


@pytest.mark.parametrize(
    "stdout, stderr",
    [
        (CLEAN_STDOUT, "Error: no such vector nonexist\n"),
        (CLEAN_STDOUT, "Warning: singular matrix:  check node x\n"),
        (CLEAN_STDOUT, "doAnalyses: TRAN:  Timestep too small\n"),
        (CLEAN_STDOUT + "tran simulation(s) aborted\n", ""),
        ("No. of Data Rows : 3\n", ""),
        (CLEAN_STDOUT, "something unexpected\n"),
    ],
    ids=["error", "singular", "timestep", "aborted", "no end", "unknown"],
)
def test_bad_log_has_a_problem(stdout, stderr):
    assert search.log_problems(stdout, stderr)


TINY_DECK = """* divider for run_ngspice
v1 in 0 dc 1 ac 1
r1 in out 1k
r2 out 0 1k
.control
set num_threads=1
ac lin 3 1 3
wrdata out.txt v(in) v({probe})
echo padripple_run_complete
.endc
.end
"""


def test_run_ngspice_writes_outputs(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n")
    (tmp_path / "out.txt").write_text("stale\n")
    search.run_ngspice(corner, "tiny", TINY_DECK.format(probe="out"), ["out.txt"])
    _, vectors = trim.measure.read_wrdata(tmp_path / "out.txt", ["v(in)", "v(out)"])
    assert vectors["v(out)"] == pytest.approx([0.5] * 3)
    assert (tmp_path / "tiny.log").is_file()


def test_run_ngspice_fails_on_error_or_missing_output(tmp_path):
    corner = Corner("tt", tmp_path, tmp_path / "h", tmp_path / "n")
    with pytest.raises(SimulationError, match="no such vector"):
        search.run_ngspice(corner, "tiny", TINY_DECK.format(probe="absent"), ["out.txt"])
    with pytest.raises(SimulationError, match="no other.txt"):
        search.run_ngspice(corner, "tiny", TINY_DECK.format(probe="out"), ["out.txt", "other.txt"])


def test_ngspice_is_installed():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# Search read-out

SEARCH_FREQ = np.array([0.5e6, 1e6, 1.5e6])


def _search_files(folder, rejection):
    vin = np.full(3, 0.999 + 0.001j)
    for code, level in rejection.items():
        _write_wrdata(folder / search.search_file(code), SEARCH_FREQ, [vin, vin * 10 ** (-level / 20) * 1j])


def test_read_search_and_choice(tmp_path):
    rejection = {code: 40.0 + 0.5 * code - 0.1 * (code - 11) ** 2 for code in range(16)}
    _search_files(tmp_path, rejection)
    read = search.read_search(tmp_path)
    assert read == pytest.approx(rejection, abs=1e-6)
    assert trim.measure.best_code(read) == (max(rejection, key=rejection.get), False)


def test_read_search_missing_or_garbled(tmp_path):
    _search_files(tmp_path, {code: 40.0 for code in range(16)})
    (tmp_path / search.search_file(7)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        search.read_search(tmp_path)
    shutil.copy(CASES / "tran_divider_garbled.txt", tmp_path / search.search_file(7))
    with pytest.raises(MeasureError):
        search.read_search(tmp_path)


# Figures

def test_figure_lines():
    assert search.figure("trim_code", 15) == "trim_code = 15"
    assert search.figure("trim_at_end", True) == "trim_at_end = 1"
    assert search.figure("bank_monotonic", np.bool_(False)) == "bank_monotonic = 0"
    assert search.figure("psrr_1meg_db", np.float64(43.820213)) == "psrr_1meg_db = 43.8202"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "43.8"])
def test_figure_refuses_non_numbers(value):
    with pytest.raises(MeasureError):
        search.figure("psrr_1meg_db", value)


# Trim bench read-out

AC_FREQ = np.logspace(1, 7, 241)


def _ac_files(folder, on_db, off_db, dip_hz=None):
    vin = np.full(AC_FREQ.size, 1.0 + 0j)
    on = np.full(AC_FREQ.size, 10 ** (-on_db / 20) + 0j)
    if dip_hz is not None:
        on[np.argmin(np.abs(AC_FREQ - dip_hz))] *= 10
    off = np.full(AC_FREQ.size, 10 ** (-off_db / 20) + 0j)
    gate_off = np.full(AC_FREQ.size, 0.8 + 0j)
    gate_on = gate_off + 0.1j
    _write_wrdata(folder / trim.ac_file(True), AC_FREQ, [vin, on, gate_on])
    _write_wrdata(folder / trim.ac_file(False), AC_FREQ, [vin, off, gate_off])


def test_rejection_figures(tmp_path):
    _ac_files(tmp_path, 44.0, 36.0, dip_hz=1e3)
    figures = trim.rejection_figures(tmp_path)
    assert figures["psrr_1meg_db"] == pytest.approx(44.0, abs=1e-6)
    assert figures["psrr_10meg_db"] == pytest.approx(44.0, abs=1e-6)
    assert figures["psrr_band_db"] == pytest.approx(24.0, abs=1e-6)
    assert figures["psrr_1meg_ff_off_db"] == pytest.approx(36.0, abs=1e-6)
    assert figures["ff_improvement_db"] == pytest.approx(8.0, abs=1e-6)
    assert figures["ff_phase_deg"] == pytest.approx(90.0, abs=1e-6)


def test_rejection_figures_need_both_sweeps(tmp_path):
    _ac_files(tmp_path, 44.0, 36.0)
    (tmp_path / trim.ac_file(False)).unlink()
    with pytest.raises(MeasureError):
        trim.rejection_figures(tmp_path)


def test_bank_gain_reads_the_input_divider():
    # 30 bank units over 50 of RFF: rb sits 50/80 of the way from sum to ffo
    assert trim.bank_gain(-0.5, -0.5 * 50 / 80 + 0.1 * 30 / 80, 0.1) == pytest.approx(50 / 80)
    assert trim.bank_gain(0.1, 0.1 * 50 / 80 - 0.5 * 30 / 80, -0.5) == pytest.approx(50 / 80)
    assert trim.bank_gain(0.2, 0.1, 0.0) == pytest.approx(0.5)
    assert trim.bank_gain(0.0, 0.1, 0.2) == pytest.approx(0.5)


@pytest.mark.parametrize(
    "ffo, rb, summing",
    [(0.1, 0.1, 0.1), (1.0, 0.5 + 0.01j, 0.0), (1.0, math.nan, 0.0), ("x", 0.5, 0.0)],
    ids=["no signal", "not real", "nan", "text"],
)
def test_bank_gain_rejects(ffo, rb, summing):
    with pytest.raises(MeasureError):
        trim.bank_gain(ffo, rb, summing)


def _bank_files(folder, units):
    freq = np.array([1.0, 2.0, 3.0])
    for code, bank in enumerate(units):
        ffo = np.full(3, -0.5 + 1e-9j)
        summing = np.full(3, 0.1 + 0j)
        rb = summing + (ffo - summing) * 50 / (50 + bank)
        _write_wrdata(folder / trim.bank_file(code), freq, [ffo, rb, summing])


def test_bank_figures_of_a_binary_bank(tmp_path):
    units = [30 - 2 * code for code in range(16)]
    _bank_files(tmp_path, units)
    figures, gains = trim.bank_figures(tmp_path)
    assert gains == pytest.approx([50 / (80 - 2 * code) for code in range(16)], rel=1e-6)
    assert figures["bank_step_max_pct"] == pytest.approx(100 * (52 / 50 - 1), rel=1e-5)
    assert figures["bank_monotonic"] is True
    assert figures["bank_span_low_pct"] == pytest.approx(100 * (64 / 80 - 1), rel=1e-5)
    assert figures["bank_span_high_pct"] == pytest.approx(100 * (64 / 50 - 1), rel=1e-5)


def test_bank_figures_flag_a_wrong_step(tmp_path):
    units = [30 - 2 * code for code in range(16)]
    units[8] = units[7] + 3
    _bank_files(tmp_path, units)
    figures, _ = trim.bank_figures(tmp_path)
    assert figures["bank_monotonic"] is False
    assert figures["bank_step_max_pct"] == pytest.approx(100 * ((50 + units[8]) / (50 + units[9]) - 1), rel=1e-5)


def test_bank_figures_need_every_code(tmp_path):
    _bank_files(tmp_path, [30 - 2 * code for code in range(16)])
    (tmp_path / trim.bank_file(15)).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        trim.bank_figures(tmp_path)


# Whole bench read-out

def _transient(out_gain=0.01, cal_gain=1 / 321, tau=2e-6, drift=0.0, stop=whole.STOP_S):
    t = np.arange(0, stop + 1e-12, 2e-9)
    ripple = 0.01 * np.sin(2 * np.pi * 1e6 * t)
    vin = np.minimum(t / 20e-6, 1.0) * 1.8 + ripple
    ready = 1.62 / 1.8 * 20e-6
    vout = 1.2 * (1 - np.exp(-np.maximum(t - ready, 0) / tau)) * (t > ready)
    vout = vout + out_gain * ripple + drift * np.maximum(t - whole.WINDOW_START_S, 0) / (stop - whole.WINDOW_START_S)
    cal = vin / 321 + (cal_gain - 1 / 321) * ripple
    return t, vin, vout, cal


def test_transient_figures_known_answers():
    figures = whole.transient_figures(*_transient())
    assert figures["rejection_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["calibration_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["startup_us"] == pytest.approx(2 * math.log(100), abs=0.02)
    assert abs(figures["drift_uv"]) < 1.0

    figures = whole.transient_figures(*_transient(out_gain=0.005, cal_gain=0.5 / 321, tau=3e-6, drift=20e-6))
    assert figures["rejection_db"] == pytest.approx(46.02, abs=0.01)
    assert figures["calibration_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["startup_us"] == pytest.approx(3 * math.log(100), abs=0.05)
    assert figures["drift_uv"] == pytest.approx(20.0, abs=0.5)


def test_transient_startup_is_zero_when_already_settled():
    t, vin, _, cal = _transient()
    vout = np.full(t.size, 1.2)
    vout[t < 10e-6] = 0.0
    assert whole.transient_figures(t, vin, vout, cal)["startup_us"] == 0.0


def test_transient_figures_reject_a_regulator_that_did_not_start():
    t, vin, vout, cal = _transient()
    with pytest.raises(MeasureError, match="did not start"):
        whole.transient_figures(t, vin, vout * 0.5, cal)


def test_transient_figures_reject_unsettled_or_short_runs():
    # a linear rise that reaches 1 % of its end only inside the fit window
    t, vin, vout, cal = _transient()
    ready = 1.62 / 1.8 * 20e-6
    vout = 1.2 * np.clip((t - ready) / (whole.WINDOW_START_S + 5e-6 - ready), 0, 1)
    with pytest.raises(MeasureError, match="settles"):
        whole.transient_figures(t, vin, vout, cal)
    t, vin, vout, cal = _transient(stop=75e-6)
    with pytest.raises(MeasureError):
        whole.transient_figures(t, vin, vout, cal)


@pytest.mark.parametrize(
    "drift, calibration, count",
    [(10.0, 0.1, 0), (60.0, 0.1, 1), (-60.0, 0.1, 1), (10.0, -0.6, 1), (60.0, 0.6, 2)],
)
def test_trust_problems(drift, calibration, count):
    assert len(whole.trust_problems({"drift_uv": drift, "calibration_db": calibration})) == count
