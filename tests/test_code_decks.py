"""The loop decks' trim pins, set from the code that a row gives, or code 8."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["benches/loop.sp", "benches/sa_loop.sp"]
PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
PIN_LINE = re.compile(r"^(\.param code|\.param bit\d|rup_trim\d|rdown_trim\d) .*$", re.M)


def pin_lines(deck):
    return "\n".join(match.group(0) for match in PIN_LINE.finditer((ROOT / deck).read_text()))


def run_codes(tmp_path, lines, codes):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    steps = []
    for code in codes:
        if code is not None:
            steps += [f"alterparam code={code}", "reset"]
        steps += ["op", f"echo code {code} pins " + " ".join(f"$&v({pin})" for pin in PINS)]
    deck = "\n".join([
        "* pin levels",
        "vsupply supply 0 1.8",
        "vss VSS 0 0",
        lines,
        *(f"rload_{pin.lower()} {pin} VSS 1e9" for pin in PINS),
        ".control",
        *steps,
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "pins.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "pins.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return done.stdout + done.stderr


def levels(log):
    found = {}
    for match in re.finditer(r"^code (\w+) pins (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        found[match.group(1)] = [float(value) for value in match.group(2, 3, 4, 5)]
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_every_code_sets_its_bits(tmp_path, deck):
    found = levels(run_codes(tmp_path, pin_lines(deck), range(16)))
    assert sorted(found) == sorted(str(code) for code in range(16))
    for code, volts in found.items():
        for bit, volt in enumerate(volts):
            expected = 1.8 if int(code) >> bit & 1 else 0.0
            assert volt == pytest.approx(expected, abs=1e-3), f"code {code}, TRIM{bit}"


@pytest.mark.parametrize("deck", DECKS)
def test_code_8_unless_a_row_sets_one(tmp_path, deck):
    # the locked rows give no code, so the deck's own default must put TRIM3 alone high
    found = levels(run_codes(tmp_path, pin_lines(deck), [None, 5]))
    assert found["None"] == pytest.approx([0.0, 0.0, 0.0, 1.8], abs=1e-3)
    assert found["5"] == pytest.approx([1.8, 0.0, 1.8, 0.0], abs=1e-3)


def test_missing_code_is_an_error(tmp_path):
    lines = "\n".join(line for line in pin_lines(DECKS[0]).splitlines() if not line.startswith(".param code"))
    log = run_codes(tmp_path, lines, [None])
    assert re.search(r"^Error", log, re.M | re.I)
