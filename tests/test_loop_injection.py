"""The loop benches' injection arithmetic, run in ngspice on a loop of known gain."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/loop_toy.cir"


def control_block(deck):
    text = (ROOT / deck).read_text()
    match = re.search(r"^\.control\n(.*?)^\.endc", text, re.S | re.M)
    assert match, f"{deck} has no .control block"
    return match.group(1)


def run(tmp_path, deck, output):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    body = control_block(deck).replace("v(sum)", "v(vfb)").replace("v(inm)", "v(vfb_ea)")
    # the decks first check that VOUT regulates
    netlist = CASE.read_text() + "vout VOUT 0 1.2\n"
    if deck.endswith("sa_loop.sp"):
        netlist = netlist.replace("vfb_ea", "inm").replace("vfb", "sum")
        body = control_block(deck)
    (tmp_path / "toy.sp").write_text(netlist + ".control\n" + body + "quit\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    return read_wrdata(tmp_path / output, ["loop_gain"])


def expected(freq):
    return 100.0 / (1.0 + 1j * 2 * np.pi * freq * 100e3 * 1e-9)


@pytest.mark.parametrize("deck, output", [("benches/loop.sp", "loop.txt"), ("benches/sa_loop.sp", "sa_loop.txt")])
def test_known_loop_gain(tmp_path, deck, output):
    freq, vectors = run(tmp_path, deck, output)
    gain = vectors["loop_gain"]
    for at in (10.0, 1e3, 1e5, 1e7):
        index = np.argmin(np.abs(freq - at))
        assert gain[index] == pytest.approx(expected(freq[index]), rel=1e-3)


def test_voltage_ratio_alone_is_off(tmp_path):
    # the load of the break makes the voltage ratio alone read high where |A| is small
    netlist = CASE.read_text()
    (tmp_path / "toy.sp").write_text(
        netlist + ".control\nac dec 10 1e6 1e7\nlet t = -v(vfb) / v(vfb_ea)\n"
        "wrdata volt.txt t\nquit\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    freq, vectors = read_wrdata(tmp_path / "volt.txt", ["t"])
    assert abs(vectors["t"][-1] - expected(freq[-1])) > 0.1 * abs(expected(freq[-1]))


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "loop.txt", ["loop_gain"])
