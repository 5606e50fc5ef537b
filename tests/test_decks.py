"""The measurements of the dc, dropout and step decks, run in ngspice on a stand-in regulator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A behavioural regulator with the deck's probe names: VOUT moves by offset, line and load terms
# (load taken from the output current), ea_out falls with load, pg - sum is fixed.
REGULATOR = """
.subckt sky130_fd_pr__res_high_po_1p41 a b c L=1
r1 a b 2k
.ends
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
r1 a c 1e12
.ends
.subckt padripple VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3
xreg VIN VSS VOUT sum toy_regulator
rsum sum VSS 1k
.ends
.subckt toy_regulator VIN VSS VOUT sum
vsense VOUT core 0
bcore core VSS V = {vout_law}
bea ea_out VSS V = 0.5 - 10 * abs(i(vsense))
bpg pg sum V = 0.448
xea VSS toy_error_amp
.ends
.subckt toy_error_amp VSS
vtail tail VSS {tail}
.ends
"""


def run(tmp_path, deck, vout_law, tail=1.0, vdd=1.8, regulator=REGULATOR, benches=ROOT / "benches"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (benches / deck).read_text()
    text = re.sub(r"(?m)^\.include .*\n", "", text)
    text = re.sub(r"(?m)^\.nodeset .*\n", "", text)
    title, body = text.split("\n", 1)
    params = f".param vdd={vdd} tail={tail}\n"
    regulator = regulator.replace("{vout_law}", "{" + vout_law + "}")
    (tmp_path / deck).write_text(title + "\n" + params + regulator + body)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)$", log, re.M)
    assert match, f"no {name} line"
    return float(match.group(1))


# output current, positive when the load draws from VOUT
LOAD = "(-i(vsense))"


def test_dc_worst_at_no_load(tmp_path):
    log = run(tmp_path, "dc.sp", f"1.2 + 8m - 0.5 * {LOAD} + 0.01 * (v(VIN) - 1.8)")
    assert figure(log, "vout_error_mv") == pytest.approx(9.8, abs=0.05)


def test_dc_worst_at_full_load_below(tmp_path):
    log = run(tmp_path, "dc.sp", f"1.2 + 2m - 1.2 * {LOAD} + 0.01 * (v(VIN) - 1.8)")
    assert figure(log, "vout_error_mv") == pytest.approx(11.8, abs=0.05)


def test_dc_headroom_and_current(tmp_path):
    log = run(tmp_path, "dc.sp", "1.2", tail=1.0)
    assert figure(log, "ea_out_min_v") == pytest.approx(0.4, abs=1e-3)
    assert figure(log, "ea_out_max_v") == pytest.approx(0.5, abs=1e-3)
    assert figure(log, "ea_headroom_mv") == pytest.approx(400, abs=1)
    assert figure(log, "rf_current_ua") == pytest.approx(2.0, abs=0.01)
    log = run(tmp_path, "dc.sp", "1.2", tail=0.8)
    assert figure(log, "ea_headroom_mv") == pytest.approx(300, abs=1)


def test_dc_worst_at_low_line(tmp_path):
    # +11 mV at 1.62 V against -7 mV at 1.98 V: the low end of the ramp is the worst
    log = run(tmp_path, "dc.sp", "1.2 + 2m + 0.05 * (1.8 - v(VIN))")
    assert figure(log, "vout_error_mv") == pytest.approx(11.0, abs=0.05)


def test_dc_worst_inside_the_line_range(tmp_path):
    # a peak of 3.24 mV at 1.8 V, none at either end, is found inside the ramps
    log = run(tmp_path, "dc.sp", "1.2 + 0.1 * (v(VIN) - 1.62) * (1.98 - v(VIN))")
    assert figure(log, "vout_error_mv") == pytest.approx(3.24, abs=0.01)


@pytest.mark.parametrize(
    "pattern, replacement",
    [
        (r"(?m)^alter iload pwl = .*$", "alter iload pwl = [ 0 0 1 0 ]"),
        (r"(?m)^alter vsupply pwl = .*$", "alter vsupply pwl = [ 0 1.8 1 1.8 ]"),
    ],
)
def test_dc_sweep_that_misses_its_line_or_load_is_an_error(tmp_path, pattern, replacement):
    deck = re.sub(pattern, replacement, (ROOT / "benches" / "dc.sp").read_text())
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "dc.sp").write_text(deck)
    log = run(tmp_path, "dc.sp", "1.2", benches=tmp_path / "bench")
    assert re.search(r"^Error: the ramp covers .* where 1.62 to 1.98 V and", log, re.M)
    assert not re.search(r"^vout_error_mv = ", log, re.M)


def test_dc_missing_probe_is_an_error(tmp_path):
    # signoff voids a run on any ngspice error line, so a lost probe can't pass as a figure
    broken = REGULATOR.replace("vtail tail VSS", "vtail elsewhere VSS")
    log = run(tmp_path, "dc.sp", "1.2", regulator=broken)
    assert re.search(r"^Error", log, re.M)


def test_dropout(tmp_path):
    log = run(tmp_path, "dropout.sp", "min(1.2, v(VIN) - 0.15)", vdd=1.62)
    assert figure(log, "dropout_mv") == pytest.approx(150, abs=1)


def test_dropout_refuses_a_regulator_out_of_regulation_at_the_corner_supply(tmp_path):
    # 1.2 V at 1.8 V but 1.07 V at the corner's 1.62 V
    log = run(tmp_path, "dropout.sp", "min(1.2, v(VIN) - 0.55)", vdd=1.62)
    assert re.search(r"^Error: VOUT is 1.07\d* V at the corner supply", log, re.M)
    assert not re.search(r"^dropout_mv = ", log, re.M)


def test_dropout_without_crossing_fails(tmp_path):
    log = run(tmp_path, "dropout.sp", "1.2", vdd=1.62)
    assert re.search(r"failed|error", log, re.I)
    assert not re.search(r"^dropout_mv = [-+0-9.eE]+$", log, re.M)


def test_step_dip(tmp_path):
    log = run(tmp_path, "step.sp", f"1.2 - 0.5 * {LOAD}")
    assert figure(log, "dip_mv") == pytest.approx(4.95, abs=0.01)
    assert figure(log, "overshoot_mv") == pytest.approx(4.95, abs=0.01)
