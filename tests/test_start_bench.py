"""The start bench's ratio and window logic, run in ngspice on a stand-in bias of known currents."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Stand-ins for the kit devices that the deck names: a resistor for the load diode and a
# level-1 NMOS under the kit's device name, so that the deck's @m probe finds it.
DEVICES = """
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1
rload s d 10k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1
msky130_fd_pr__nfet_01v8 d g s b toy_nmos W=10u L=1u
.model toy_nmos nmos level=1 vto=0.5 kp=20u
.ends
"""

# Each output sinks one fifth of the reference: iop in the operating point, iend after 1 ns.
BIAS = """
.subckt bias VIN VSS ib_ea ib_ff ib_sa EN ib_ss enable shutdown run
iea ib_ea VSS pwl(0 {iop / 5} 1n {iend / 5})
iff ib_ff VSS pwl(0 {iop / 5} 1n {iend / 5})
isa ib_sa VSS pwl(0 {iop / 5} 1n {iend / 5})
iss ib_ss VSS pwl(0 {iop / 5} 1n {iend / 5})
renable enable VSS 100k
rshutdown shutdown VSS 100k
rrun run VIN 10k
rnb nb VSS 100k
rpb pb VSS 100k
vgate gate VSS pwl(0 0 1n {startup_gate})
xms1 VIN gate VSS VSS sky130_fd_pr__nfet_01v8
.ends
"""


def run(tmp_path, iop, iend, startup_gate=0.0, bias=BIAS):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = (ROOT / "benches/start.sp").read_text().split("\n", 1)
    params = f".param vdd=1.8 ramp=1e-6 iop={iop} iend={iend} startup_gate={startup_gate}\n"
    (tmp_path / "start.sp").write_text(title + "\n" + params + DEVICES + bias + body)
    done = subprocess.run(["ngspice", "-b", "start.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def ratio(log):
    match = re.search(r"^bias_ratio = (\S+)$", log, re.M)
    assert match, "no bias_ratio line"
    return float(match.group(1))


def test_lower_end_current(tmp_path):
    assert ratio(run(tmp_path, 5e-6, 4.5e-6)) == pytest.approx(0.9, abs=1e-3)


def test_higher_end_current(tmp_path):
    assert ratio(run(tmp_path, 4.5e-6, 5e-6)) == pytest.approx(0.9, abs=1e-3)


def test_equal_currents(tmp_path):
    assert ratio(run(tmp_path, 5e-6, 5e-6)) == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("current", [2e-6, 9e-6])
def test_outside_window(tmp_path, current):
    assert ratio(run(tmp_path, current, current)) == 0


def test_startup_still_on(tmp_path):
    assert ratio(run(tmp_path, 5e-6, 5e-6, startup_gate=1.0)) == 0


def test_missing_startup_device_fails(tmp_path):
    log = run(tmp_path, 5e-6, 5e-6, bias=BIAS.replace("xms1 VIN gate VSS VSS sky130_fd_pr__nfet_01v8\n", ""))
    assert re.search(r"error", log, re.I)
    found = re.search(r"^bias_ratio = (\S*)$", log, re.M)
    assert found is None or found.group(1) in ("", "0")
