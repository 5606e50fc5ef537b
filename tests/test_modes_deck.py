"""The modes deck's code shift and feed-forward-off error, run in ngspice on a stand-in regulator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A behavioural regulator whose VOUT follows a law of the code and FF_EN read from the pins,
# VIN and the load current. The deck sweeps in transients, so the law reads the load from the
# deck's own sense source (through a global node) and not the output current, which would also
# carry the output capacitor's and turn a law that rises with load into a negative resistance.
REGULATOR = """
.global load_sense
bload_sense load_sense 0 V = i(vload)
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
r1 a c 1e12
.ends
.subckt padripple VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3
vsense VOUT core 0
bcore core VSS V = {vout_law}
.ends
"""

CODE = "((v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / v(VIN))"
FF = "(v(FF_EN) / v(VIN))"
LOAD = "v(load_sense)"


def run(tmp_path, vout_law, vdd=1.8, deck=None):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches/modes.sp").read_text() if deck is None else deck
    text = re.sub(r"(?m)^\.include .*\n", "", text)
    text = re.sub(r"(?m)^\.nodeset .*\n", "", text)
    title, body = text.split("\n", 1)
    law = vout_law.replace("code", CODE).replace("ff", FF).replace("load", LOAD)
    regulator = REGULATOR.replace("{vout_law}", "{" + law + "}")
    (tmp_path / "modes.sp").write_text(title + "\n" + f".param vdd={vdd}\n" + regulator + body)
    done = subprocess.run(["ngspice", "-b", "modes.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)
    assert match, f"no {name} line"
    return float(match.group(1))


def test_shift_worst_with_feed_forward_on(tmp_path):
    log = run(tmp_path, "1.2 + 0.4m * code * ff + 0.1m * code * (1 - ff)")
    assert figure(log, "code_shift_mv") == pytest.approx(6.0, abs=0.01)
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(1.5, abs=0.01)


def test_shift_worst_with_feed_forward_off(tmp_path):
    log = run(tmp_path, "1.2 + 0.1m * code * ff + 0.4m * code * (1 - ff)")
    assert figure(log, "code_shift_mv") == pytest.approx(6.0, abs=0.01)
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(6.0, abs=0.01)


def test_shift_worst_at_full_load(tmp_path):
    log = run(tmp_path, "1.2 - 0.2m * code * (1 + 100 * load)")
    assert figure(log, "code_shift_mv") == pytest.approx(6.0, abs=0.01)
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(6.0, abs=0.01)


def test_shift_worst_at_no_load(tmp_path):
    log = run(tmp_path, "1.2 - 0.2m * code * (2 - 100 * load)")
    assert figure(log, "code_shift_mv") == pytest.approx(6.0, abs=0.01)
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(6.0, abs=0.01)


def test_shift_taken_at_the_corner_supply(tmp_path):
    # the code term grows with VIN, so the figure tells 1.62 V from 1.98 V
    law = "1.2 + 0.2m * code * v(VIN) / 1.8"
    assert figure(run(tmp_path, law, vdd=1.62), "code_shift_mv") == pytest.approx(2.7, abs=0.01)
    assert figure(run(tmp_path, law, vdd=1.98), "code_shift_mv") == pytest.approx(3.3, abs=0.01)


def test_error_worst_at_low_line(tmp_path):
    log = run(tmp_path, "1.2 + 5m * (1 - ff) - 0.05 * (v(VIN) - 1.8)")
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(14.0, abs=0.01)
    assert figure(log, "code_shift_mv") == pytest.approx(0.0, abs=0.01)


def test_error_at_the_middle_code(tmp_path):
    # codes 0, 8 and 15 only: a peak at code 8 reads 4 mV, one at code 4 is not seen
    log = run(tmp_path, "1.2 - (1 - ff) * 0.5m * (8 - abs(code - 8))")
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(4.0, abs=0.01)
    log = run(tmp_path, "1.2 - (1 - ff) * 1m * max(0, 4 - abs(code - 4))")
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(0.0, abs=0.01)


def test_error_ignores_feed_forward_on(tmp_path):
    log = run(tmp_path, "1.2 + 20m * ff")
    assert figure(log, "vout_error_ff_off_mv") == pytest.approx(0.0, abs=0.01)


def test_missing_pin_source_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error line, so a pin left unset can't pass as a figure
    deck = re.sub(r"(?m)^vbit_trim2 .*\n", "", (ROOT / "benches/modes.sp").read_text())
    log = run(tmp_path, "1.2", deck=deck)
    assert re.search(r"^Error: .*vbit_trim2", log, re.M)
    assert not re.search(r"^code_shift_mv = ", log, re.M)


def test_pin_that_does_not_follow_its_code_is_an_error(tmp_path):
    # TRIM2 driven from bit 1 reads code 6 where code 2 is set, which the deck checks
    deck = (ROOT / "benches/modes.sp").read_text().replace("v(supply) * v(bit_trim2)", "v(supply) * v(bit_trim1)")
    log = run(tmp_path, "1.2", deck=deck)
    assert re.search(r"^Error: the pins read code 6 .* where code 2,", log, re.M)
    assert not re.search(r"^code_shift_mv = ", log, re.M)


def test_load_that_is_not_drawn_is_an_error(tmp_path):
    # a load that stays at zero must not pass as the 10 mA rows
    deck = (ROOT / "benches/modes.sp").read_text().replace("alter iload pwl", "alter iload dc")
    log = run(tmp_path, "1.2", deck=deck)
    assert re.search(r"^Error: the pins read .* the load 0 A where code 0, FF_EN 1 and 0.01 A", log, re.M)
    assert not re.search(r"^code_shift_mv = ", log, re.M)
