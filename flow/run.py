"""Flow bench: trim_search through the stock OpenROAD flow on sky130hd, then the worst slack at the slow
and fast corners and the router's violations."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SLACK_SCRIPT = FLOW / "slack.tcl"
CORNERS = ("slow", "fast")
SIDES = ("max", "min")

SLACK_LINE = re.compile(r"^worst (\w+) (max|min) (\S+)\s*$", re.MULTILINE)
LIB_LINE = re.compile(r"^export (SLOW|FAST)_LIB_FILES = \$\(TRIM_LIB\)/(\S+\.lib)\s*$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def parse_slack(text):
    """{(corner, side): ns} from the 'worst CORNER SIDE NS' lines of slack.tcl, all four of them."""
    slack = {}
    for corner, side, value in SLACK_LINE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"slack of {corner} {side} is not a number: {value}") from None
        if number != number:
            raise FlowError(f"slack of {corner} {side} is not a number: {value}")
        slack[(corner, side)] = number
    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES if (corner, side) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slack


def parse_route_violations(text):
    """The router's violation count from the route stage's json log."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route log is not json: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route log has no count under {ROUTE_KEY}")
    return value


def corner_libraries(config_text, library):
    """The slow and fast Liberty files that config.mk gives the flow."""
    names = dict(LIB_LINE.findall(config_text))
    if set(names) != {"SLOW", "FAST"}:
        raise FlowError("config.mk names no slow and fast Liberty")
    return library / names["SLOW"], library / names["FAST"]


def run(command, log, label, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"{label} exited with {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")))
    args = parser.parse_args()
    out = args.out.resolve()
    work = out / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    results = work / "results" / "sky130hd" / "trim_search" / "base"
    logs = work / "logs" / "sky130hd" / "trim_search" / "base"

    try:
        slow_lib, fast_lib = corner_libraries(CONFIG.read_text(), library)
        out.mkdir(parents=True, exist_ok=True)
        began = time.monotonic()
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1",
             "clean_all", "finish"], out / "flow.log", "the OpenROAD flow")
        wall = time.monotonic() - began

        for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        environment = dict(os.environ, TRIM_RESULTS=str(results), TRIM_SLOW_LIB=str(slow_lib),
                           TRIM_FAST_LIB=str(fast_lib))
        run(["openroad", "-no_init", "-exit", SLACK_SCRIPT], out / "slack.log", "openroad slack query", environment)
        slack = parse_slack((out / "slack.log").read_text())
        route_log = logs / "5_2_route.json"
        if not route_log.is_file():
            raise FlowError(f"no route log {route_log}")
        violations = parse_route_violations(route_log.read_text())
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[(corner, 'max')]:.3f} ns, hold slack {slack[(corner, 'min')]:.3f} ns")
    print(f"flow wall time {wall:.0f} s")
    print(f"setup_slack_ns = {min(slack[(corner, 'max')] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[(corner, 'min')] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
