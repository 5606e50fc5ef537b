"""The loop decks at a given trim code: the code's pin levels, and the rest equal to the code 8 decks."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = [("benches/loop_code.sp", "benches/loop.sp"), ("benches/sa_loop_code.sp", "benches/sa_loop.sp")]
PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
PIN_LINE = re.compile(r"^(\.param bit\d|rup_trim\d|rdown_trim\d|rtrim\d) .*$", re.M)


def pin_lines(deck):
    return "\n".join(match.group(0) for match in PIN_LINE.finditer((ROOT / deck).read_text()))


def run_codes(tmp_path, lines, codes, define=True):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    steps = []
    for code in codes:
        steps += [f"alterparam code={code}", "reset", "op"]
        steps.append(f"echo code {code} pins " + " ".join(f"$&v({pin})" for pin in PINS))
    deck = "\n".join([
        "* pin levels",
        ".param code=0" if define else "",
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
    for match in re.finditer(r"^code (\d+) pins (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        found[int(match.group(1))] = [float(value) for value in match.group(2, 3, 4, 5)]
    return found


@pytest.mark.parametrize("deck", [deck for deck, _ in DECKS])
def test_every_code_sets_its_bits(tmp_path, deck):
    found = levels(run_codes(tmp_path, pin_lines(deck), range(16)))
    assert sorted(found) == list(range(16))
    for code, volts in found.items():
        for bit, volt in enumerate(volts):
            expected = 1.8 if code >> bit & 1 else 0.0
            assert volt == pytest.approx(expected, abs=1e-3), f"code {code}, TRIM{bit}"


@pytest.mark.parametrize("deck", [deck for deck, _ in DECKS])
def test_code_8_is_the_old_deck(tmp_path, deck):
    _, plain = next(pair for pair in DECKS if pair[0] == deck)
    ours = levels(run_codes(tmp_path, pin_lines(deck), [8]))[8]
    old = levels(run_codes(tmp_path, pin_lines(plain), [8]))[8]
    assert ours == pytest.approx(old, abs=1e-3)


@pytest.mark.parametrize("deck, plain", DECKS)
def test_only_the_pins_differ(deck, plain):
    # the injection and its measurement are tested on the code 8 decks, so the rest must be equal
    def rest(path):
        body = (ROOT / path).read_text().split("\n", 1)[1]
        body = PIN_LINE.sub("", body)
        return [line for line in body.splitlines() if line.strip() and not line.startswith("*")]

    assert rest(deck) == rest(plain)


def test_missing_code_is_an_error(tmp_path):
    log = run_codes(tmp_path, pin_lines(DECKS[0][0]), [], define=False)
    assert re.search(r"^Error", log, re.M | re.I)
