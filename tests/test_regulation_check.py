"""The decks' own check that padripple regulates at its operating point, run in ngspice on stand-ins."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import search  # noqa: E402

# The kit diode becomes a plain junction, so a stand-in whose pass device is off shows where
# the clamp holds VOUT. padripple_open breaks its two loops into resistors to ground.
DEVICES = """
.subckt sky130_fd_pr__res_high_po_1p41 a b c L=1
r1 a b 2k
.ends
.subckt sky130_fd_pr__diode_pw2nd_05v5 a c area=1 perim=1
d1 a c toy_junction
.model toy_junction d is=1e-14
.ends
.subckt padripple VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3
xreg VIN VSS VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 sum toy_regulator
rsum sum VSS 1k
.ends
.subckt padripple_open VIN VSS VREF VOUT EN FF_EN TRIM0 TRIM1 TRIM2 TRIM3 fb fb_ea sum sum_in
xreg VIN VSS VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 sum toy_regulator
rfb fb VSS 1k
rfb_ea fb_ea VSS 2k
rsum_in sum_in VSS 2k
rsum sum VSS 1k
.ends
.subckt toy_error_amp VSS
vtail tail VSS 1
.ends
"""

# VOUT follows a law of VIN and the pins, passes a thousandth of the VIN ripple, and falls
# out of regulation 0.15 V above it
REGULATING = """
.subckt toy_regulator VIN VSS VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 sum
vsense VOUT core 0
bcore core VSS V = {min((LAW) + 1m * (v(VIN) - 1.8), v(VIN) - 0.15)}
bea ea_out VSS V = 0.5
bpg pg sum V = 0.448
xea VSS toy_error_amp
.ends
"""

# pass device off: nothing but the 240 kOhm divider holds VOUT
OFF = """
.subckt toy_regulator VIN VSS VOUT FF_EN TRIM0 TRIM1 TRIM2 TRIM3 sum
rdivider VOUT VSS 240k
bea ea_out VSS V = 0.5
bpg pg sum V = 0.448
xea VSS toy_error_amp
.ends
"""

# what each deck leaves when it runs to its end: a printed figure or a written file
DECKS = {
    "dc.sp": "vout_error_mv",
    "dropout.sp": "dropout_mv",
    "line_step.sp": "line_step.txt",
    "load_psrr.sp": "psrr_1meg_db",
    "loop.sp": "loop.txt",
    "modes.sp": "code_shift_mv",
    "noise.sp": "noise_10_100k_ff_on_uv",
    "sa_loop.sp": "sa_loop.txt",
    "step.sp": "dip_mv",
}

REFUSAL = re.compile(r"^Error: VOUT is (\S+) V (.*), so padripple is not regulating$", re.M)
# the lines that signoff takes for an ngspice error
ERROR_LINE = re.compile(r"(?m)^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)")


def run(tmp_path, deck, regulator, law="1.2", vdd=1.8):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "benches" / deck).read_text()
    text = re.sub(r"(?m)^\.include .*\n", "", text)
    text = re.sub(r"(?m)^\.nodeset .*\n", "", text)
    title, body = text.split("\n", 1)
    code = "((v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / v(VIN))"
    ff = "(v(FF_EN) / v(VIN))"
    law = law.replace("code", code).replace("ff", ff)
    params = f".param vdd={vdd} iload=0.01\n"
    (tmp_path / deck).write_text(title + "\n" + params + DEVICES + regulator.replace("LAW", law) + body)
    done = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def left_output(tmp_path, deck, log):
    output = DECKS[deck]
    if output.endswith(".txt"):
        return (tmp_path / output).is_file()
    return re.search(rf"^{output} = [-+0-9.eE]+$", log, re.M) is not None


def refusal(code, log):
    """Return (VOUT read, where) of the deck's refusal, after checking that the run is void."""
    assert code != 0, "the deck exited with 0"
    assert ERROR_LINE.search(log), "no error line for signoff to void the run"
    found = REFUSAL.findall(log)
    assert len(found) == 1, f"{len(found)} refusals"
    return float(found[0][0]), found[0][1]


@pytest.mark.parametrize("law", ["1.2", "1.12", "1.28"])
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_regulating_stand_in_passes(tmp_path, deck, law):
    code, log = run(tmp_path, deck, REGULATING, law)
    assert code == 0, log[-2000:]
    assert not ERROR_LINE.search(log), log[-2000:]
    assert left_output(tmp_path, deck, log)


@pytest.mark.parametrize("law", ["-0.437", "-1.2", "0.6", "1.08", "1.32"])
@pytest.mark.parametrize("deck", sorted(DECKS))
def test_false_level_is_refused(tmp_path, deck, law):
    code, log = run(tmp_path, deck, REGULATING, law)
    vout, _ = refusal(code, log)
    assert vout == pytest.approx(float(law), abs=1e-3)
    assert not left_output(tmp_path, deck, log)


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_pass_device_off_is_refused(tmp_path, deck):
    # The clamp holds VOUT between a diode drop below ground and ground. Without it, or turned
    # round, the 10 mA sink would pull the divider to -2400 V.
    code, log = run(tmp_path, deck, OFF)
    vout, _ = refusal(code, log)
    assert -1.0 < vout < 0.01
    assert not left_output(tmp_path, deck, log)


def test_modes_checks_every_code(tmp_path):
    code, log = run(tmp_path, "modes.sp", REGULATING, "abs(code - 11) < 0.5 && ff < 0.5 ? -0.437 : 1.2")
    vout, where = refusal(code, log)
    assert vout == pytest.approx(-0.437, abs=1e-3)
    # FF_EN low comes first at 10 mA in the count through the codes
    assert where == "at code 11, FF_EN 0, 0.01 A"


def test_dropout_checks_the_corner_supply(tmp_path):
    code, log = run(tmp_path, "dropout.sp", REGULATING, "v(VIN) > 1.7 ? 1.2 : -0.437", vdd=1.62)
    vout, where = refusal(code, log)
    assert vout == pytest.approx(-0.437, abs=1e-3)
    assert where == "at the corner supply"


def test_noise_checks_feed_forward_off(tmp_path):
    code, log = run(tmp_path, "noise.sp", REGULATING, "ff > 0.5 ? 1.2 : -0.437")
    vout, where = refusal(code, log)
    assert vout == pytest.approx(-0.437, abs=1e-3)
    assert where == "with FF_EN low"
    assert re.search(r"^vout_v = 1\.2", log, re.M)


@pytest.mark.parametrize("deck", sorted(DECKS))
def test_every_deck_load_is_clamped(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    assert lines.count(search.VOUT_CLAMP) == 1


def test_bench_deck_load_is_clamped():
    corner = search.Corner("tt", Path("/tmp"), Path("/tmp/header.spice"), Path("/tmp/cells.spice"))
    deck = search.bench_deck(corner, "clamp", "vsupply supply 0 1.8", "iload VOUT VSS 10m", 8, True, "op")
    lines = deck.splitlines()
    assert lines.count(search.VOUT_CLAMP) == 1
    assert lines.index(search.VOUT_CLAMP) == lines.index("iload VOUT VSS 10m") + 1


def test_clamp_knee_warning_alone_is_quiet():
    warning = "Warning: {}:ndiode: IKR too small - model effect disabled!\n"
    assert search.log_problems(search.DONE, warning.format("xclamp")) == []
    assert search.log_problems(search.DONE, warning.format("xdut.xreg.d1")) == [warning.format("xdut.xreg.d1").strip()]
