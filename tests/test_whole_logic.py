import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import whole_logic  # noqa: E402
from benches.measure import MeasureError  # noqa: E402
from benches.search import Corner  # noqa: E402

CORNER = Corner("tt", Path("/tmp"), Path("/tmp/header.spice"), Path("/tmp/cells.spice"))
VDD = 1.8


# Pins to code

def test_read_code_msb_first():
    assert whole_logic.read_code([VDD, 0.0, 0.0, 0.0], VDD) == 8
    assert whole_logic.read_code([0.0, 0.0, 0.0, VDD], VDD) == 1
    assert whole_logic.read_code([0.0, VDD, VDD, 0.0], VDD) == 6


def test_read_code_refuses_a_pin_between_the_rails():
    with pytest.raises(MeasureError, match="between the rails"):
        whole_logic.read_code([VDD, 0.9, 0.0, 0.0], VDD)


# Detector words

def _bits(word):
    """Evaluate the bit expressions of bit_lines for one word."""
    lines, nodes = whole_logic.bit_lines("vin", whole_logic.VIN_LSB_V)
    values = {}
    for line in lines[1:]:
        name, expression = re.match(r"b_\S+ (\S+) 0 v = (.*)", line).groups()
        expression = expression.replace(f"v(vin_word)", str(word)).replace("floor", "np.floor")
        values[name] = eval(expression)  # noqa: S307
    return [int(values[node]) for node in nodes]


def test_bits_are_msb_first_and_exact():
    assert _bits(2000) == [int(bit) for bit in format(2000, "012b")]
    assert _bits(1) == [0] * 11 + [1]
    assert _bits(4095) == [1] * 12


def test_word_saturates_at_twelve_bits():
    lines, nodes = whole_logic.bit_lines("vout", 1e-6)
    assert "min(4095, floor(v(vout_amp) / 1e-06))" in lines[0]
    assert len(nodes) == 12 and nodes[0] == "vout_bit11" and nodes[-1] == "vout_bit0"


def test_integrators_read_the_amplitude():
    # gain over capacitance is 2 / T, so a whole period of A sin * sin integrates to A
    line = next(line for line in whole_logic.integrator_lines("vin") if line.startswith("b_vin_ai "))
    gain = float(re.search(r"i = (\S+) \*", line)[1])
    period = whole_logic.PERIOD_S
    t = np.linspace(0, period, 20001)
    amplitude = 7e-3
    integrand = gain * amplitude * np.sin(2 * np.pi * t / period) ** 2
    held = np.trapezoid(integrand, t) / whole_logic.INTEGRATOR_F
    assert held == pytest.approx(amplitude, rel=1e-6)


# Schedule

def test_schedule_leaves_the_search_before_the_window():
    times = whole_logic.schedule(settle=3, samples=2)
    assert times.search_s == pytest.approx(16 * 6 * whole_logic.PERIOD_S)
    assert times.window_start_s >= times.done_by_s + whole_logic.MARGIN_S
    assert times.stop_s - times.window_start_s == pytest.approx(10 * whole_logic.PERIOD_S)
    longer = whole_logic.schedule(settle=4, samples=2)
    assert longer.stop_s > times.stop_s


# Figures

def _run(code, done_at, rejection_db, vin_amplitude=10e-3, fallback=False):
    times = whole_logic.schedule()
    t = np.linspace(0, times.stop_s, int(round(times.stop_s / 2e-9)) + 1)
    vin = 1.8 + vin_amplitude * np.sin(2 * np.pi * 1e6 * t)
    vout = 1.2 + vin_amplitude * 10 ** (-rejection_db / 20) * np.sin(2 * np.pi * 1e6 * t + 1.0)
    vectors = {"v(VIN)": vin, "v(VOUT)": vout}
    for bit in range(4):
        vectors[f"v(TRIM{bit})"] = np.full_like(t, VDD if code >> bit & 1 else 0.0)
    vectors["v(done_pin)"] = np.where(t > done_at, VDD, 0.0)
    vectors["v(fallback_pin)"] = np.full_like(t, VDD if fallback else 0.0)
    return t, vectors, times


AC = {code: 60.0 + code for code in range(16)}
AC[8] = 79.0


def test_figures_known_answer():
    t, vectors, times = _run(code=8, done_at=100e-6, rejection_db=78.0)
    figures = whole_logic.logic_figures(t, vectors, VDD, times, AC)
    assert figures["logic_code"] == 8 and figures["ac_code"] == 8
    assert figures["rejection_db"] == pytest.approx(78.0, abs=0.01)
    assert figures["ac_rejection_db"] == 79.0
    assert figures["search_loss_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["logic_fallback"] == 0
    assert figures["done_us"] == pytest.approx(100.0, abs=0.01)


def test_figures_pick_the_best_ac_code_in_either_order():
    t, vectors, times = _run(code=3, done_at=100e-6, rejection_db=70.0, fallback=True)
    low_first = {code: 50.0 for code in range(16)}
    low_first[2], low_first[11] = 60.0, 72.0
    high_first = {code: 50.0 for code in range(16)}
    high_first[2], high_first[11] = 72.0, 60.0
    assert whole_logic.logic_figures(t, vectors, VDD, times, low_first)["ac_code"] == 11
    figures = whole_logic.logic_figures(t, vectors, VDD, times, high_first)
    assert figures["ac_code"] == 2 and figures["logic_code"] == 3 and figures["logic_fallback"] == 1
    assert figures["search_loss_db"] == pytest.approx(2.0, abs=0.01)


def test_figures_fail_when_done_never_rises():
    t, vectors, times = _run(code=8, done_at=1.0, rejection_db=78.0)
    with pytest.raises(MeasureError):
        whole_logic.logic_figures(t, vectors, VDD, times, AC)


def test_figures_fail_when_vout_is_out_of_regulation():
    t, vectors, times = _run(code=8, done_at=100e-6, rejection_db=78.0)
    vectors["v(VOUT)"] = vectors["v(VOUT)"] - 0.5
    with pytest.raises(MeasureError, match="not regulating"):
        whole_logic.logic_figures(t, vectors, VDD, times, AC)


def test_figures_fail_on_a_missing_vector():
    t, vectors, times = _run(code=8, done_at=100e-6, rejection_db=78.0)
    del vectors["v(TRIM2)"]
    with pytest.raises(KeyError):
        whole_logic.logic_figures(t, vectors, VDD, times, AC)


# Deck

def test_deck_drives_the_pins_from_the_logic(tmp_path):
    deck = whole_logic.transient_deck(CORNER, tmp_path / "trim_cosim.vvp", whole_logic.schedule())
    assert 'd_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"]' in deck
    for bit in range(4):
        assert f"r_trim{bit} trim{bit}_drive TRIM{bit} 1k" in deck
        assert f"rup_trim{bit}" not in deck
    assert "rup_ff_en supply FF_EN 1k" in deck
    inputs = re.search(r"a_search \[([^\]]*)\]", deck)[1].split()
    assert inputs[:4] == ["d_clock", "d_reset_n", "d_start", "d_sample_valid"]
    assert len(inputs) == 4 + 24
