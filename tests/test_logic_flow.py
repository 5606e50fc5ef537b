import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logic import BenchError, parse_failures  # noqa: E402


def load_flow_script():
    spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_flow_script()

# slack.txt is flow/slack.tcl's output on a routed trim_search, and route.json the route stage's
# json log of the same run. The _no_ files drop a line or a key, slack_garbled.txt has a letter
# in one number, route_garbled.json is cut in half. bench_icarus.txt is a log of the search
# testbench in Icarus, bench_no_count.txt the same without its last line.
CASES = ROOT / "tests" / "cases" / "logic"


# testbench logs

def test_failures_read_from_testbench_log():
    assert parse_failures((CASES / "bench_icarus.txt").read_text()) == 0


def test_failures_count_taken_as_printed():
    assert parse_failures("case x: FAIL\nfailures = 3\n") == 3


def test_failures_missing_line_fails():
    with pytest.raises(BenchError):
        parse_failures((CASES / "bench_no_count.txt").read_text())


def test_failures_two_lines_fail():
    with pytest.raises(BenchError):
        parse_failures("failures = 0\nfailures = 0\n")


def test_failures_garbled_count_fails():
    with pytest.raises(BenchError):
        parse_failures("failures = O\n")


# slack

def test_slack_of_both_corners():
    slack = flow.parse_slack((CASES / "slack.txt").read_text())
    assert slack == {
        ("slow", "max"): 11.8537,
        ("slow", "min"): 0.5133,
        ("fast", "max"): 16.5931,
        ("fast", "min"): 0.2272,
    }


def test_slack_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="fast max"):
        flow.parse_slack((CASES / "slack_no_fast.txt").read_text())


def test_slack_garbled_number_fails():
    with pytest.raises(flow.FlowError, match="slow min"):
        flow.parse_slack((CASES / "slack_garbled.txt").read_text())


def test_slack_nan_fails():
    text = (CASES / "slack.txt").read_text().replace("worst fast min 0.2272", "worst fast min nan")
    with pytest.raises(flow.FlowError):
        flow.parse_slack(text)


# route violations

def test_route_violations_from_json_log():
    assert flow.parse_route_violations((CASES / "route.json").read_text()) == 0


def test_route_violations_missing_key_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations((CASES / "route_no_count.json").read_text())


def test_route_violations_garbled_json_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations((CASES / "route_garbled.json").read_text())


def test_route_violations_not_a_count_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations('{"detailedroute__route__drc_errors": "0"}')


# corner libraries

def test_corner_libraries_from_config():
    slow, fast = flow.corner_libraries((ROOT / "flow" / "config.mk").read_text(), Path("/lib"))
    assert slow == Path("/lib/sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert fast == Path("/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib")


def test_corner_libraries_missing_fast_fails():
    text = "export SLOW_LIB_FILES = $(TRIM_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib\n"
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(text, Path("/lib"))
